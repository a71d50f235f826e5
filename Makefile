# Kolbri build, benches and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bias clkgen hfp lfp rrl gainstring stage2
NETLISTS := $(CELLS:%=build/spice/%.spice)
LVS_NETLISTS := $(CELLS:%=build/spice/lvs/%.spice) build/spice/lvs/mpamp.spice
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC)
CONFIG := signoff/kolbri.toml

.PHONY: all netlists layout wakeup signoff pending test check clean

all: netlists build/sequencer.vvp

netlists: $(NETLISTS) $(LVS_NETLISTS)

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
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/spice/lvs/raw/$*.spice > $@
	@grep -q '^\.subckt $* ' $@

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

# typical-corner wake-up reading
wakeup: all
	signoff sim $(CONFIG) wakeup --corner tt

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
