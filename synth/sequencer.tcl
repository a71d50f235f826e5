# Sequencer on sky130_fd_sc_hd at the typical corner, for the transistor-level supply bench
yosys -import

set liberty $::env(SEQUENCER_LIBERTY)
# Cells with extra supplies or probe shapes stay out, as in the stock flow.
set dont_use {-dont_use *lpflow* -dont_use *probe*}

read_liberty -lib $liberty
read_slang --top sequencer rtl/sequencer.sv
synth -top sequencer -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# constants on tie cells, and a buffer wherever one net reaches two ports
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr -nohex -nodec $::env(SEQUENCER_GATES)
