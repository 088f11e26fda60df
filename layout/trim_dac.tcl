set pitch 8.3
set unit_w 8.0
set unit_l 20.0
set reference_count 60
set switch_l 0.5
set top_bus {src6 src5 src4 src3 src2 src1 src0 src_round ref}
set top_pitch 0.7

# bot_p and bot_m each run between two vss shields, on a wider pitch, so that
# both see the same neighbours and no coupling to each other
set bottom_bus {vss bot_p vss bot_m vss ib_dac}
set bottom_pitch 1.2
set bottom_top -13.0

# name, width, source, drain, gate
set switches {
    {xreplica 6.3 ref ib_dac vss}
    {xsteer_round_dump 0.42 src_round vss cal}
    {xsteer_round_m 0.42 src_round bot_m calb}
    {xsteer0_p 0.42 src0 bot_p b0b} {xsteer0_m 0.42 src0 bot_m b0}
    {xsteer1_p 0.42 src1 bot_p b1b} {xsteer1_m 0.42 src1 bot_m b1}
    {xsteer2_p 0.42 src2 bot_p b2b} {xsteer2_m 0.42 src2 bot_m b2}
    {xsteer3_p 0.84 src3 bot_p b3b} {xsteer3_m 0.84 src3 bot_m b3}
    {xsteer4_p 1.68 src4 bot_p b4b} {xsteer4_m 1.68 src4 bot_m b4}
    {xsteer5_p 3.36 src5 bot_p b5b} {xsteer5_m 3.36 src5 bot_m b5}
    {xsteer6_p 6.72 src6 bot_p b6b} {xsteer6_m 6.72 src6 bot_m b6}
}

proc um {value} {
    format %.3fum $value
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc name_net {name layer x1 y1 x2 y2 {port 0}} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    if {$port} {
        port make
    }
}

# bus lines on metal2, first line on top
proc line_bottom {bus net top pitch} {
    set index [lsearch -exact $bus $net]
    if {$index < 0} {
        error "no bus line for $net"
    }
    expr {$top - $pitch * $index - 0.3}
}

proc top_line {net} {
    global top_bus top_pitch
    line_bottom $top_bus $net -1.0 $top_pitch
}

# the vss line of a strap is the shield next to the switch row
proc bottom_line {net} {
    global bottom_bus bottom_pitch bottom_top
    line_bottom $bottom_bus $net $bottom_top $bottom_pitch
}

proc via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y + 0.02}] [expr {$x + 0.13}] [expr {$y + 0.28}]
}

# column order from the centre outwards, the same on both sides except at the
# centre, where bit 0 and the rounding unit share the middle pair
proc half {side} {
    global reference_count
    set order [list [expr {$side eq "left" ? "src0" : "src_round"}]]
    for {set i 0} {$i < $reference_count / 2} {incr i} {
        lappend order ref
    }
    for {set position 1} {$position < 64} {incr position} {
        set bit 6
        for {set rest $position} {$rest % 2 == 0} {set rest [expr {$rest / 2}]} {
            incr bit -1
        }
        lappend order src$bit
    }
    return $order
}

set columns [concat {vdd vdd} [lreverse [half left]] [half right] {vdd vdd}]
set count [llength $columns]

# left edge of a column. The dummies at each end stand 0.6 um further out,
# which leaves room to cut the poly between them and the array.
proc column_x {index} {
    global pitch count
    set x [expr {$index * $pitch}]
    if {$index >= 2} {
        set x [expr {$x + 0.6}]
    }
    if {$index >= $count - 2} {
        set x [expr {$x + 0.6}]
    }
    return $x
}

set right [expr {[column_x [expr {$count - 1}]] + $unit_w}]
set top [expr {0.55 + $unit_l}]

# one unit: one device under the plate, source on the rail, drain on the bus
proc unit {x net} {
    global top unit_w
    set middle [expr {$x + $unit_w / 2}]
    set end [expr {$x + $unit_w}]
    rect pdiff $x 0 $end [expr {$top + 0.55}]
    rect pdc [expr {$x + 0.2}] 0.13 [expr {$end - 0.2}] 0.42
    rect pdc [expr {$x + 0.2}] [expr {$top + 0.13}] [expr {$end - 0.2}] [expr {$top + 0.42}]
    rect li [expr {$x + 0.2}] 0.05 [expr {$end - 0.2}] 0.5
    rect mcon [expr {$middle - 0.085}] [expr {$top + 0.65}] [expr {$middle + 0.085}] [expr {$top + 0.82}]
    if {$net eq "vdd"} {
        rect li [expr {$middle - 0.085}] 0.05 [expr {$middle + 0.085}] [expr {$top + 0.13}]
        return
    }
    set bottom [top_line $net]
    rect mcon [expr {$middle - 0.085}] 0.19 [expr {$middle + 0.085}] 0.36
    rect metal1 [expr {$middle - 0.15}] [expr {$bottom - 0.02}] [expr {$middle + 0.15}] 0.45
    via $middle $bottom
}

# plate of a dummy pair, gated off from vdd at the outer end. LVS drops a
# device only when its gate, source and drain are all on one net.
proc dummy_plate {x1 x2 contact} {
    global top
    rect poly $x1 0.55 $x2 $top
    set y [expr {$top - 1.17}]
    rect pc $contact $y [expr {$contact + 0.17}] [expr {$y + 0.17}]
    rect li [expr {$contact - 0.08}] [expr {$y - 0.08}] [expr {$contact + 0.25}] [expr {$top + 0.5}]
}

# one switch: gate across a horizontal diffusion, source strap up to the top
# bus, drain strap down to the bottom bus, gate strap down to the edge
proc steer {x width source drain gate} {
    global switch_l bottom_bus gate_low
    set low -9.57
    set high [expr {$low + $switch_l}]
    set end [expr {$x + $width}]
    rect pdiff $x [expr {$low - 0.47}] $end [expr {$high + 0.47}]
    rect poly [expr {$x - 0.15}] $low [expr {$end + 0.55}] $high
    foreach {y0 y1} [list [expr {$high + 0.15}] [expr {$high + 0.32}] [expr {$low - 0.32}] [expr {$low - 0.15}]] {
        rect pdc [expr {$x + 0.125}] $y0 [expr {$end - 0.125}] $y1
        rect li [expr {$x + 0.045}] $y0 [expr {$end - 0.045}] $y1
        rect mcon [expr {$x + 0.125}] $y0 [expr {$x + 0.295}] $y1
    }

    set top [top_line $source]
    rect metal1 [expr {$x + 0.06}] [expr {$high + 0.09}] [expr {$x + 0.36}] [expr {$top + 0.32}]
    via [expr {$x + 0.21}] $top
    # a bot_p strap runs on past its line to the depth of bot_m, so that both
    # nets cross the same lines
    set bottom [bottom_line $drain]
    set depth $bottom
    if {$drain eq "bot_p"} {
        set depth [bottom_line bot_m]
    }
    rect metal1 [expr {$x + 0.06}] [expr {$depth - 0.02}] [expr {$x + 0.36}] [expr {$low - 0.09}]
    via [expr {$x + 0.21}] $bottom

    set contact [expr {$low + $switch_l / 2 - 0.085}]
    rect pc [expr {$end + 0.3}] $contact [expr {$end + 0.47}] [expr {$contact + 0.17}]
    rect li [expr {$end + 0.22}] $contact [expr {$end + 0.55}] [expr {$contact + 0.17}]
    rect mcon [expr {$end + 0.3}] $contact [expr {$end + 0.47}] [expr {$contact + 0.17}]
    if {$gate in $bottom_bus} {
        set bottom [bottom_line $gate]
        rect metal1 [expr {$end + 0.235}] [expr {$bottom - 0.02}] [expr {$end + 0.535}] [expr {$contact + 0.23}]
        via [expr {$end + 0.385}] $bottom
    } else {
        rect metal1 [expr {$end + 0.235}] $gate_low [expr {$end + 0.535}] [expr {$contact + 0.23}]
        name_net $gate metal1 [expr {$end + 0.235}] $gate_low [expr {$end + 0.535}] [expr {$gate_low + 0.3}] 1
    }
}

# n-well tap strip, joined to the vdd strap at the right edge
proc tap {x1 x2 y} {
    global right
    rect nsd $x1 $y $x2 [expr {$y + 0.6}]
    rect nsc [expr {$x1 + 0.2}] [expr {$y + 0.215}] [expr {$x2 - 0.2}] [expr {$y + 0.385}]
    rect li [expr {$x1 + 0.12}] [expr {$y + 0.215}] [expr {$right + 0.8}] [expr {$y + 0.385}]
    rect mcon [expr {$right + 0.565}] [expr {$y + 0.215}] [expr {$right + 0.735}] [expr {$y + 0.385}]
}

# p+ tap ring in the substrate, 0.4 um outside the n-well, contacted all round
proc ring {x1 y1 x2 y2} {
    foreach {a1 b1 a2 b2} [list \
        $x1 $y1 $x2 [expr {$y1 + 0.6}] \
        $x1 [expr {$y2 - 0.6}] $x2 $y2 \
        $x1 $y1 [expr {$x1 + 0.6}] $y2 \
        [expr {$x2 - 0.6}] $y1 $x2 $y2] {
        rect psd $a1 $b1 $a2 $b2
    }
    set inner 0.215
    foreach {a1 b1 a2 b2} [list \
        [expr {$x1 + 0.7}] [expr {$y1 + $inner}] [expr {$x2 - 0.7}] [expr {$y1 + 0.385}] \
        [expr {$x1 + 0.7}] [expr {$y2 - 0.385}] [expr {$x2 - 0.7}] [expr {$y2 - $inner}] \
        [expr {$x1 + $inner}] [expr {$y1 + 0.4}] [expr {$x1 + 0.385}] [expr {$y2 - 0.4}] \
        [expr {$x2 - 0.385}] [expr {$y1 + 0.4}] [expr {$x2 - $inner}] [expr {$y2 - 0.4}]] {
        rect psc $a1 $b1 $a2 $b2
    }
    foreach {a1 b1 a2 b2} [list \
        [expr {$x1 + 0.135}] [expr {$y1 + 0.135}] [expr {$x2 - 0.135}] [expr {$y1 + 0.465}] \
        [expr {$x1 + 0.135}] [expr {$y2 - 0.465}] [expr {$x2 - 0.135}] [expr {$y2 - 0.135}] \
        [expr {$x1 + 0.135}] [expr {$y1 + 0.135}] [expr {$x1 + 0.465}] [expr {$y2 - 0.135}] \
        [expr {$x2 - 0.465}] [expr {$y1 + 0.135}] [expr {$x2 - 0.135}] [expr {$y2 - 0.135}]] {
        rect li $a1 $b1 $a2 $b2
    }
}

# magic reports an error in a script and still exits with 0, so the drawing
# runs under catch and a failure leaves with exit status 1
file delete build/layout/trim_dac.gds
if {[catch {
    load trim_dac
    drc off
    set gate_low [expr {[bottom_line [lindex $bottom_bus end]] - 0.7}]

    # unit array
    set well_x1 -1.6
    set well_y1 -11.5
    set well_x2 [expr {$right + 1.2}]
    set well_y2 [expr {$top + 1.95}]
    rect nwell $well_x1 $well_y1 $well_x2 $well_y2
    for {set i 0} {$i < $count} {incr i} {
        unit [column_x $i] [lindex $columns $i]
    }
    set inner [expr {[column_x 2] - 0.49}]
    set outer [expr {[column_x [expr {$count - 3}]] + $unit_w + 0.49}]
    rect poly $inner 0.55 $outer $top
    dummy_plate -0.6 [expr {[column_x 1] + $unit_w + 0.15}] -0.45
    dummy_plate [expr {[column_x [expr {$count - 2}]] - 0.15}] [expr {$right + 0.6}] [expr {$right + 0.28}]

    # source rail and its well tap
    rect nsd 0 [expr {$top + 0.95}] $right [expr {$top + 1.55}]
    rect nsc 0.2 [expr {$top + 1.165}] [expr {$right - 0.2}] [expr {$top + 1.335}]
    rect li -0.6 [expr {$top + 0.13}] [expr {$right + 0.6}] [expr {$top + 1.335}]
    rect metal1 -1.2 [expr {$top + 0.55}] [expr {$right + 0.8}] [expr {$top + 1.45}]
    name_net vdd metal1 -1.2 [expr {$top + 0.55}] [expr {$right + 0.8}] [expr {$top + 1.45}] 1

    # gate contact of the plate, in the cut beside the left dummies, strapped
    # down to ib_dac
    set x [expr {$inner + 0.05}]
    set plate [expr {0.55 + $unit_l / 2 - 0.085}]
    set bottom [bottom_line ib_dac]
    rect pc $x $plate [expr {$x + 0.17}] [expr {$plate + 0.17}]
    rect li $x [expr {$plate - 0.08}] [expr {$x + 0.17}] [expr {$plate + 0.25}]
    rect mcon $x $plate [expr {$x + 0.17}] [expr {$plate + 0.17}]
    rect metal1 [expr {$x - 0.065}] [expr {$bottom - 0.02}] [expr {$x + 0.235}] [expr {$plate + 0.23}]
    via [expr {$x + 0.085}] $bottom

    # drain bus
    foreach net $top_bus {
        set y [top_line $net]
        rect metal2 0.3 $y [expr {$right - 0.3}] [expr {$y + 0.3}]
        name_net $net metal2 0.3 $y [expr {$right - 0.3}] [expr {$y + 0.3}]
    }

    # switch row, each source strap between two drain straps of the array
    set slots 0
    foreach device $switches {
        incr slots [expr {int(ceil(([lindex $device 1] + 1.0) / $pitch))}]
    }
    set slot [expr {($count - $slots) / 2}]
    set first [expr {[column_x $slot] + 1.6}]
    foreach device $switches {
        lassign $device name width source drain gate
        steer [expr {[column_x $slot] + 1.6}] $width $source $drain $gate
        incr slot [expr {int(ceil(($width + 1.0) / $pitch))}]
    }
    set last [expr {[column_x $slot] + 1.6}]
    tap -0.5 [expr {$right + 0.5}] -8.1
    tap [expr {$first - 0.5}] $last -11.14
    rect metal1 [expr {$right + 0.5}] -10.985 [expr {$right + 0.8}] [expr {$top + 1.45}]

    # output bus: ib_dac runs to the plate contact, the other lines span the
    # switch row only. The shields are joined at both ends and to the ring.
    set start [expr {$first - 1.5}]
    set end [expr {$last + 0.5}]
    set index 0
    foreach net $bottom_bus {
        set y [expr {$bottom_top - $bottom_pitch * $index - 0.3}]
        incr index
        set x1 [expr {$net eq "ib_dac" ? -1.2 : $start}]
        rect metal2 $x1 $y $end [expr {$y + 0.3}]
        name_net $net metal2 $x1 $y $end [expr {$y + 0.3}] 1
    }
    foreach index [lsearch -all -exact $bottom_bus vss] {
        set shield_low [expr {$bottom_top - $bottom_pitch * $index - 0.3}]
    }
    foreach x [list [expr {$start + 0.3}] [expr {$end - 0.3}]] {
        rect metal1 [expr {$x - 0.15}] [expr {$shield_low - 0.02}] [expr {$x + 0.15}] [expr {$well_y1 - 0.4}]
        foreach index [lsearch -all -exact $bottom_bus vss] {
            via $x [expr {$bottom_top - $bottom_pitch * $index - 0.3}]
        }
        set y [expr {$well_y1 - 0.7}]
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }

    # substrate tap ring
    ring [expr {$well_x1 - 1.0}] [expr {$well_y1 - 1.0}] [expr {$well_x2 + 1.0}] [expr {$well_y2 + 1.0}]

    file mkdir build/layout
    gds write build/layout/trim_dac.gds
    if {![file exists build/layout/trim_dac.gds]} {
        error "no GDS was written"
    }
} message]} {
    puts stderr "trim_dac: $message"
    exit 1
}
quit -noprompt
