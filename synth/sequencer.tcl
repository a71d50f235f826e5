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
# The vector ports are left whole. Split, they would come out LSB first as escaped names, while the SPICE
# subcircuit keeps the RTL's port order with each vector MSB first.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr -nohex -nodec $::env(SEQUENCER_GATES)
