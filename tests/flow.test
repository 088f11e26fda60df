package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl flow.tcl]
set cases [file join $root tests cases]

proc slack_table {rows} {
    set text ""
    foreach {heading group slack} $rows {
        append text "$heading\nGroup                                    Slack\n"
        append text "----------------------------------------------\n"
        append text [format "%-30s %15s\n\n" $group $slack]
    }
    return $text
}

# corner slack report

test slacks-read {each corner and check gets the smallest slack of its groups} -body {
    flow::corner_slacks [file join $cases corner_slack.rpt]
} -result {slow {setup 7997.2261 hold 0.4997} fast {setup 7999.0918 hold -0.0312}}

test slacks-missing {a missing report fails} -body {
    flow::corner_slacks [file join $cases no_such_report.rpt]
} -returnCodes error -match glob -result {*no report*}

test slacks-garbled {a garbled slack fails} -body {
    flow::corner_slacks [makeFile [slack_table {{corner slow hold} clk 0.14x5}] garbled.rpt]
} -returnCodes error -match glob -result {*not a number*}

test slacks-no-paths {a table with no paths fails} -body {
    flow::corner_slacks [makeFile "corner fast hold\nNo paths found.\n" no_paths.rpt]
} -returnCodes error -match glob -result {*not a slack row*}

test slacks-empty-table {a heading without rows fails} -body {
    flow::corner_slacks [makeFile "corner fast hold\n" empty.rpt]
} -returnCodes error -match glob -result {*no paths for fast hold*}

test slacks-twice {a corner and check given twice fails} -body {
    flow::corner_slacks [makeFile [slack_table {{corner slow hold} clk 0.5 {corner slow hold} clk 0.4}] twice.rpt]
} -returnCodes error -match glob -result {*twice*}

test slacks-headless {a row before any heading fails} -body {
    flow::corner_slacks [makeFile "clk 0.5\n" headless.rpt]
} -returnCodes error -match glob -result {*not a slack row*}

# worst over corners

test worst-orders {the smaller slack wins whichever corner holds it} -body {
    set fast_worse {slow {setup 12.5 hold 0.40} fast {setup 14.0 hold 0.15}}
    set slow_worse {slow {setup 14.0 hold 0.15} fast {setup 12.5 hold 0.40}}
    list [flow::worst_slack $fast_worse hold {slow fast}] [flow::worst_slack $slow_worse hold {slow fast}] \
        [flow::worst_slack $fast_worse hold {fast slow}] [flow::worst_slack $slow_worse setup {slow fast}]
} -result {0.15 0.15 0.15 12.5}

test worst-setup-hold {setup and hold are picked from their own columns} -body {
    set slacks [flow::corner_slacks [file join $cases corner_slack.rpt]]
    list [flow::worst_slack $slacks setup {slow fast}] [flow::worst_slack $slacks hold {slow fast}]
} -result {7997.2261 -0.0312}

test worst-missing-corner {a corner without the check fails} -body {
    flow::worst_slack {slow {setup 1.0 hold 0.2}} hold {slow fast}
} -returnCodes error -match glob -result {*no hold slack at corner fast*}

# route metrics

test metric-read {a metric is read by its full key} -body {
    list [flow::metric [file join $cases route_metrics.json] detailedroute__route__drc_errors] \
        [flow::metric [file join $cases route_metrics.json] detailedroute__antenna__violating__nets]
} -result {3.0 2.0}

test metric-missing {an absent metric fails} -body {
    flow::metric [file join $cases route_metrics.json] finish__timing__hold__ws
} -returnCodes error -match glob -result {*no metric*}

test metric-garbled {a garbled metric fails} -body {
    flow::metric [makeFile "{\"detailedroute__route__drc_errors\": \"N/A\"}" garbled.json] detailedroute__route__drc_errors
} -returnCodes error -match glob -result {*not a number*}

test metric-no-file {a missing metrics file fails} -body {
    flow::metric [file join $cases no_such_metrics.json] detailedroute__route__drc_errors
} -returnCodes error -match glob -result {*no report*}

test violations-sum {route markers and antenna nets add up} -body {
    flow::violations [file join $cases route_metrics.json]
} -result 5

test violations-antenna-missing {a route without the antenna count fails} -body {
    flow::violations [makeFile "{\"detailedroute__route__drc_errors\": 0}" no_antenna.json]
} -returnCodes error -match glob -result {*no metric detailedroute__antenna__violating__nets*}

test violations-fraction {a count that is not whole fails} -body {
    flow::violations [makeFile "{\"detailedroute__route__drc_errors\": 1.5, \"detailedroute__antenna__violating__nets\": 0}" fraction.json]
} -returnCodes error -match glob -result {*not a count*}

cleanupTests
