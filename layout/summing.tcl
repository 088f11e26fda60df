# finger width and length (um), fingers of each device or unit
set top_w 14
set top_l 2.5
set top_fingers 12
set casp_w 7.5
set casp_l 1
set casp_fingers 2
set mirror_w 7
set mirror_l 1.25
set mirror_fingers 2
set casn_w 4
set casn_l 1
set casn_fingers 2
set abp_w 2
set abp_l 0.35
set abn_w 1
set abn_l 0.35
set float_p_units 48
set float_n_units 2
set ab_units 24
set stack_p_units 29
set stack_n_units 33
set stack_p_w 4
set stack_p_l 0.5
set stack_n_w 4
set stack_n_l 0.35
set bias_p_w 16
set bias_p_l 2.5
set bias_n_w 8
set bias_n_l 2
set casbias_p_w 8
set casbias_p_l 1
set casbias_n_w 2
set casbias_n_l 1
set shift_w 0.35
set shift_p_l 19.4
set shift_n_l 40.8
set miller_w 1.41
set miller_l 3

# metal3 spines of the nets that several rows share (x in um)
set spine_x [dict create \
    vdd -24 vss -24 ib_sump -22 top_m -20 top_p -18 cascode_p -16 \
    cascode_n -14 ab_gate_n -12 stack_p -10 stack_n -10 ab_gate_p -8 \
    shift_p -6 float_top -4 gp -2 gn 0 float_bot 2 bot_m 4 bot_p 6 shift_n 8]

# diffusion, contact, gate, tap and tap contact of each kind
set kinds [dict create \
    plvt {pdiff pdc pfetlvt nsd nsc} \
    nlvt {ndiff ndc nfetlvt psd psc} \
    n {ndiff ndc nfet psd psc}]

# the straps and islands are spread beyond the minimum to keep the coupling
# between top_p and top_m low
set strap_pitch 0.8
set island_gap 0.8
set straps {}

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.17}] [expr {$x + 0.2}] [expr {$y + 0.17}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# diffusion island, one strip net for each source or drain, returns {net x} of
# each strip. a dummy gate is tied below the diffusion to the rail strips beside
# it, so that LVS finds source, drain and gate on one net and drops it
proc island {kind x y w l strips dummies} {
    lassign [dict get $::kinds $kind] diff contact gate
    set pitch [expr {$l + 0.29}]
    set fingers [expr {[llength $strips] - 1}]
    rect $diff $x $y [expr {$x + 0.29 + $fingers * $pitch}] [expr {$y + $w}]

    for {set k 0} {$k < $fingers} {incr k} {
        set gx [expr {$x + 0.29 + $k * $pitch}]
        if {$k in $dummies} {
            if {[lindex $strips $k] ne [lindex $strips [expr {$k + 1}]]} {
                error "island: dummy gate $k lies between two nets"
            }
            rect poly $gx [expr {$y - 0.53}] [expr {$gx + $l}] [expr {$y + $w + 0.13}]
            rect pc [expr {$gx + 0.08}] [expr {$y - 0.45}] [expr {$gx + $l - 0.08}] [expr {$y - 0.28}]
            rect li $gx [expr {$y - 0.45}] [expr {$gx + $l}] [expr {$y - 0.28}]
            rect mcon [expr {$gx + 0.08}] [expr {$y - 0.45}] [expr {$gx + $l - 0.08}] [expr {$y - 0.28}]
            rect m1 [expr {$gx - 0.275}] [expr {$y - 0.48}] [expr {$gx + $l + 0.275}] [expr {$y - 0.25}]
        } else {
            rect poly $gx [expr {$y - 0.13}] [expr {$gx + $l}] [expr {$y + $w + 0.7}]
        }
        rect $gate $gx $y [expr {$gx + $l}] [expr {$y + $w}]
    }

    set placed {}
    for {set k 0} {$k <= $fingers} {incr k} {
        set sx [expr {$x + 0.145 + $k * $pitch}]
        rect $contact [expr {$sx - 0.085}] [expr {$y + 0.06}] [expr {$sx + 0.085}] [expr {$y + $w - 0.06}]
        rect li [expr {$sx - 0.085}] [expr {$y - 0.02}] [expr {$sx + 0.085}] [expr {$y + $w + 0.02}]
        rect mcon [expr {$sx - 0.085}] [expr {$y + 0.06}] [expr {$sx + 0.085}] [expr {$y + $w - 0.06}]
        rect m1 [expr {$sx - 0.13}] $y [expr {$sx + 0.13}] [expr {$y + $w}]
        lappend placed [list [lindex $strips $k] $sx]
    }
    return $placed
}

# gate bar, contacted along its length
proc bar {x1 x2 y riser} {
    set bottom [expr {$y + 0.2}]
    rect poly $x1 $bottom $x2 [expr {$bottom + 0.5}]
    rect pc [expr {$x1 + 0.08}] [expr {$bottom + 0.165}] [expr {$x2 - 0.08}] [expr {$bottom + 0.335}]
    rect li $x1 [expr {$bottom + 0.165}] $x2 [expr {$bottom + 0.335}]
    rect mcon [expr {$x1 + 0.08}] [expr {$bottom + 0.165}] [expr {$x2 - 0.08}] [expr {$bottom + 0.335}]
    rect m1 [expr {$x1 + 0.02}] [expr {$bottom + 0.135}] [expr {$riser + 0.13}] [expr {$bottom + 0.365}]
    return [expr {$bottom + 0.365}]
}

# metal2 strap over the metal1 verticals {net x top} of its net, out to its spine
proc strap {net y verticals} {
    set xs {}
    foreach vertical $verticals {
        lassign $vertical name x top
        if {$name ne $net} continue
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] $top
        via1 $x $y
        lappend xs $x
    }
    if {[llength $xs] == 0} {
        error "strap: no $net to join at y = $y"
    }
    if {[dict exists $::spine_x $net]} {
        lappend xs [dict get $::spine_x $net]
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    lappend ::straps [list $net $y $x1 $x2]
}

# well or substrate tap with its own strap
proc tap {kind x1 x2 y net} {
    lassign [dict get $::kinds $kind] diff contact gate tap_diff tap_contact
    rect $tap_diff $x1 $y $x2 [expr {$y + 0.41}]
    rect $tap_contact [expr {$x1 + 0.12}] [expr {$y + 0.12}] [expr {$x2 - 0.12}] [expr {$y + 0.29}]
    rect li [expr {$x1 + 0.04}] [expr {$y + 0.12}] [expr {$x2 - 0.04}] [expr {$y + 0.29}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y + 0.12}] [expr {$x2 - 0.12}] [expr {$y + 0.29}]
    rect m1 [expr {$x1 + 0.06}] [expr {$y + 0.075}] [expr {$x2 - 0.06}] [expr {$y + 0.335}]
    set count [expr {int(($x2 - $x1) / 4.0) + 2}]
    set step [expr {($x2 - $x1 - 0.8) / ($count - 1)}]
    set verticals {}
    for {set k 0} {$k < $count} {incr k} {
        lappend verticals [list $net [expr {$x1 + 0.4 + $k * $step}] [expr {$y + 0.335}]]
    }
    strap $net [expr {$y + 0.205}] $verticals
}

# row centred on x = 0 from its bottom edge y, returns {top left right
# diffusion}. order
# lists the strap nets from the diffusion down. an island is {kind w l gate
# strips dummies}, and neighbours of one kind, size and gate share a bar
proc row {y rail order islands} {
    set spaced 0.25
    foreach island $islands {
        if {[llength [lindex $island 5]] > 0} {set spaced 0.7}
    }
    set diffusion [expr {$y + [llength $order] * $::strap_pitch + $spaced}]

    # island positions and bar ends
    set starts {}
    set ends {}
    set x 0
    set count [llength $islands]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $islands $k] kind w l gate strips
        set key [list $kind $w $l $gate]
        lappend starts $x
        set x [expr {$x + 0.29 + ([llength $strips] - 1) * ($l + 0.29)}]
        lassign [lindex $islands [expr {$k + 1}]] next_kind next_w next_l next_gate
        if {$key eq [list $next_kind $next_w $next_l $next_gate]} {
            lappend ends 0
            set x [expr {$x + $::island_gap}]
        } else {
            lappend ends 1
            set last $x
            set x [expr {$x + ($next_kind eq $kind ? 0.6 : 1.2)}]
        }
    }
    set shift [expr {-round(($last + 0.435) * 50) / 100.0}]
    set left [expr {$shift - 0.3}]
    set right [expr {$shift + $last + 0.735}]

    set verticals {}
    set top $diffusion
    set bar_left {}
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $islands $k] kind w l gate strips dummies
        set start [expr {[lindex $starts $k] + $shift}]
        foreach strip [island $kind $start $diffusion $w $l $strips $dummies] {
            lappend verticals [list {*}$strip [expr {$diffusion + 0.1}]]
        }
        set gates {}
        for {set g 0} {$g < [llength $strips] - 1} {incr g} {
            if {$g ni $dummies} {lappend gates $g}
        }
        if {$bar_left eq ""} {
            set bar_left [expr {$start + 0.29 + [lindex $gates 0] * ($l + 0.29)}]
        }
        if {[lindex $ends $k]} {
            set bar_right [expr {$start + 0.29 + [lindex $gates end] * ($l + 0.29) + $l}]
            set riser [expr {$start + 0.29 + ([llength $strips] - 1) * ($l + 0.29) + 0.305}]
            set bar_top [bar $bar_left $bar_right [expr {$diffusion + $w}] $riser]
            lappend verticals [list $gate $riser $bar_top]
            set bar_left {}
        }
        set top [expr {max($top, $diffusion + $w)}]
    }

    set count [llength $order]
    for {set k 0} {$k < $count} {incr k} {
        strap [lindex $order $k] [expr {$y + ($count - $k - 0.5) * $::strap_pitch}] $verticals
    }
    foreach vertical $verticals {
        if {[lindex $vertical 0] ni $order} {
            error "row: [lindex $vertical 0] has no strap"
        }
    }

    set tap_y [expr {$top + 0.9}]
    # the tap runs past the diffusion so that the far corners of a wide row
    # stay within the latch-up distance
    tap [lindex $islands 0 0] [expr {$left - 0.3}] [expr {$right + 0.3}] $tap_y $rail
    return [list [expr {$tap_y + 0.41}] $left $right $diffusion]
}

proc spine {net width} {
    set x [dict get $::spine_x $net]
    set ys {}
    foreach item $::straps {
        lassign $item name y x1 x2
        if {$name eq $net && $x >= $x1 && $x <= $x2} {
            lappend ys $y
            via2 $x $y
        }
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    rect m3 [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
    return [list $y1 $y2]
}

# strips of a unit run
proc alternate {fingers outer inner} {
    set strips [list $outer]
    for {set k 0} {$k < $fingers} {incr k} {
        lappend strips [expr {$k % 2 ? $outer : $inner}]
    }
    return $strips
}

# half-devices of a quad, dummy gate at each end
proc quad_row {kind w l gate fingers rail first second} {
    if {$fingers % 2} {
        error "quad_row: a half-device needs an even number of fingers"
    }
    set strips [list $rail {*}[alternate $fingers $rail $first] \
        {*}[lrange [alternate $fingers $rail $second] 1 end] $rail]
    return [list $kind $w $l $gate $strips [list 0 [expr {2 * $fingers + 1}]]]
}

# cascode units ABBA, repeated, touching units of one device in one island
proc cascode_row {kind w l gate fingers repeats a_s a_d b_s b_d} {
    if {$fingers % 2} {
        error "cascode_row: a unit needs an even number of fingers"
    }
    set units {}
    for {set k 0} {$k < $repeats} {incr k} {
        lappend units a b b a
    }
    set islands {}
    set previous {}
    foreach unit $units {
        set strips [alternate $fingers [set ${unit}_s] [set ${unit}_d]]
        if {$unit eq $previous} {
            set last [lindex $islands end]
            lset islands end 4 [concat [lindex $last 4] [lrange $strips 1 end]]
        } else {
            lappend islands [list $kind $w $l $gate $strips {}]
        }
        set previous $unit
    }
    return $islands
}

# the kit's generators draw at the origin whatever the box, so the resistor is
# painted as its generator paints it, with the body 0.16 um shorter than l
proc resistor {x y w l} {
    set half [expr {$w / 2.0}]
    set body [expr {($l - 0.16) / 2.0}]
    rect ppres [expr {$x - $half}] [expr {$y - $body}] [expr {$x + $half}] [expr {$y + $body}]
    foreach side {1 -1} {
        set near [expr {$y + $side * $body}]
        set far [expr {$y + $side * ($body + 2.16)}]
        rect xpc [expr {$x - $half}] $near [expr {$x + $half}] $far
        rect mcon [expr {$x - $half + 0.08}] [expr {$near + $side * 0.085}] \
            [expr {$x + $half - 0.08}] [expr {$far - $side * 0.09}]
        rect m1 [expr {$x - $half + 0.05}] [expr {$near + $side * 0.025}] \
            [expr {$x + $half - 0.05}] [expr {$far - $side * 0.03}]
    }
}

# rows from the bottom
proc place {rail order islands} {
    global y left right diffusion
    lassign [row $y $rail $order $islands] top row_left row_right diffusion
    set y [expr {$top + 0.25}]
    set left [expr {min($left, $row_left)}]
    set right [expr {max($right, $row_right)}]
}

# magic carries on after an error in a batch script and exits with status 0,
# so every step runs under catch
if {[catch {
    set y 0
    set left 0
    set right 0

    file delete -force build/layout/summing.gds
    file mkdir build/layout
    load summing
    box values 0 0 0 0

    # bias, cascode bias and stack of the n side
    place vss {ab_gate_p shift_p cascode_n shift_n stack_n ib_sumn vss} [list \
        [list n $bias_n_w $bias_n_l ib_sumn [list ib_sumn vss \
            {*}[lrepeat 3 ab_gate_p vss] cascode_n vss shift_p vss shift_p] {}] \
        [list nlvt $casbias_n_w $casbias_n_l shift_n {stack_n shift_n} {}] \
        [list nlvt $stack_n_w $stack_n_l stack_n {vss stack_n} {}]]

    # bottom mirror, ABBA over two rows
    place vss {bot_m bot_p float_bot vss} [list \
        [quad_row nlvt $mirror_w $mirror_l float_bot $mirror_fingers vss bot_p bot_m]]
    place vss {bot_m bot_p float_bot vss} [list \
        [quad_row nlvt $mirror_w $mirror_l float_bot $mirror_fingers vss bot_m bot_p]]

    # bottom cascodes
    place vss {gn float_bot bot_p bot_m cascode_n} \
        [cascode_row nlvt $casn_w $casn_l cascode_n $casn_fingers 2 bot_m float_bot bot_p gn]

    # miller return resistors, gp and gn on the upper heads
    set body [expr {($miller_l - 0.16) / 2.0}]
    set centre [expr {$y + 0.8 + $body + 2.16}]
    set xp -1.75
    set xn 1.75
    resistor $xp $centre $miller_w $miller_l
    resistor $xn $centre $miller_w $miller_l
    set yp [expr {$centre + $body + 0.8}]
    set yn [expr {$centre + $body + 1.4}]
    strap gp $yp [list [list gp $xp $yp]]
    strap gn $yn [list [list gn $xn $yn]]
    set low [expr {$centre - $body - 1.98}]
    set high [expr {$centre - $body - 0.18}]
    pin mp m1 [expr {$xp - 0.5}] $low [expr {$xp + 0.5}] $high
    pin mn m1 [expr {$xn - 0.5}] $low [expr {$xn + 0.5}] $high
    set y [expr {$centre + $body + 2.16 + 0.8}]

    # shift resistors, bottoms aligned. the lower heads of each pair are
    # joined on metal1, the upper heads reach their spines on their own straps
    set bottom [expr {$y + 0.8}]
    set lower_high 0
    foreach {name x l lower upper track} [list \
            rp1 -12 $shift_p_l shift_mid_p cascode_p 0.5 \
            rp2 -9.5 $shift_p_l shift_mid_p shift_p 1.3 \
            rn1 9.5 $shift_n_l shift_mid_n shift_n 0.5 \
            rn2 12 $shift_n_l shift_mid_n cascode_n 1.3] {
        set half_body [expr {($l - 0.16) / 2.0}]
        set middle [expr {$bottom + 2.16 + $half_body}]
        resistor $x $middle $shift_w $l
        set head [expr {$middle + $half_body}]
        set strap_y [expr {$head + $track}]
        rect m1 [expr {$x - 0.2}] [expr {$strap_y - 0.2}] [expr {$x + 0.2}] [expr {$strap_y + 0.2}]
        strap $upper $strap_y [list [list $upper $x $strap_y]]
        set top_end [expr {$head + 2.16}]
        set y_end($name) $top_end
    }
    foreach {left right} {-12 -9.5 9.5 12} {
        rect m1 [expr {$left - 0.12}] [expr {$bottom + 0.6}] [expr {$right + 0.12}] [expr {$bottom + 1.2}]
    }
    set y [expr {max($y_end(rn1), $y_end(rp1)) + 0.8}]

    # class-ab control, floating source and stack of the n side
    place vss {gp gn float_top float_bot stack_n ab_gate_n} [list \
        [list nlvt $abn_w $abn_l ab_gate_n [alternate $stack_n_units stack_n ab_gate_n] {}] \
        [list nlvt $abn_w $abn_l ab_gate_n [alternate $float_n_units float_top float_bot] {}] \
        [list nlvt $abn_w $abn_l ab_gate_n [alternate $ab_units gp gn] {}]]

    # class-ab control, floating source and stack of the p side
    place vdd {gp gn float_top float_bot ab_gate_p stack_p} [list \
        [list plvt $abp_w $abp_l ab_gate_p [alternate $stack_p_units stack_p ab_gate_p] {}] \
        [list plvt $abp_w $abp_l ab_gate_p [alternate $float_p_units float_top float_bot] {}] \
        [list plvt $abp_w $abp_l ab_gate_p [alternate $ab_units gp gn] {}]]
    set well_bottom [expr {$diffusion - 1.0}]

    # top cascodes
    place vdd {top_m gp cascode_p top_p float_top} \
        [cascode_row plvt $casp_w $casp_l cascode_p $casp_fingers 6 top_m float_top top_p gp]

    # the top-source rows are wider than the cascode row below, so their far
    # corners get a well tap of their own under the first row
    set reach [expr {($top_l + 0.29) * ($top_fingers + 1) + 0.5}]
    tap plvt [expr {-$reach}] $reach [expr {$y + 0.05}] vdd
    set y [expr {$y + 0.71}]

    # top current sources, ABBA over two rows
    place vdd {top_m vdd top_p ib_sump} [list \
        [quad_row plvt $top_w $top_l ib_sump $top_fingers vdd top_p top_m]]
    place vdd {top_m vdd top_p ib_sump} [list \
        [quad_row plvt $top_w $top_l ib_sump $top_fingers vdd top_m top_p]]

    # bias, cascode bias and stack of the p side
    place vdd {ab_gate_n shift_n cascode_p stack_p ib_sump vdd} [list \
        [list plvt $bias_p_w $bias_p_l ib_sump {ib_sump vdd cascode_p vdd shift_n vdd shift_n} {}] \
        [list plvt $bias_p_w $bias_p_l ib_sump [list {*}[lrepeat 4 ab_gate_n vdd]] {}] \
        [list plvt $stack_p_w $stack_p_l stack_p {vdd stack_p} {}]]

    # n-well over the p rows
    rect nwell [expr {$left - 0.5}] $well_bottom [expr {$right + 0.5}] [expr {$y + 0.1}]

    # xcp sits in a well of its own tied to stack_p, so that no body effect
    # adds to the two gate voltages under its sink at 1.62 V and -20 C
    lassign [row [expr {$y + 0.3}] stack_p {shift_p stack_p} [list \
        [list plvt $casbias_p_w $casbias_p_l shift_p {stack_p shift_p} {}]]] \
        top row_left row_right diffusion
    rect nwell [expr {$row_left - 0.9}] [expr {$diffusion - 0.4}] \
        [expr {$row_right + 0.9}] [expr {$top + 0.2}]
    set y [expr {$top + 0.25}]

    # spines and port labels
    foreach net [dict keys $spine_x] {
        set width [expr {$net in {vdd vss} ? 1.0 : 0.4}]
        lassign [spine $net $width] y1 y2
        set x [dict get $spine_x $net]
        if {$net in {vdd vss top_p top_m bot_p bot_m gp gn ib_sump}} {
            pin $net m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
        }
    }
    foreach item $straps {
        lassign $item net y x1 x2
        if {$net eq "ib_sumn"} {
            pin ib_sumn m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
            break
        }
    }

    gds write build/layout/summing.gds
    if {[feedback count] > 0} {
        error "[feedback count] problems while writing the GDS"
    }
} message]} {
    puts stderr "summing: $message"
    exit 1
}
quit -noprompt
