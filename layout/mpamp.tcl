# Multipath amplifier layout: hfp, lfp and rrl under one bus, written to build/layout

set here [file dirname [file normalize [info script]]]
source $here/draw.tcl
source $here/hfp.tcl
source $here/lfp.tcl
addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# Output folder and the cells to write come from the environment (Magic keeps its own argv)
set out $env(LAYOUT_OUT)
set cells $env(LAYOUT_CELLS)
file mkdir $out
cd $out

# Bus above the blocks, one track per net shared by blocks or leaving the amplifier
set ports {VDD VSS inp inn out ib_hfp ib_lfp ib_rrl en enb ph1 ph1b ph2 ph2b lfp_rst rrl_rst}
set bus {}
set track_y 1.2
foreach net {VDD VSS inp inn out x1 o4p o4n intp intn ib_hfp ib_lfp ib_rrl en enb ph1 ph1b ph2 ph2b
        lfp_rst rrl_rst} {
    dict set bus $net $track_y
    set track_y [expr {$track_y + $::pitch}]
}

# Block nets on the bus, by their names in the block
proc block_bus {bus names} {
    set result {}
    foreach {block_net net} $names {
        dict set result $block_net [dict get $bus $net]
    }
    return $result
}
set common {VDD VDD VSS VSS en en enb enb}
set hfp_ports [dict merge $common {inp inp inn inn out out x1 x1 ibias ib_hfp}]
set lfp_ports [dict merge $common {inp inp inn inn x1 x1 o4p o4p o4n o4n intp intp intn intn
    ibias ib_lfp ph1 ph1 ph1b ph1b ph2 ph2 ph2b ph2b lfp_rst lfp_rst}]

# A block on its own, with its bus and port labels, for its own checks
foreach {name ports} [list hfp $hfp_ports lfp $lfp_ports] {
    if {$name ni $cells} { continue }
    set block_bus [block_bus $bus $ports]
    draw_$name $block_bus [dict keys $ports]
    bus_draw $block_bus 0 300 [dict keys $ports]
    save $name
    gds write $name.gds
}
quit -noprompt
