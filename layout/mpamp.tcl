# Multipath amplifier layout: hfp, lfp and rrl under one bus, written to build/layout

set here [file dirname [file normalize [info script]]]
source $here/draw.tcl
source $here/hfp.tcl

# Output folder and the cells to write come from the environment (Magic keeps its own argv)
set out $env(LAYOUT_OUT)
set cells $env(LAYOUT_CELLS)
file mkdir $out
cd $out

# Bus above the blocks, one track per net shared by blocks or leaving the amplifier
set ports {VDD VSS inp inn out ib_hfp ib_lfp ib_rrl en enb ph1 ph1b ph2 ph2b lfp_rst rrl_rst}
set bus {}
set track_y 1.2
foreach net {VDD VSS inp inn out x1 ibias en enb} {
    lappend bus $net $track_y
    set track_y [expr {$track_y + $::pitch}]
}

if {"hfp" in $cells} {
    draw_hfp $bus {VDD VSS inp inn out x1 ibias en enb}
    bus_draw $bus 0 200 {VDD VSS inp inn out x1 ibias en enb}
    save hfp
    gds write hfp.gds
}
quit -noprompt
