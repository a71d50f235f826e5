# Drawing helpers for the multipath amplifier layout

# Every device brings each of its nets to a pin column of its own (metal2 straps across the fingers, metal1
# gate bars beyond the guard ring), and every pin drops on metal3 to a metal4 track in the band under its
# row. Nets on several rows and block ports also run on metal3 trunks at the block's left edge, and the port
# trunks rise to the bus above the blocks.
#
# Clock and logic nets are kept apart from the analog nets. Their tracks lie below the analog tracks of a band
# between two VSS tracks, their trunks lie left of the VSS trunk, and a device with such a gate has a VSS
# column between its gate column and its other pins.

set ::pitch 0.8
set ::strap_width 0.4
set ::track_width 0.4
set ::vertical_width 0.3

# Net classes
set ::clock_nets {ph1 ph1b ph2 ph2b}
set ::logic_nets {en enb lfp_rst rrl_rst rstb}

proc switching {net} {
    expr {$net in $::clock_nets || $net in $::logic_nets}
}

# Units are um. Magic's internal grid is 5 nm.
proc u {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# One straight wire between two points, horizontal or vertical
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {abs($y1 - $y2) < 1e-6} {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    } elseif {abs($x1 - $x2) < 1e-6} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        error "wire $layer ($x1 $y1) ($x2 $y2) is not straight"
    }
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# One via with its landing pads. Contact areas hold exactly one cut with the kit's enclosures.
proc via {kind x y} {
    switch $kind {
        mcon { square locali $x $y 0.17; square metal1 $x $y 0.29; square mcon $x $y 0.17 }
        via1 { square metal1 $x $y 0.32; square metal2 $x $y 0.32; square via1 $x $y 0.26 }
        via2 { square metal2 $x $y 0.4; square metal3 $x $y 0.4; square via2 $x $y 0.28 }
        via3 { square metal3 $x $y 0.4; square metal4 $x $y 0.4; square via3 $x $y 0.32 }
        default { error "unknown via $kind" }
    }
}

# Vias from metal FROM (1, 2 or 3) up to metal TO at one point
proc stack {x y from to} {
    set names {{} via1 via2 via3}
    for {set level $from} {$level < $to} {incr level} {
        via [lindex $names $level] $x $y
    }
}

# Net bookkeeping
# row_pins: {net x y} of every pin in the current row
# tracks,NET: {y xmin xmax} of every track that carries NET

proc block_begin {name margin_columns} {
    global block
    array unset block
    set block(name) $name
    set block(margin) [expr {$margin_columns * $::pitch + 1.0}]
    load $name -silent
    snap internal
}

# Rows run downward: devices hang from the row's top line, the band lies under the lowest of them
proc row_begin {top} {
    global block
    set block(row_top) $top
    set block(row_x) $block(margin)
    set block(row_pins) {}
    set block(row_low) $top
}

proc row_low {y} {
    global block
    set block(row_low) [expr {min($block(row_low), $y)}]
}

proc add_pin {net x y} {
    global block
    foreach pin $block(row_pins) {
        lassign $pin other_net other_x
        if {abs($other_x - $x) < $::pitch - 1e-6 && $other_net ne $net} {
            error "pin columns of $net and $other_net are closer than the pitch at x=$x"
        }
    }
    lappend block(row_pins) [list $net $x $y]
}

# Place a kit device cell with its origin at (x, y); returns the cell's fixed box in um
proc place_cell {cell instance x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    set default [getcell $cell child 0 0 parent [u $x] [u $y]]
    select cell $default
    identify $instance
    set fixed [cellname list property $cell FIXED_BBOX]
    set result {}
    foreach value $fixed { lappend result [expr {$value / 200.0}] }
    return $result
}

# Rectangles of some layers of a generated cell, read back from its .mag file (um, cell origin)
proc cell_rects {cell layers} {
    global block
    set file $cell.mag
    if {![file exists $file]} { writeall force $cell }
    set handle [open $file]
    set text [read $handle]
    close $handle
    set result {}
    set layer ""
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[lsearch $layers $layer] >= 0 && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend result [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] \
                [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    return [lsort -real -index 0 $result]
}

# One MOS device. Options:
#   strips  net of each diffusion strip, left to right (nf + 1 entries)
#   gates   net of each finger; "tie" joins a dummy finger's gate to its left strip
#   bulk    net of the guard ring
# The pins of the device take consecutive columns from its left ring edge.
proc mos {instance model w l nf options} {
    global block
    set strips [dict get $options strips]
    set gates [dict get $options gates]
    set bulk [dict get $options bulk]
    if {[llength $strips] != $nf + 1 || [llength $gates] != $nf} {
        error "$instance: strips or gates do not match nf=$nf"
    }
    if {$nf > 1 && $l < 0.3} { error "$instance: fingers of L < 0.3 not supported" }

    # Gate nets: the first on a bar above the ring, a second one below
    set gate_nets {}
    foreach gate $gates {
        if {$gate ne "tie" && [lsearch $gate_nets $gate] < 0} { lappend gate_nets $gate }
    }
    if {[llength $gate_nets] > 2} { error "$instance: more than two gate nets" }
    set bottom_contacts [expr {[llength $gate_nets] == 2 || [lsearch $gates tie] >= 0}]

    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf \
        topc 1 botc $bottom_contacts viagl 100 guard 1]
    set fixed [cellname list property $cell FIXED_BBOX]
    set half_width [expr {[lindex $fixed 2] / 200.0}]
    set half_height [expr {[lindex $fixed 3] / 200.0}]

    # Diffusion contacts give the strips, poly contacts the gate pads
    set strip_rects [cell_rects $cell {pdiffc ndiffc}]
    set pad_rects [cell_rects $cell {polycont}]
    if {[llength $strip_rects] != $nf + 1} { error "$instance: [llength $strip_rects] strips found" }
    set body_bottom [lindex $strip_rects 0 1]
    set body_top [lindex $strip_rects 0 3]

    # Strap nets, and pin order: bulk, gates, straps
    set strap_nets {}
    foreach net $strips {
        if {[lsearch $strap_nets $net] < 0} { lappend strap_nets $net }
    }
    set bulk_pin [expr {[lsearch $strap_nets $bulk] < 0}]
    if {$bulk_pin && [llength $gate_nets] == 2} { error "$instance: no room for a bulk pin" }
    set shield 0
    foreach gate_net $gate_nets {
        if {[switching $gate_net]} { set shield 1 }
    }
    set pin_count [expr {$bulk_pin + [llength $gate_nets] + $shield + [llength $strap_nets]}]

    # Slot: the device, or its pin columns if they are wider
    set x [expr {round(($block(row_x) + 0.6 + $half_width) * 200.0) / 200.0}]
    set y [expr {$block(row_top) - $half_height}]
    set left_ring [expr {$x - $half_width}]
    place_cell $cell $instance $x $y
    set columns {}
    for {set k 0} {$k < $pin_count} {incr k} {
        lappend columns [expr {$left_ring + ($k + 1 - $bulk_pin) * $::pitch}]
    }
    set right_edge [expr {max($x + $half_width + 0.6, [lindex $columns end] + 0.6)}]
    set block(row_x) [expr {$right_edge + 1.2}]
    set bottom [expr {$y - $half_height}]
    row_low [expr {$bottom - 0.9}]
    set column 0

    # Bulk pin under the ring's left side
    if {$bulk_pin} {
        set pin_y [expr {$bottom - 0.6}]
        rect metal1 [expr {$left_ring - 0.115}] $pin_y [expr {$left_ring + 0.115}] [expr {$bottom + 0.3}]
        stack $left_ring $pin_y 1 3
        add_pin $bulk $left_ring $pin_y
        incr column
    }

    # Gate bars: a stub from each finger's pad over the ring to the bar
    foreach gate_net $gate_nets side {1 -1} {
        if {$gate_net eq ""} { continue }
        set bar_y [expr {$y + $side * ($half_height + 0.45)}]
        set pin_x [lindex $columns $column]
        set xmin $pin_x
        set xmax $pin_x
        foreach pad $pad_rects {
            lassign $pad x1 y1 x2 y2
            set pad_x [expr {($x1 + $x2) / 2.0}]
            set pad_y [expr {($y1 + $y2) / 2.0}]
            if {$pad_y * $side < 0} { continue }
            set finger [expr {int(floor(($pad_x - [lindex $strip_rects 0 0]) / ($l + 0.29)))}]
            if {[lindex $gates $finger] ne $gate_net} { continue }
            set stub [expr {min(0.3, $x2 - $x1)}]
            wire metal1 $stub [expr {$x + $pad_x}] [expr {$y + $pad_y}] [expr {$x + $pad_x}] $bar_y
            set xmin [expr {min($xmin, $x + $pad_x - $stub / 2.0)}]
            set xmax [expr {max($xmax, $x + $pad_x + $stub / 2.0)}]
        }
        wire metal1 0.32 $xmin $bar_y $xmax $bar_y
        stack $pin_x $bar_y 1 3
        add_pin $gate_net $pin_x $bar_y
        incr column
    }

    # Shield from the gate bar down to the band
    if {$shield} {
        add_pin VSS [lindex $columns $column] [expr {$y + $half_height + 0.65}]
        incr column
    }

    # Dummy fingers: both gate pads joined to the strip on their left
    foreach pad $pad_rects {
        lassign $pad x1 y1 x2 y2
        set pad_x [expr {($x1 + $x2) / 2.0}]
        set finger [expr {int(floor(($pad_x - [lindex $strip_rects 0 0]) / ($l + 0.29)))}]
        if {[lindex $gates $finger] ne "tie"} { continue }
        # keep clear of the next finger's pad on the other side of the strip
        lassign [lindex $strip_rects $finger] sx1 sy1 sx2 sy2
        set left [expr {$x + ($sx1 + $sx2) / 2.0 - 0.02}]
        if {$y1 > 0} {
            rect metal1 $left [expr {$y + $sy2 - 0.3}] [expr {$x + $pad_x}] [expr {$y + $y2 + 0.03}]
        } else {
            rect metal1 $left [expr {$y + $y1 - 0.03}] [expr {$x + $pad_x}] [expr {$y + $sy1 + 0.3}]
        }
    }

    # Source and drain straps across the diffusion
    set count [llength $strap_nets]
    set height $w
    set spacing [expr {$height / $count}]
    if {$spacing < 0.54} {
        if {$count == 2 && $height >= 0.98} {
            set spacing 0.54
        } else {
            error "$instance: W=$w too narrow for $count straps"
        }
    }
    set middle [expr {$y + ($body_top + $body_bottom) / 2.0}]
    set index 0
    foreach net $strap_nets {
        set strap_y [expr {$middle + ($index - ($count - 1) / 2.0) * $spacing}]
        set strap_y [expr {round($strap_y * 200.0) / 200.0}]
        set pin_x [lindex $columns $column]
        set xmin $pin_x
        set xmax $pin_x
        set previous ""
        for {set strip 0} {$strip <= $nf} {incr strip} {
            if {[lindex $strips $strip] ne $net} { continue }
            lassign [lindex $strip_rects $strip] sx1 sy1 sx2 sy2
            set strip_x [expr {$x + ($sx1 + $sx2) / 2.0}]
            via via1 $strip_x $strap_y

            # Short-channel strips of one net (a shorted dummy) are closer than the via pads allow, so the pads
            # are joined into one metal1 bar.
            if {$previous ne "" && $previous == $strip - 1 && $strip_x - $previous_x < 1.0} {
                rect metal1 [expr {$previous_x - 0.16}] [expr {$strap_y - 0.16}] [expr {$strip_x + 0.16}] \
                    [expr {$strap_y + 0.16}]
            }
            set previous $strip
            set previous_x $strip_x
            set xmin [expr {min($xmin, $strip_x)}]
            set xmax [expr {max($xmax, $strip_x)}]
        }
        if {$net eq $bulk} {
            via via1 $left_ring $strap_y
            set xmin [expr {min($xmin, $left_ring)}]
        }
        wire metal2 $::strap_width $xmin $strap_y $xmax $strap_y
        via via2 $pin_x $strap_y
        add_pin $net $pin_x $strap_y
        incr column
        incr index
    }
}

# Plain device: alternating source and drain strips, one gate net
proc fet {instance model w l nf drain gate source bulk} {
    set strips {}
    for {set strip 0} {$strip <= $nf} {incr strip} {
        lappend strips [expr {$strip % 2 ? $drain : $source}]
    }
    mos $instance $model $w $l $nf [dict create strips $strips \
        gates [lrepeat $nf $gate] bulk $bulk]
}

# Common-centroid pair: twelve units of two fingers in ABBA order on one shared source, with a tied dummy
# finger at each end. Side A drains to drain_a under gate_a, side B to drain_b under gate_b.
proc pair {instance model w l drain_a gate_a drain_b gate_b source} {
    set strips [list $source $source]
    set gates {tie}
    foreach side {A B B A A B B A A B B A} {
        lappend strips [expr {$side eq "A" ? $drain_a : $drain_b}] $source
        lappend gates {*}[lrepeat 2 [expr {$side eq "A" ? $gate_a : $gate_b}]]
    }
    lappend strips $source
    lappend gates tie
    mos $instance $model $w $l 26 [dict create strips $strips gates $gates bulk $source]
}

# Resistors: res_high_po_0p35 segments side by side, joined in series by metal1 at alternate ends.
# chains lists each resistor as {net_a net_b segments}. An even count puts both ends at the bottom.
# A dummy segment is {bulk bulk 1}.
proc resistors {instance length chains bulk} {
    global block
    set count 0
    foreach chain $chains { incr count [lindex $chain 2] }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l $length \
        nx $count guard 1 viagl 100]
    set fixed [cellname list property $cell FIXED_BBOX]
    set half_width [expr {[lindex $fixed 2] / 200.0}]
    set half_height [expr {[lindex $fixed 3] / 200.0}]
    set x [expr {round(($block(row_x) + 1.4 + $half_width) * 200.0) / 200.0}]
    set y [expr {$block(row_top) - $half_height}]
    set left_ring [expr {$x - $half_width}]
    place_cell $cell $instance $x $y
    set bottom [expr {$y - $half_height}]
    row_low [expr {$bottom - 0.9}]

    # Heads: 0.83 um pitch, metal1 from l/2 to l/2 + 2
    set head_pitch 0.83
    set head_y [expr {$length / 2.0 + 1.0}]
    set segment 0

    # Bulk pin left of the ring, clear of the first head
    set pin_x [expr {$left_ring - 0.8}]
    set pin_y [expr {$bottom - 0.6}]
    rect metal1 [expr {$left_ring - 0.115}] $pin_y [expr {$left_ring + 0.115}] [expr {$bottom + 0.3}]
    wire metal1 0.3 $pin_x $pin_y $left_ring $pin_y
    stack $pin_x $pin_y 1 3
    add_pin $bulk $pin_x $pin_y
    foreach chain $chains {
        lassign $chain net_a net_b segments
        if {$segments % 2 && $net_a ne $net_b} { error "$instance: odd segment count" }
        set first $segment
        for {set k 0} {$k < $segments - 1} {incr k} {
            set side [expr {($k % 2) ? -1 : 1}]
            set xa [expr {$x + ($segment + $k - ($count - 1) / 2.0) * $head_pitch}]
            set xb [expr {$xa + $head_pitch}]
            rect metal1 [expr {$xa - 0.125}] [expr {$y + $side * ($head_y - 0.5)}] \
                [expr {$xb + 0.125}] [expr {$y + $side * ($head_y + 0.5)}]
        }
        set last [expr {$segment + $segments - 1}]
        set xa [expr {$x + ($first - ($count - 1) / 2.0) * $head_pitch}]
        set xb [expr {$x + ($last - ($count - 1) / 2.0) * $head_pitch}]
        stack $xa [expr {$y - $head_y}] 1 3
        add_pin $net_a $xa [expr {$y - $head_y}]
        if {$segments % 2} {
            # dummy: both heads on the bulk net
            rect metal1 [expr {$xb - 0.125}] [expr {$y - $head_y}] [expr {$xb + 0.125}] [expr {$y + $head_y}]
        } else {
            stack $xb [expr {$y - $head_y}] 1 3
            add_pin $net_b $xb [expr {$y - $head_y}]
        }
        incr segment $segments
    }
    set block(row_x) [expr {$x + $half_width + 1.8}]
}

# MIM array: units of w x l, columns x rows, all in parallel. The top plates join on a metal4 bar
# under the array and the bottom plates on a metal3 bar above it; the pins are at the bars' left ends.
proc mim {instance w l columns rows top_net bottom_net} {
    global block
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l \
        nx $columns ny $rows]
    set pitch_x [expr {$w + 3.06}]
    set pitch_y [expr {$l + 1.6}]
    set half_width [expr {$columns * $pitch_x / 2.0}]
    set half_height [expr {$rows * $pitch_y / 2.0}]
    set x [expr {round(($block(row_x) + 3.0 + $half_width) * 200.0) / 200.0}]
    set y [expr {round(($block(row_top) - 1.0 - $half_height) * 200.0) / 200.0}]
    place_cell $cell $instance $x $y
    set bottom [expr {$y - $half_height}]
    set top_bar [expr {$bottom - 2.2}]
    set bottom_bar [expr {$bottom - 1.0}]
    row_low [expr {$top_bar - 0.6}]
    set xmin [expr {$x - $half_width}]
    set xmax [expr {$x + $half_width}]

    # Top plate stubs at the unit centres, bottom plate strips at the units' right edges
    for {set column 0} {$column < $columns} {incr column} {
        set centre [expr {$x + ($column + 0.5 - $columns / 2.0) * $pitch_x - 0.73}]
        set strip_x [expr {$centre + $w / 2.0 + 1.4}]
        rect metal4 [expr {$centre - 0.26}] $top_bar [expr {$centre + 0.26}] [expr {$bottom + 1.2}]
        rect metal4 [expr {$strip_x - 0.26}] $bottom_bar [expr {$strip_x + 0.26}] [expr {$bottom + 1.2}]
        via via3 $strip_x $bottom_bar
    }
    set pin_top [expr {$xmin - 0.8}]
    set pin_bottom [expr {$xmin - 1.6}]
    wire metal4 0.6 $pin_top $top_bar $xmax $top_bar
    wire metal3 0.6 $pin_bottom $bottom_bar $xmax $bottom_bar
    via via3 $pin_top $top_bar
    add_pin $top_net $pin_top $top_bar
    add_pin $bottom_net $pin_bottom $bottom_bar
    set block(row_x) [expr {$xmax + 2.0}]
}

# Band under the current row: one metal4 track per net, metal3 drops from the pins. Clock and logic
# tracks come last, between two VSS tracks as wide as the row. Returns the top of the next row.
proc row_end {} {
    global block
    set analog {}
    set switching {}
    set row_xs {}
    foreach pin $block(row_pins) {
        lassign $pin net pin_x
        lappend row_xs $pin_x
        if {$net eq "VSS" || $net in $analog || $net in $switching} { continue }
        if {[switching $net]} { lappend switching $net } else { lappend analog $net }
    }
    set row_min [::tcl::mathfunc::min {*}$row_xs]
    set row_max [::tcl::mathfunc::max {*}$row_xs]
    set order $analog
    if {[llength $switching] || [lsearch -index 0 $block(row_pins) VSS] >= 0} { lappend order VSS }
    if {[llength $switching]} { lappend order {*}$switching VSS }

    set first_track [expr {$block(row_low) - 0.6}]
    set index 0
    set dropped {}
    foreach net $order {
        set track_y [expr {$first_track - $index * $::pitch}]
        set xs {}
        if {$net ni $dropped} {
            foreach pin $block(row_pins) {
                lassign $pin pin_net pin_x pin_y
                if {$pin_net ne $net} { continue }
                wire metal3 $::vertical_width $pin_x $pin_y $pin_x $track_y
                via via3 $pin_x $track_y
                lappend xs $pin_x
            }
            lappend dropped $net
        }
        if {$net eq "VSS" && [llength $switching]} {
            lappend xs $row_min $row_max
        }
        lappend block(tracks,$net) [list $track_y [::tcl::mathfunc::min {*}$xs] [::tcl::mathfunc::max {*}$xs]]
        incr index
    }
    return [expr {$first_track - $index * $::pitch - 1.4}]
}

# Trunks in the left margin for nets on several rows and for block ports, which rise to the bus
proc block_end {ports bus} {
    global block
    # Trunk order from the left: logic, clocks, VSS, VDD, analog nets
    set ranked {}
    foreach key [array names block tracks,*] {
        set net [string range $key 7 end]
        set rank [expr {$net in $::logic_nets ? 0 : ($net in $::clock_nets ? 1 :
            ($net eq "VSS" ? 2 : ($net eq "VDD" ? 3 : 4)))}]
        lappend ranked [list $rank $net]
    }
    set column 0
    foreach entry [lsort -integer -index 0 [lsort -index 1 $ranked]] {
        set net [lindex $entry 1]
        set tracks $block(tracks,$net)
        set is_port [expr {[lsearch $ports $net] >= 0}]
        if {[llength $tracks] < 2 && !$is_port} {
            lassign [lindex $tracks 0] track_y xmin xmax
            wire metal4 $::track_width $xmin $track_y $xmax $track_y
            continue
        }
        set trunk_x [expr {0.5 + $column * $::pitch}]
        incr column
        set ys {}
        foreach track $tracks {
            lassign $track track_y xmin xmax
            wire metal4 $::track_width $trunk_x $track_y $xmax $track_y
            via via3 $trunk_x $track_y
            lappend ys $track_y
        }
        if {$is_port} {
            set bus_y [dict get $bus $net]
            lappend ys $bus_y
            via via3 $trunk_x $bus_y
        }
        wire metal3 $::vertical_width $trunk_x [::tcl::mathfunc::min {*}$ys] \
            $trunk_x [::tcl::mathfunc::max {*}$ys]
    }
    if {$column * $::pitch + 0.5 > $block(margin)} {
        error "$block(name): $column trunks do not fit the margin"
    }
}

# Bus above the blocks: one metal4 track per net from x1 to x2, labelled as ports where asked
proc bus_draw {bus x1 x2 ports} {
    set index 1
    foreach {net track_y} $bus {
        wire metal4 $::track_width $x1 $track_y $x2 $track_y
        if {[lsearch $ports $net] >= 0} {
            rect metal4 $x1 [expr {$track_y - 0.2}] [expr {$x1 + 1.0}] [expr {$track_y + 0.2}]
            label $net c metal4
            port make $index
            port use [expr {$net in {VDD} ? "power" : ($net in {VSS} ? "ground" : "signal")}]
            port class inout
            incr index
        }
    }
}

# Kit inverter (sky130_fd_sc_hd__inv_1) with a tap cell on its left for the well and substrate
proc inverter {instance input output supply ground} {
    global block
    set tap_x [expr {round(($block(row_x) + 1.4) * 200.0) / 200.0}]
    set cell_y [expr {$block(row_top) - 3.2}]
    set cell_x [expr {$tap_x + 0.46}]
    place_cell sky130_fd_sc_hd__tapvpwrvgnd_1 ${instance}_tap $tap_x $cell_y
    place_cell sky130_fd_sc_hd__inv_1 $instance $cell_x $cell_y

    # A leaves to the left over the tap, Y to the right, both on metal1
    set input_y [expr {$cell_y + 1.195}]
    set input_x [expr {$tap_x - 0.6}]
    via mcon [expr {$cell_x + 0.485}] $input_y
    wire metal1 0.23 $input_x $input_y [expr {$cell_x + 0.485}] $input_y
    stack $input_x $input_y 1 3
    add_pin $input $input_x $input_y

    set ground_x [expr {$tap_x + 0.23}]
    stack $ground_x $cell_y 1 3
    add_pin $ground $ground_x $cell_y

    set supply_x [expr {$tap_x + 1.03}]
    stack $supply_x [expr {$cell_y + 2.72}] 1 3
    add_pin $supply $supply_x [expr {$cell_y + 2.72}]

    set output_y [expr {$cell_y + 1.2}]
    set output_x [expr {$cell_x + 1.9}]
    via mcon [expr {$cell_x + 0.935}] $output_y
    wire metal1 0.23 [expr {$cell_x + 0.935}] $output_y $output_x $output_y
    stack $output_x $output_y 1 3
    add_pin $output $output_x $output_y

    row_low [expr {$cell_y - 0.9}]
    set block(row_x) [expr {$output_x + 1.2}]
}
