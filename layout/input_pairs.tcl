set out build/layout/input_pairs.gds

# pitches and clearances (um)
set sd 0.29
set bus_width 0.5
set bus_pitch 0.8
set tap_width 0.41
set track_pitch 1.0

set buses {}

proc rect {type x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $type
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# tap ring around a box, contacted in li, with metal 1 on both sides down to ybottom
proc tap_ring {kind x1 y1 x2 y2 ybottom} {
    global tap_width
    set tap [expr {$kind eq "n" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "n" ? "psc" : "nsc"}]
    set ox1 [expr {$x1 - $tap_width}]
    set oy1 [expr {$y1 - $tap_width}]
    set ox2 [expr {$x2 + $tap_width}]
    set oy2 [expr {$y2 + $tap_width}]
    set half [expr {$tap_width / 2.0}]
    foreach {a b c d} [list $ox1 $oy1 $ox2 $y1  $ox1 $y2 $ox2 $oy2  $ox1 $oy1 $x1 $oy2  $x2 $oy1 $ox2 $oy2] {
        rect $tap $a $b $c $d
    }
    foreach {a b c d} [list $ox1 $oy1 $ox2 $y1  $ox1 $y2 $ox2 $oy2  $ox1 $oy1 $x1 $oy2  $x2 $oy1 $ox2 $oy2] {
        rect li [expr {$a + 0.04}] [expr {$b + 0.04}] [expr {$c - 0.04}] [expr {$d - 0.04}]
        rect $contact [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
    }
    set sides {}
    foreach xc [list [expr {$ox1 + $half}] [expr {$x2 + $half}]] {
        rect mcon [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
        rect m1 [expr {$xc - 0.16}] $ybottom [expr {$xc + 0.16}] [expr {$y2 - 0.14}]
        lappend sides $xc
    }
    return $sides
}

# one row of fingers between its gate buses (above) and its diffusion buses (below)
# islands: {device l {gate nets} {diffusion nets}}, diffusion nets one more than gates
proc row {kind ytop width islands gate_nets diffusion_nets x_right tap_net} {
    global sd bus_width bus_pitch tap_width buses
    set x0 [expr {$x_right - [span $islands]}]
    set diffusion [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$kind eq "n" ? "ndc" : "pdc"}]

    # vertical plan
    set gate_count [llength $gate_nets]
    set gate_top [expr {$ytop - $bus_pitch * $gate_count + 0.3}]
    set ring_top [expr {$gate_top - 0.4 - $tap_width}]
    set y1 [expr {$ring_top - 1.05 - $width}]
    set ring_bottom [expr {$y1 - 0.63}]
    set sd_top [expr {$ring_bottom - $tap_width - 0.4}]
    set gate_y {}
    for {set i 0} {$i < $gate_count} {incr i} {
        dict set gate_y [lindex $gate_nets $i] [expr {$gate_top + $bus_pitch * $i}]
    }
    set sd_y {}
    for {set i 0} {$i < [llength $diffusion_nets]} {incr i} {
        dict set sd_y [lindex $diffusion_nets $i] [expr {$sd_top - $bus_pitch * $i - $bus_width}]
    }

    # fingers
    set x $x0
    foreach island $islands {
        lassign $island device length gates diffs
        set n [llength $gates]
        if {[llength $diffs] != $n + 1} {
            error "$n gates need [expr {$n + 1}] diffusions, not [llength $diffs]"
        }
        foreach net $gates {
            if {![dict exists $gate_y $net]} {
                error "no gate bus for $net"
            }
        }
        foreach net $diffs {
            if {![dict exists $sd_y $net]} {
                error "no diffusion bus for $net"
            }
        }
        set x_end [expr {$x + $n * $length + ($n + 1) * $sd}]
        rect $diffusion $x $y1 $x_end [expr {$y1 + $width}]
        for {set k 0} {$k <= $n} {incr k} {
            set xc [expr {$x + $k * ($length + $sd) + $sd / 2.0}]
            set yb [dict get $sd_y [lindex $diffs $k]]
            rect li [expr {$xc - 0.085}] [expr {$y1 - 0.02}] [expr {$xc + 0.085}] [expr {$y1 + $width + 0.02}]
            rect $contact [expr {$xc - 0.085}] [expr {$y1 + 0.06}] [expr {$xc + 0.085}] [expr {$y1 + $width - 0.06}]
            rect mcon [expr {$xc - 0.085}] [expr {$y1 + 0.06}] [expr {$xc + 0.085}] [expr {$y1 + $width - 0.06}]
            rect m1 [expr {$xc - 0.16}] $yb [expr {$xc + 0.16}] [expr {$y1 + $width}]
            via1 $xc [expr {$yb + $bus_width / 2.0}]
        }
        for {set k 0} {$k < $n} {incr k} {
            set xg [expr {$x + $sd + $k * ($length + $sd)}]
            set xc [expr {$xg + $length / 2.0}]
            set yc [expr {$y1 + $width + 0.385}]
            set yb [dict get $gate_y [lindex $gates $k]]
            rect poly $xg [expr {$y1 - 0.13}] [expr {$xg + $length}] [expr {$y1 + $width + 0.55}]
            rect $device $xg $y1 [expr {$xg + $length}] [expr {$y1 + $width}]
            rect li [expr {$xc - 0.085}] [expr {$yc - 0.165}] [expr {$xc + 0.085}] [expr {$yc + 0.165}]
            rect pc [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
            rect mcon [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
            rect m1 [expr {$xc - 0.16}] [expr {$yc - 0.145}] [expr {$xc + 0.16}] [expr {$yb + $bus_width}]
            via1 $xc [expr {$yb + $bus_width / 2.0}]
        }
        set x [expr {$x_end + 0.6}]
    }

    # taps, well and buses
    set rx1 [expr {$x0 - 0.6}]
    set rx2 [expr {$x_right + 0.6}]
    set tap_bus [dict get $sd_y $tap_net]
    foreach xc [tap_ring $kind $rx1 $ring_bottom $rx2 $ring_top $tap_bus] {
        via1 $xc [expr {$tap_bus + $bus_width / 2.0}]
    }
    if {$kind eq "p"} {
        rect nwell [expr {$rx1 - $tap_width - 0.18}] [expr {$ring_bottom - $tap_width - 0.18}] \
            [expr {$rx2 + $tap_width + 0.18}] [expr {$ring_top + $tap_width + 0.18}]
    }
    set xb1 [expr {$rx1 - $tap_width - 0.3}]
    set xb2 [expr {$rx2 + $tap_width + 0.3}]
    foreach {net y} [concat $gate_y $sd_y] {
        lappend buses [list $net $xb1 $xb2 $y]
    }
    return [expr {$sd_top - $bus_pitch * [llength $diffusion_nets]}]
}

proc span {islands} {
    global sd
    set total -0.6
    foreach island $islands {
        lassign $island device length gates
        set n [llength $gates]
        set total [expr {$total + $n * $length + ($n + 1) * $sd + 0.6}]
    }
    return $total
}

# finger sequences
proc repeat {count items} {
    set out {}
    for {set i 0} {$i < $count} {incr i} {
        set out [concat $out $items]
    }
    return $out
}

# fingers in pairs around a shared drain, sources between pairs
proc paired {units source} {
    set gates {}
    set diffs [list $source]
    foreach unit $units {
        lassign $unit gate drain
        lappend gates $gate $gate
        lappend diffs $drain $source
    }
    return [list $gates $diffs]
}

# a failed step must stop make, and Magic alone would exit 0
if {[catch {
    file mkdir [file dirname $out]
    load input_pairs

    # rows, top to bottom, flush right against the channel
    set y 0.0
    set mirror_diffs [concat [repeat 13 {mirror vss}] [repeat 10 {nsource vss}] nsource]
    set mirror_row [list [list nfet 1.0 [repeat 46 mirror] $mirror_diffs] \
        [list nfetlvt 2.0 {switch_diode switch_diode} {vss switch_diode vss}]]
    # the kit draws the resistor at the origin, so the rows keep clear of it
    set x_right [expr {5.0 + [span $mirror_row]}]

    # tails and switch level copy
    set tail_diffs [concat ib_pair [repeat 13 {vdd psource}] vdd switch_gate]
    set y [row p $y 8.0 [list [list pfetlvt 1.0 [repeat 28 ib_pair] $tail_diffs]] \
        {ib_pair} {vdd psource ib_pair switch_gate} $x_right vdd]

    # p pair and current switch, ABCCBA, dummies at both ends
    set a {inp bot_p}
    set b {inn bot_m}
    set c {switch_gate mirror}
    lassign [paired [repeat 5 [list $a $b $c $c $b $a]] psource] gates diffs
    set dummy_p [list pfetlvt 0.5 {vdd vdd} {vdd vdd vdd}]
    set y [row p [expr {$y - 0.5}] 10.5 [list $dummy_p [list pfetlvt 0.5 $gates $diffs] $dummy_p] \
        {switch_gate inp inn vdd} {psource bot_p bot_m mirror vdd} $x_right vdd]

    # n pair, ABBA twice, dummies at both ends, guard ring
    set a {inp top_p}
    set b {inn top_m}
    lassign [paired [repeat 2 [list $a $b $b $a]] nsource] gates diffs
    set dummy_n [list nfetlvt 0.5 {vss vss} {vss vss vss}]
    set y [row n [expr {$y - 0.5}] 7.5 [list $dummy_n [list nfetlvt 0.5 $gates $diffs] $dummy_n] \
        {vss inp inn} {nsource top_p top_m vss} $x_right vss]

    # tail mirror and switch diode
    set y [row n [expr {$y - 0.5}] 4.0 $mirror_row {mirror switch_diode} {vss mirror nsource switch_diode} $x_right vss]
    set y_bottom $y

    # vertical tracks joining the buses of each net
    set x_channel 0.0
    foreach bus $buses {
        set x_channel [expr {max($x_channel, [lindex $bus 2])}]
    }
    set track_x {}
    set x [expr {$x_channel + 1.0}]
    foreach net {vdd psource ib_pair inp inn mirror nsource vss switch_gate switch_diode} {
        dict set track_x $net $x
        set x [expr {$x + $track_pitch}]
    }
    set x_resistor [expr {$x + 1.0}]

    set reach {}
    foreach bus $buses {
        lassign $bus net x1 x2 y
        if {[dict exists $track_x $net]} {
            set xt [dict get $track_x $net]
            set x2 [expr {$xt + 0.3}]
            via2 $xt [expr {$y + $bus_width / 2.0}]
            dict lappend reach $net $y [expr {$y + $bus_width}]
        }
        rect m2 $x1 $y $x2 [expr {$y + $bus_width}]
    }

    # switch level resistor, upright beside the channel with its lower end on the switch_diode bus
    set y_centre [expr {$y_bottom + 0.3 + $bus_width / 2.0 + 31.0}]
    box 0um 0um 0um 0um
    set parameters [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set parameters l 60
    dict set parameters guard 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw $parameters
    box -1um -33um 1um 33um
    select area
    move [format %.3fum $x_resistor] [format %.3fum $y_centre]
    select clear
    foreach {net yc} [list switch_gate [expr {$y_centre + 31.0}] switch_diode [expr {$y_centre - 31.0}]] {
        set xt [dict get $track_x $net]
        rect m1 [expr {$x_resistor - 0.2}] [expr {$yc - 0.2}] [expr {$x_resistor + 0.2}] [expr {$yc + 0.2}]
        via1 $x_resistor $yc
        rect m2 [expr {$xt - 0.3}] [expr {$yc - 0.25}] [expr {$x_resistor + 0.2}] [expr {$yc + 0.25}]
        via2 $xt $yc
        dict lappend reach $net [expr {$yc - 0.25}] [expr {$yc + 0.25}]
    }

    dict for {net ys} $reach {
        set xt [dict get $track_x $net]
        rect m3 [expr {$xt - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$xt + 0.2}] [tcl::mathfunc::max {*}$ys]
    }

    # ports
    set index 0
    foreach net {vdd vss inp inn ib_pair} {
        set xt [dict get $track_x $net]
        set yc [lindex [dict get $reach $net] 0]
        box [format %.3fum [expr {$xt - 0.2}]] [format %.3fum $yc] [format %.3fum [expr {$xt + 0.2}]] [format %.3fum [expr {$yc + 0.5}]]
        label $net c metal3
        port make [incr index]
    }
    foreach bus $buses {
        lassign $bus net x1 x2 y
        if {$net in {top_p top_m bot_p bot_m}} {
            box [format %.3fum $x1] [format %.3fum $y] [format %.3fum [expr {$x1 + 0.5}]] [format %.3fum [expr {$y + 0.5}]]
            label $net c metal2
            port make [incr index]
        }
    }

    gds write $out
} message]} {
    puts stderr "input_pairs: $message"
    exit 1
}
quit -noprompt
