# Multipath amplifier layout: hfp, lfp and rrl side by side below one bus

set here [file dirname [file normalize [info script]]]
source $here/draw.tcl
source $here/hfp.tcl
source $here/lfp.tcl
source $here/rrl.tcl
addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# Output folder and the cells to write (mpamp, or single blocks) come from the environment, because
# Magic keeps its own argv
set out $env(LAYOUT_OUT)
set cells $env(LAYOUT_CELLS)
file mkdir $out
cd $out

# Bus above the blocks, one track per net shared by blocks or leaving the amplifier. Logic and clock
# tracks are nearest the blocks, so their trunks cross no analog track, and VSS lies between them and
# the analog tracks.
set ports {VDD VSS inp inn out ib_hfp ib_lfp ib_rrl en enb ph1 ph1b ph2 ph2b lfp_rst rrl_rst}
set bus {}
set track_y 1.2
foreach net {en enb lfp_rst rrl_rst ph1 ph1b ph2 ph2b VSS VDD inp inn out x1 o4p o4n intp intn
        ib_hfp ib_lfp ib_rrl} {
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
set rrl_ports [dict merge $common {intp intp intn intn o4p o4p o4n o4n ibias ib_rrl
    ph1 ph1 ph1b ph1b ph2 ph2 ph2b ph2b rrl_rst rrl_rst}]

# A block on its own, with its bus and port labels, for its own checks
foreach {name block_ports} [list hfp $hfp_ports lfp $lfp_ports rrl $rrl_ports] {
    if {$name ni $cells} { continue }
    set block_bus [block_bus $bus $block_ports]
    draw_$name $block_bus [dict keys $block_ports]
    select top cell
    bus_draw $block_bus 0 [expr {[lindex [box values] 2] / 200.0}] [dict keys $block_ports]
    save $name
    gds write $name.gds
}

# The amplifier: blocks side by side, ports labelled on the bus
if {"mpamp" in $cells} {
    set x 0
    set placed {}
    foreach {name block_ports} [list hfp $hfp_ports lfp $lfp_ports rrl $rrl_ports] {
        draw_$name [block_bus $bus $block_ports] [dict keys $block_ports]
        save $name
        select top cell
        set right [expr {[lindex [box values] 2] / 200.0}]
        lappend placed $name $x
        set x [expr {$x + $right + 4.0}]
    }
    load mpamp -silent
    foreach {name offset} $placed {
        box values [u $offset] 0 [u $offset] 0
        select cell [getcell $name child 0 0 parent [u $offset] 0]
        identify x$name
    }
    bus_draw $bus 0 $x $ports
    save mpamp
    gds write mpamp.gds
}
quit -noprompt
