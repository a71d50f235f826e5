# Sequencer on sky130hd, stock OpenROAD-flow-scripts
export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(KOLBRI_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(KOLBRI_ROOT)/flow/constraint.sdc

# Slow and fast Liberty nearest the macro's ss_cold and ff_hot corners
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# The met4 and met5 straps are 27 um apart, so the core is made large enough for two of each.
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5 5 65 65
# The tap decoder and the buffers the flow puts on all 76 pins fill about half of that core, so the placer
# needs a density above 0.53.
export PLACE_DENSITY = 0.6

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0
