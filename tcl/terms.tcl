package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] markdown.tcl]

namespace eval terms {
    # a 10-bit LSB at 1.8 V, in mV
    variable lsb_mv [expr {1.8 / 1024 * 1e3}]
}

proc terms::in_lsb {mv} {
    variable lsb_mv
    expr {[measure::number $mv "figure in mV"] / $lsb_mv}
}

# statistics of samples

proc terms::mean {values} {
    set values [measure::numbers $values "sample list"]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    expr {$sum / [llength $values]}
}

# sample standard deviation, with n - 1
proc terms::sigma {values} {
    set values [measure::numbers $values "sample list"]
    set count [llength $values]
    if {$count < 2} {
        error "terms: a sigma needs two samples or more, got $count"
    }
    set mean [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ($count - 1))}
}

proc terms::four_sigma {values} {
    expr {[mean $values] + 4 * [sigma $values]}
}

# worst picking

# the pair with the largest value from a flat list of where and value
proc terms::largest {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "terms: expected pairs of where and value, got '$pairs'"
    }
    set best {}
    foreach {where value} $pairs {
        set value [measure::number $value "value at $where"]
        if {$best eq {} || $value > [lindex $best 1]} {
            set best [list $where $value]
        }
    }
    return $best
}

proc terms::smallest {pairs} {
    set negated {}
    foreach {where value} $pairs {
        lappend negated $where [expr {-[measure::number $value "value at $where"]}]
    }
    lassign [largest $negated] where value
    list $where [expr {-$value}]
}

# terms of the residual

# half the largest step, from a dict of corner to step
proc terms::quantisation {steps} {
    lassign [largest $steps] corner step
    if {$step <= 0} {
        error "terms: the DAC step at $corner is not positive: $step"
    }
    list $corner [expr {$step / 2}]
}

proc terms::step_at {steps corner} {
    if {![dict exists $steps $corner]} {
        error "terms: no DAC step at corner $corner"
    }
    dict get $steps $corner
}

# carry error of one corner in mV: the widest gap of the samples and four
# sigma of the main gap, both in steps, and the larger of the two
proc terms::carry {gap sigma step} {
    set gap [measure::number $gap "carry gap"]
    set sigma [measure::number $sigma "carry sigma"]
    set step [measure::number $step "DAC step"]
    if {$gap < 0 || $sigma < 0 || $step <= 0} {
        error "terms: carry gap $gap, sigma $sigma and step $step must not be negative"
    }
    set gap_mv [expr {$gap * $step}]
    set sigma_mv [expr {4 * $sigma * $step}]
    list $gap_mv $sigma_mv [expr {max($gap_mv, $sigma_mv)}]
}

# largest part of a residual beyond half the step of its corner. runs is a
# flat list of corner, where and residual magnitude. Returns where and the
# excess, which is zero when every residual lies within half a step.
proc terms::excess {runs steps} {
    if {[llength $runs] == 0 || [llength $runs] % 3} {
        error "terms: expected triples of corner, where and residual"
    }
    set pairs {}
    foreach {corner where residual} $runs {
        set residual [measure::number $residual "residual at $where"]
        if {$residual < 0} {
            error "terms: residual at $where is negative, expected a magnitude"
        }
        lappend pairs $where [expr {$residual - [step_at $steps $corner] / 2}]
    }
    lassign [largest $pairs] where value
    list $where [expr {max(0.0, $value)}]
}

# terms of the drive mode

# error in mV of a follower at the ends of the input range, which lie
# vdd/2 - 0.15 V from mid-supply, where the load returns
proc terms::gain_error {vdd gain} {
    set vdd [measure::number $vdd "supply"]
    set gain [measure::number $gain "open-loop gain"]
    if {$gain <= 1} {
        error "terms: open-loop gain $gain is not above 1"
    }
    expr {($vdd / 2 - 0.15) / $gain * 1e3}
}

# count, mean, sigma, mean plus four sigma and the largest sample of a flat
# list of where and value
proc terms::summary {pairs} {
    set values [lmap {where value} $pairs {set value}]
    lassign [largest $pairs] where worst
    dict create count [llength $values] mean [mean $values] sigma [sigma $values] \
        four_sigma [four_sigma $values] worst $worst where $where
}

# a row of a budget table: term, mV, LSB, run and netlist
proc terms::budget_row {label mv run netlist} {
    list $label [markdown::fixed $mv] [markdown::fixed [in_lsb $mv]] $run $netlist
}
