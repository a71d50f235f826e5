# Kolbri build, benches and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bias clkgen hfp lfp rrl gainstring stage2
NETLISTS := $(CELLS:%=build/spice/%.spice)
LVS_NETLISTS := $(CELLS:%=build/spice/lvs/%.spice) build/spice/lvs/mpamp.spice
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC)
CONFIG := signoff/kolbri.toml
JOBS ?= 3
SWEEPS := build/sweeps

.PHONY: all netlists layout sequencer_gates sequencer_rtl sequencer_flow wakeup wakeup_mismatch wakeup_tail crossings model_records plots signoff pending test check clean

all: netlists build/sequencer.vvp sequencer_gates

netlists: $(NETLISTS) $(LVS_NETLISTS) build/spice/code_decoder.spice

# xschem leaves the top cell's .subckt lines commented; signoff restores them
build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice "$(HOME)/.xschem"
	$(XSCHEM) --tcl 'set undo_type memory' -o build/spice $<
	@test -s $@

# Netlists for LVS and for the levels above: the estimated wire loads (lvs_ignore) are left out
# and the .subckt lines are restored.
build/spice/lvs/%.spice: xschem/%.sch
	@mkdir -p build/spice/lvs/raw "$(HOME)/.xschem"
	$(XSCHEM) --tcl 'set undo_type memory; set lvs_ignore 1' -o build/spice/lvs/raw $<
	awk '/^\*\*\.subckt/ { sub(/^\*\*/, ""); ports = 1; print; next } \
		ports && /^\*\+/ { sub(/^\*/, ""); print; next } \
		{ ports = 0 } /^\*\*\.ends/ { sub(/^\*\*/, "") } !/^\.end$$/' build/spice/lvs/raw/$*.spice > $@
	@grep -q '^\.subckt $* ' $@

# Benches that set the gain code on pins stand in for the logic's decoder with this one.
build/spice/code_decoder.spice: spice/code_decoder.py
	PYTHONDONTWRITEBYTECODE=1 python3 -m spice.code_decoder $@

build/spice/lvs/mpamp.spice: build/spice/lvs/hfp.spice build/spice/lvs/lfp.spice build/spice/lvs/rrl.spice spice/mpamp.spice
	cat $^ > $@

# Drawn multipath amplifier; Magic also leaves each block's .mag and the device cells beside the GDS
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SCRIPTS := $(wildcard layout/*.tcl)

layout: build/layout/mpamp.gds

build/layout/mpamp.gds: $(LAYOUT_SCRIPTS)
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && LAYOUT_OUT=. LAYOUT_CELLS=mpamp magic -dnull -noconsole -rcfile $(MAGICRC) \
		$(CURDIR)/layout/mpamp.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s $@

build/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# Gate-level sequencer for the supply bench, at the typical Liberty
STD_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQUENCER_LIBERTY := $(STD_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

sequencer_gates: build/spice/sequencer_gates.spice

build/synth/sequencer_gates.v: rtl/sequencer.sv synth/sequencer.tcl
	@mkdir -p build/synth
	SEQUENCER_LIBERTY=$(SEQUENCER_LIBERTY) SEQUENCER_GATES=$@ yosys -q -l build/synth/yosys.log -c synth/sequencer.tcl

build/spice/sequencer_gates.spice: build/synth/sequencer_gates.v synth/gates_to_spice.py
	PYTHONDONTWRITEBYTECODE=1 python3 -m synth.gates_to_spice $< --cells $(STD_CELLS)/spice/sky130_fd_sc_hd.spice \
		--liberty $(SEQUENCER_LIBERTY) --subcircuit sequencer_gates --output $@

# Sequencer RTL testbench and the stock OpenROAD flow, as their benches run them
sequencer_rtl:
	sh tb/sequencer_rtl.sh

sequencer_flow:
	sh flow/run.sh

# typical-corner wake-up reading
wakeup: all layout
	signoff sim $(CONFIG) wakeup --corner tt

# Longer sweeps, outside CI. Their results are recorded in doc/design_notes.rst and doc/crossings.rst.
# Bytecode is kept out of the source tree, so these targets write only under build/.
# A missed row is printed with the rest, and the target then fails with signoff's status.
wakeup_mismatch: all layout
	PYTHONDONTWRITEBYTECODE=1 signoff sim sweeps/wakeup_mismatch.toml wakeup -j $(JOBS) \
		--out $(SWEEPS)/wakeup_mismatch; status=$$?; \
	cat $(SWEEPS)/wakeup_mismatch/spec/table.md; exit $$status

# The 3-sigma Gm4 offset case on copies: the wakeup deck through a test-only patch, and the lfp netlist with a
# source (0 V, which the deck sets in A1A alone) in series with the gate of XM4A.
TAIL := build/tail

$(TAIL)/wakeup_tail.sp: benches/wakeup.sp tests/cases/wakeup_tail.patch
	@mkdir -p $(TAIL)
	patch -s -o $@ benches/wakeup.sp tests/cases/wakeup_tail.patch

$(TAIL)/lfp.spice: build/spice/lfp.spice
	@mkdir -p $(TAIL)
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
		-e 's/^XM4A o4n g4p /XM4A o4n g4p_vos /' -e '/^\.ends/i vos g4p_vos g4p 0' $< > $@
	@test "$$(grep -c '^XM4A o4n g4p_vos ' $@) $$(grep -c '^vos g4p_vos g4p 0$$' $@)" = "1 1" || \
		{ echo "$@: the gate of XM4A was not found once in $<" >&2; rm -f $@; exit 1; }

wakeup_tail: all $(TAIL)/wakeup_tail.sp $(TAIL)/lfp.spice
	PYTHONDONTWRITEBYTECODE=1 signoff sim sweeps/wakeup_tail.toml wakeup_tail -j $(JOBS) \
		--out $(SWEEPS)/wakeup_tail; status=$$?; \
	cat $(SWEEPS)/wakeup_tail/spec/table.md $(SWEEPS)/wakeup_tail/spec/values.csv; exit $$status

crossings: all
	PYTHONDONTWRITEBYTECODE=1 signoff sim sweeps/crossings.toml clock_stop wakeup stability noise startup -j $(JOBS) \
		--out $(SWEEPS)/crossings; status=$$?; \
	cat $(SWEEPS)/crossings/spec/table.md $(SWEEPS)/crossings/spec/values.csv; exit $$status

# The model bench at every corner, then its one-hour noise record and a Monte Carlo of a million sensors
model_records: all layout
	PYTHONDONTWRITEBYTECODE=1 signoff sim $(CONFIG) model -j $(JOBS) --out $(SWEEPS)/model; status=$$?; \
	PYTHONDONTWRITEBYTECODE=1 python3 -m model.records $(SWEEPS)/model/spec/model/tt $(SWEEPS)/model/spec/model/ss_cold \
		$(SWEEPS)/model/spec/model/ff_hot || status=1; exit $$status

# Every picture of doc/plots/, drawn again from runs of this commit in build/plots: the wakeup bench at tt,
# the model bench at tt (noise) and ff_hot (gain and trim), and the layout that make layout draws.
# The wakeup run goes beside the two model runs, three simulations at a time.
PLOTS := build/plots
PLOT_COMMIT := $(shell git describe --always --dirty --abbrev=7 2>/dev/null || echo unknown)
PLOT_PYTHON := PYTHONDONTWRITEBYTECODE=1 python3

plots: all layout
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a Python with the klayout module" >&2; exit 1; }
	python3 -m pip install --quiet --disable-pip-version-check matplotlib numpy
	@mkdir -p $(PLOTS)
	PYTHONDONTWRITEBYTECODE=1 signoff sim $(CONFIG) wakeup --corner tt --out $(PLOTS)/wakeup > $(PLOTS)/wakeup.log 2>&1 & \
	PYTHONDONTWRITEBYTECODE=1 signoff sim $(CONFIG) model --corner tt,ff_hot -j 2 --out $(PLOTS)/model; status=$$?; \
	wait $$! || status=1; cat $(PLOTS)/wakeup.log; exit $$status
	$(PLOT_PYTHON) doc/plots/wakeup.py $(PLOTS)/wakeup/spec/wakeup/tt doc/plots/wakeup_tt.png \
		"Wake-up at tt, extracted core (wakeup bench, commit $(PLOT_COMMIT), make plots)"
	$(PLOT_PYTHON) doc/plots/model_noise.py $(PLOTS)/model/spec/model/tt doc/plots/model_noise_tt.png \
		"Input noise at code 0, tt, .noise estimate (model bench, commit $(PLOT_COMMIT), make plots)"
	$(PLOT_PYTHON) doc/plots/model_gain.py $(PLOTS)/model/spec/model/ff_hot doc/plots/model_gain_ff_hot.png \
		"Gain of every code, ff_hot, transistors (model bench, commit $(PLOT_COMMIT), make plots)"
	$(PLOT_PYTHON) doc/plots/model_trim.py $(PLOTS)/model/spec/model/ff_hot doc/plots/model_trim_ff_hot.png \
		"Trim Monte Carlo, ff_hot (model bench, commit $(PLOT_COMMIT), make plots)"
	$(PYTHON_EXE) doc/plots/layout.py build/layout/mpamp.gds $(PLOTS)/mpamp_layout.png
	$(PLOT_PYTHON) doc/plots/caption.py $(PLOTS)/mpamp_layout.png doc/plots/mpamp_layout.png \
		"Drawn multipath amplifier (make layout, commit $(PLOT_COMMIT))"

signoff: all layout
	signoff run $(CONFIG)
	signoff run signoff/mpamp.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test:
	python3 -m pytest -q tests

check: signoff pending test

clean:
	rm -rf build
