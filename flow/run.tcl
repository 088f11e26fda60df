set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl flow.tcl]

proc tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "$name is not on PATH"
    }
    return [lindex $path 0]
}

proc run_flow {root work} {
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
            error "$name does not name a folder"
        }
    }
    file delete -force $work
    file mkdir $work

    # the caller's make must not hand its job slots to the flow, which is
    # held to two cores
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
        unset -nocomplain ::env($name)
    }

    set log [file join $work make.log]
    set start [clock seconds]
    if {[catch {exec make -C $::env(FLOW_HOME) \
            DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2 \
            OPENROAD_EXE=[tool openroad] OPENSTA_EXE=[tool sta] YOSYS_EXE=[tool yosys] \
            finish >& $log}]} {
        set handle [open $log r]
        set lines [split [string trimright [read $handle]] \n]
        close $handle
        puts stderr [join [lrange $lines end-20 end] \n]
        error "the flow stopped, see $log"
    }
    return [expr {[clock seconds] - $start}]
}

if {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize [file join $env(SIGNOFF_DIR) flow]]
} else {
    set work [file join $root build flow]
}

if {[catch {
    set seconds [run_flow $root $work]

    set part sky130hd/cal_search/base
    set slacks [flow::corner_slacks [file join $work reports $part 6_corner_slack.rpt]]
    set corners {slow fast}
    set setup [flow::worst_slack $slacks setup $corners]
    set hold [flow::worst_slack $slacks hold $corners]
    set violations [flow::violations [file join $work logs $part 5_2_route.json]]

    set finish [file join $work logs $part 6_report.json]
    set cells [flow::metric $finish finish__design__instance__count__stdcell]
    set area [flow::metric $finish finish__design__instance__area__stdcell]
} message]} {
    puts stderr "flow: $message"
    exit 1
}

foreach corner $corners {
    puts [format "corner %s: setup %.4f ns, hold %.4f ns" $corner \
        [dict get $slacks $corner setup] [dict get $slacks $corner hold]]
}
puts [format "%d cells, %.1f um2 with tap cells, flow took %d s" [expr {round($cells)}] $area $seconds]
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts "violations = $violations"
