package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl runs.tcl]
source [file join $root tcl terms.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set header "row,where,value,unit,netlist\n"

# csv lines

test csv-plain {plain fields split at commas} -body {
    runs::csv_fields {offset_residual,tt sample 3,0.0838,mV,schematic}
} -result {offset_residual {tt sample 3} 0.0838 mV schematic}

test csv-quoted {a quoted field keeps its commas and doubled quotes} -body {
    runs::csv_fields {dac_carry_sigma_tt,"tt, sigma of 64 samples",0.088,LSB,"a ""b"""}
} -result {dac_carry_sigma_tt {tt, sigma of 64 samples} 0.088 LSB {a "b"}}

test csv-empty-field {an empty unit stays a field} -body {
    llength [runs::csv_fields {route_violations,tt,0.0,,configured}]
} -result 5

test csv-unbalanced {an unbalanced quote fails} -body {
    runs::csv_fields {row,"tt, sigma,0.1,LSB,layout}
} -returnCodes error -match glob -result {*unbalanced*}

# values.csv

test values-read {each line becomes a record with a number} -body {
    set records [runs::read_values [makeFile "${header}settling,tt,116.06,ns,schematic\nsettling,ff_hot,98.5,ns,schematic\n" v1.csv]]
    list [llength $records] [dict get [lindex $records 1] where] [dict get [lindex $records 1] value]
} -result {2 ff_hot 98.5}

test values-missing-file {a missing values.csv fails} -body {
    runs::read_values [file join $cases no_such_values.csv]
} -returnCodes error -match glob -result {*no file*}

test values-garbled {a garbled number fails with its line} -body {
    runs::read_values [makeFile "${header}settling,tt,116.06,ns,schematic\nsettling,ss_hot,1x6,ns,schematic\n" v2.csv]
} -returnCodes error -match glob -result {*line 3*not a number*}

test values-missing-column {a header without the netlist column fails} -body {
    runs::read_values [makeFile "row,where,value,unit\nsettling,tt,116.06,ns\n" v3.csv]
} -returnCodes error -match glob -result {*columns*}

test values-short-line {a line with a field missing fails} -body {
    runs::read_values [makeFile "${header}settling,tt,116.06,ns\n" v4.csv]
} -returnCodes error -match glob -result {*4 fields*}

test values-empty {a values.csv without figures fails} -body {
    runs::read_values [makeFile $header v5.csv]
} -returnCodes error -match glob -result {*no figures*}

test values-of-config {a configuration's values.csv is found in its run folder} -body {
    llength [runs::values [file join $cases runs] trim_dac]
} -result 16

# rows and samples

set records [runs::read_values [makeFile "${header}a,tt,1.5,mV,x\nb,tt,7,mV,x\na,ff_hot,-2,mV,x\na,tt sample 1,3,mV,x\na,tt sample 2,4,mV,x\na,ff_hot sample 1,9,mV,x\na,\"tt, sigma of 2 samples\",0.5,mV,x\n" rows.csv]]

test row-pairs {a row gives where and value of its own lines only} -body {
    runs::row $records a
} -result {tt 1.5 ff_hot -2.0 {tt sample 1} 3.0 {tt sample 2} 4.0 {ff_hot sample 1} 9.0 {tt, sigma of 2 samples} 0.5}

test row-missing {a row without figures fails} -body {
    runs::row $records c values.csv
} -returnCodes error -match glob -result {*row c has no figure*}

test row-has {has_row tells present rows from absent ones} -body {
    list [runs::has_row $records b] [runs::has_row $records c]
} -result {1 0}

test samples-corner {samples are those of the corner asked for} -body {
    list [runs::samples $records a tt] [runs::samples $records a ff_hot]
} -result {{{tt sample 1} 3.0 {tt sample 2} 4.0} {{ff_hot sample 1} 9.0}}

test samples-none {a corner without samples fails} -body {
    runs::samples $records b tt
} -returnCodes error -match glob -result {*no samples at tt*}

test where-corner {the corner is read from each form of where} -body {
    list [runs::where_corner tt] [runs::where_corner {ss_hot sample 6}] [runs::where_corner {ff_hot, sigma of 64 samples}]
} -result {tt ss_hot ff_hot}

test where-corner-garbled {a where field of another form fails} -body {
    runs::where_corner {tt sample six}
} -returnCodes error -match glob -result {*cannot read a corner*}

# printed figures and run folders

test printed-command {figures are read from command.log} -body {
    set printed [runs::printed [file join $cases runs caeladr spec transfer ss_hot] {step_mv span_mv}]
    list [dict get $printed step_mv] [dict get $printed span_mv]
} -result {0.24 15.24}

test printed-post {post.log comes before command.log} -body {
    set folder [makeDirectory printed_post]
    makeFile "settle_ns = 120.5\n" post.log $folder
    makeFile "settle_ns = 999\n" command.log $folder
    runs::printed $folder settle_ns
} -result {settle_ns 120.5}

test printed-no-log {a folder without a log fails} -body {
    runs::printed [makeDirectory printed_none] settle_ns
} -returnCodes error -match glob -result {*neither post.log nor command.log*}

test printed-garbled {a garbled figure fails} -body {
    set folder [makeDirectory printed_garbled]
    makeFile "step_mv = 0.2O4\n" command.log $folder
    runs::printed $folder step_mv
} -returnCodes error -match glob -result {*not a number*}

test printed-absent {a figure that was not printed fails} -body {
    runs::printed [file join $cases runs caeladr spec transfer tt] ugf_mhz
} -returnCodes error -match glob -result {*ugf_mhz was not printed*}

test parameters-read {parameter lines are read as numbers} -body {
    runs::parameters [file join $cases runs caeladr spec model ss_hot]
} -result {gain 8000.0 level_mid 0.9}

test parameters-garbled {a garbled parameter fails} -body {
    set folder [makeDirectory parameters_garbled]
    makeFile "parameter gain = 2e4e\n" command.log $folder
    runs::parameters $folder
} -returnCodes error -match glob -result {*not a number*}

test parameters-twice {a parameter given twice fails} -body {
    set folder [makeDirectory parameters_twice]
    makeFile "parameter gain = 1\nparameter gain = 2\n" command.log $folder
    runs::parameters $folder
} -returnCodes error -match glob -result {*twice*}

test parameters-none {a log without parameters fails} -body {
    runs::parameters [file join $cases runs caeladr spec transfer tt]
} -returnCodes error -match glob -result {*no parameter lines*}

test supply-header {the supply is read from the header of a command bench} -body {
    list [runs::supply [file join $cases runs caeladr spec model ff_hot]] \
        [runs::supply [file join $cases runs caeladr spec model ss_cold]]
} -result {1.98 1.62}

test supply-deck {the supply is read from a deck, where it may appear twice} -body {
    set folder [makeDirectory supply_deck]
    makeFile "* run at tt\n.param vdd=1.8\nvdd vdd 0 {vdd}\n.param vdd=1.8\n" run.sp $folder
    runs::supply $folder
} -result 1.8

test supply-disagree {two different supplies fail} -body {
    set folder [makeDirectory supply_disagree]
    makeFile ".param vdd=1.8\n.param vdd=1.62\n" run.sp $folder
    runs::supply $folder
} -returnCodes error -match glob -result {*gives vdd as*}

test supply-none {a folder without a supply fails} -body {
    runs::supply [makeDirectory supply_none]
} -returnCodes error -match glob -result {*no .param vdd*}

test folder-missing {a missing run folder fails} -body {
    runs::folder [file join $cases runs] caeladr transfer ss_warm
} -returnCodes error -match glob -result {*no run folder*}

# verdicts

test verdict-read {the verdict of report.json gets its prefix} -body {
    set out [makeDirectory verdicts]
    file mkdir [file join $out caeladr]
    makeFile "{\n \"version\": \"1.6c\",\n \"name\": \"caeladr\",\n \"verdict\": \"OPEN\",\n \"checks\": {}\n}\n" report.json [file join $out caeladr]
    runs::verdict $out caeladr
} -result {SIGNOFF OPEN}

test verdict-missing {a run without report.json fails} -body {
    runs::verdict [makeDirectory verdicts_none] caeladr
} -returnCodes error -match glob -result {*no file*}

test verdict-unknown {an unknown verdict fails} -body {
    set out [makeDirectory verdicts_unknown]
    file mkdir [file join $out summing]
    makeFile "{\"verdict\": \"MAYBE\"}\n" report.json [file join $out summing]
    runs::verdict $out summing
} -returnCodes error -match glob -result {*unknown verdict MAYBE*}

# configurations

test toml-values {strings, numbers, booleans and arrays are read} -body {
    list [runs::toml_value {"a \"b\" c"} x] [runs::toml_value 1.62 x] [runs::toml_value -20 x] \
        [runs::toml_value true x] [runs::toml_value {["tt", "ss_cold"]} x] [runs::toml_value {[]} x]
} -result {{a "b" c} 1.62 -20 1 {tt ss_cold} {}}

test toml-inline-table {an inline table is read as a dict} -body {
    runs::toml_value {{start_set = 2, name = "ss_hot"}} x
} -result {start_set 2 name ss_hot}

test toml-inline-table-garbled {an inline table without its equals sign fails} -body {
    runs::toml_value {{start_set 2}} {test line 1}
} -returnCodes error -match glob -result {*cannot read the inline table*}

test toml-value-garbled {an unquoted word fails} -body {
    runs::toml_value {high} {test line 1}
} -returnCodes error -match glob -result {*test line 1*cannot read*}

test toml-read {tables and arrays of tables are read in order} -body {
    set config [runs::read_toml [makeFile "kind = \"models\" # main\n\n\[library\]\ncells = \[\"bias\"\]\n\n\[\[corner\]\]\nname = \"tt\"\nvdd = 1.8\n\n\[\[corner\]\]\nname = \"ss_cold\"\nvdd = 1.62\n" read.toml]]
    list [dict get $config top kind] [dict get $config tables library cells] \
        [lmap corner [dict get $config arrays corner] {dict get $corner vdd}]
} -result {models bias {1.8 1.62}}

test toml-twice {a key set twice in one table fails} -body {
    runs::read_toml [makeFile "\[\[spec\]\]\nname = \"a\"\nname = \"b\"\n" twice.toml]
} -returnCodes error -match glob -result {*sets name twice*}

test toml-unknown {a line that is no key, table or array fails} -body {
    runs::read_toml [makeFile "kind = \"models\"\ncells = \[\"a\",\n\"b\"\]\n" multiline.toml]
} -returnCodes error -match glob -result {*line 2*}

test toml-missing {a missing configuration fails} -body {
    runs::read_toml [file join $cases no_such.toml]
} -returnCodes error -match glob -result {*no file*}

test config-include {the included file's entries come first} -body {
    set folder [makeDirectory include]
    makeFile "kind = \"models\"\n\[\[corner\]\]\nname = \"tt\"\n\[\[spec\]\]\nname = \"locked\"\n" limits.toml $folder
    makeFile "include = \"limits.toml\"\n\[\[spec\]\]\nname = \"own\"\n" main.toml $folder
    set config [runs::config $folder main.toml]
    list [dict get $config top kind] [runs::corners $config] \
        [lmap spec [runs::entries $config spec] {dict get $spec name}] [runs::entries $config fault]
} -result {models tt {locked own} {}}

test config-project {the project's main configuration has its four corners and three drawn blocks} -body {
    set config [runs::config $root signoff/caeladr.toml]
    list [runs::corners $config] [runs::drawn $config]
} -result {{tt ss_cold ss_hot ff_hot} {input_pairs summing trim_dac}}

test drawn-analog {a kind-analog library with a layout counts its cells as drawn} -body {
    runs::drawn [runs::config $root signoff/summing.toml]
} -result summing

test corners-none {a configuration without corners fails} -body {
    runs::corners [dict create top {} tables {} arrays {}]
} -returnCodes error -match glob -result {*no corners*}

# pending list

set pending [runs::pending [makeFile "caeladr:spec:model_settling     no model yet\nsumming:spec:trans*   0.53 Mohm at ff_hot\n*:spec:startup   all start-up rows\nmodel_margin    own row\ncaeladr:faults   not yet\n" pending]]

test pending-read {keys and reasons are read} -body {
    lrange $pending 0 3
} -result {caeladr:spec:model_settling {no model yet} summing:spec:trans* {0.53 Mohm at ff_hot}}

test pending-reasons {rows match by configuration and name, with wildcards and own keys} -body {
    list [runs::pending_reason $pending caeladr model_settling] [runs::pending_reason $pending crossings model_settling] \
        [runs::pending_reason $pending summing transresistance] [runs::pending_reason $pending crossings startup] \
        [runs::pending_reason $pending caeladr model_margin] [runs::pending_reason $pending caeladr faults]
} -result {{no model yet} {} {0.53 Mohm at ff_hot} {all start-up rows} {own row} {}}

test pending-no-reason {a pending row without a reason fails} -body {
    runs::pending [makeFile "caeladr:spec:logic_bench\n" pending_bare]
} -returnCodes error -match glob -result {*without a reason*}

# statistics

test mean-sigma {mean and sample sigma of a known set} -body {
    set values {2 4 4 4 5 5 7 9}
    list [terms::mean $values] [near [terms::sigma $values] [expr {sqrt(32.0 / 7)}] 1e-12] \
        [near [terms::four_sigma $values] [expr {5 + 4 * sqrt(32.0 / 7)}] 1e-12]
} -result {5.0 1 1}

test sigma-sign {a negative set has the same sigma and its own mean} -body {
    list [terms::mean {-1 -3}] [near [terms::sigma {-1 -3}] [expr {sqrt(2.0)}] 1e-12]
} -result {-2.0 1}

test sigma-one {a single sample has no sigma} -body {
    terms::sigma {0.3}
} -returnCodes error -match glob -result {*two samples*}

test mean-garbled {a garbled sample fails} -body {
    terms::mean {0.1 0,2}
} -returnCodes error -match glob -result {*not a number*}

test summary-known {summary gives count, statistics and the worst sample with its place} -body {
    set summary [terms::summary {{tt sample 1} 0.5 {tt sample 2} 0.7 {tt sample 3} 0.6 {tt sample 4} 0.8}]
    list [dict get $summary count] [near [dict get $summary mean] 0.65 1e-12] \
        [near [dict get $summary four_sigma] [expr {0.65 + 4 * sqrt(0.05 / 3)}] 1e-12] \
        [dict get $summary worst] [dict get $summary where]
} -result {4 1 1 0.8 {tt sample 4}}

# worst picking

test largest-orders {the largest wins in either order} -body {
    list [terms::largest {tt 0.2 ff_hot 0.5}] [terms::largest {ff_hot 0.5 tt 0.2}] [terms::largest {a -3 b -1}]
} -result {{ff_hot 0.5} {ff_hot 0.5} {b -1.0}}

test smallest-orders {the smallest wins in either order} -body {
    list [terms::smallest {tt 61 ff_hot 55.5}] [terms::smallest {ff_hot 55.5 tt 61}]
} -result {{ff_hot 55.5} {ff_hot 55.5}}

test largest-odd {a list that is not pairs fails} -body {
    terms::largest {tt 0.2 ff_hot}
} -returnCodes error -match glob -result {*pairs*}

test largest-garbled {a garbled value fails} -body {
    terms::largest {tt 0.2 ff_hot abc}
} -returnCodes error -match glob -result {*not a number*}

# terms

test lsb-known {a 10-bit LSB at 1.8 V is 1.7578 mV} -body {
    list [near [terms::in_lsb 1.7578125] 1.0 1e-12] [near [terms::in_lsb 0.6] 0.34133 1e-5]
} -result {1 1}

test quantisation-orders {half the largest step, in either order} -body {
    list [terms::quantisation {tt 0.2024 ss_hot 0.2387}] [terms::quantisation {ss_hot 0.2387 tt 0.2024}]
} -result {{ss_hot 0.11935} {ss_hot 0.11935}}

test quantisation-bad-step {a step that is not positive fails} -body {
    terms::quantisation {tt -0.2 ss_hot -0.3}
} -returnCodes error -match glob -result {*not positive*}

test carry-known {gap and four sigma are scaled by the step, and the larger is kept} -body {
    list [terms::carry 0.3 0.05 0.2] [terms::carry 0.1 0.1 0.2]
} -result {{0.06 0.04000000000000001 0.06} {0.020000000000000004 0.08000000000000002 0.08000000000000002}}

test carry-negative {a negative gap fails} -body {
    terms::carry -0.3 0.05 0.2
} -returnCodes error -match glob -result {*must not be negative*}

test excess-known {the largest residual beyond half a step of its own corner} -body {
    set steps {tt 0.2 ss_hot 0.24}
    lassign [terms::excess {tt {tt sample 1} 0.13 ss_hot {ss_hot sample 1} 0.14} $steps] first_where first
    lassign [terms::excess {ss_hot {ss_hot sample 1} 0.14 tt {tt sample 1} 0.13} $steps] second_where second
    list $first_where [near $first 0.03 1e-12] $second_where [near $second 0.03 1e-12]
} -result {{tt sample 1} 1 {tt sample 1} 1}

test excess-within {residuals within half a step give zero} -body {
    terms::excess {tt tt 0.05 tt {tt sample 2} 0.09} {tt 0.2}
} -result {{tt sample 2} 0.0}

test excess-unknown-corner {a residual at a corner without a step fails} -body {
    terms::excess {sf_cold sf_cold 0.05} {tt 0.2}
} -returnCodes error -match glob -result {*no DAC step at corner sf_cold*}

test excess-signed {a signed residual fails, because magnitudes are expected} -body {
    terms::excess {tt tt -0.05} {tt 0.2}
} -returnCodes error -match glob -result {*negative*}

test gain-error-known {(vdd/2 - 0.15 V) / gain in mV} -body {
    list [near [terms::gain_error 1.8 20000] 0.0375 1e-12] [near [terms::gain_error 1.98 12000] 0.07 1e-12]
} -result {1 1}

test gain-error-bad {a gain of one or less fails} -body {
    terms::gain_error 1.8 0.5
} -returnCodes error -match glob -result {*not above 1*}

test budget-row {a budget row gives mV and LSB of its term} -body {
    terms::budget_row quantisation 0.1193 {caeladr, transfer bench} {extracted core}
} -result {quantisation 0.119 0.068 {caeladr, transfer bench} {extracted core}}

test budget-row-garbled {a garbled term fails} -body {
    terms::budget_row quantisation 0.11.93 run netlist
} -returnCodes error -match glob -result {*not a number*}

# the writer on a small set of runs

proc budget_run {out doc} {
    global root
    set here [pwd]
    cd $root
    set code [catch {exec [info nameofexecutable] tcl/budget.tcl $out $doc {test run} 2>@1} output]
    cd $here
    list $code $output
}

# the line of a table that begins with label, in the last table that has one
proc table_line {path label} {
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    lindex [lsearch -all -inline -glob $lines "| $label |*"] end
}

test budget-known {the writer gives each term of the case its known value} -body {
    set doc [file join [makeDirectory budget_known] budget.md]
    lassign [budget_run [file join $cases runs] $doc] code output
    list $code [table_line $doc "quantisation, half the largest DAC step"] [table_line $doc "DAC carry gap"] \
        [table_line $doc "decision dead band and mode change"] [lrange [split [table_line $doc "sum of the residual terms"] |] 1 3] \
        [lrange [split [table_line $doc "sum of the drive-mode terms"] |] 1 3] \
        [lrange [split [table_line $doc "drift at -20 C and 105 C after a trim at 27 C, four sigma"] |] 1 3] \
        [lrange [split [table_line $doc "offset shift across the input range, no mismatch"] |] 1 3] \
        [lrange [split [table_line $doc "offset at the range ends under mismatch, four sigma"] |] 1 3] \
        [lrange [split [table_line $doc "gain error at the range ends"] |] 1 4]
} -result [list 0 \
    {| quantisation, half the largest DAC step | 0.120 | 0.068 | caeladr, transfer bench, largest step at ss_hot of tt, ss_cold, ss_hot and ff_hot | extracted core |} \
    {| DAC carry gap | 0.068 | 0.039 | trim_dac, dac_carry bench, 3 samples at ss_cold | extracted block |} \
    {| decision dead band and mode change | 0.025 | 0.014 | caeladr, calibrate bench, 4 runs without mismatch and 16 samples, worst at ss_cold sample 2 | extracted core |} \
    {{ sum of the residual terms } { 0.213 } { 0.121 }} \
    {{ sum of the drive-mode terms } { 2.579 } { 1.467 }} \
    {{ drift at -20 C and 105 C after a trim at 27 C, four sigma } { 0.766 } { 0.436 }} \
    {{ offset shift across the input range, no mismatch } { 0.350 } { 0.199 }} \
    {{ offset at the range ends under mismatch, four sigma } { 1.166 } { 0.664 }} \
    {{ gain error at the range ends } { 0.083 } { 0.047 } { caeladr, model bench, worst at ss_hot of tt, ss_cold, ss_hot and ff_hot }}]

test budget-measured {the measured residual at each corner} -body {
    set doc [file join [makeDirectory budget_measured] budget.md]
    budget_run [file join $cases runs] $doc
    list [table_line $doc tt] [table_line $doc ss_hot]
} -result {{| tt | 0.050 | 4 | 0.110 | 0.065 | 0.039 | 0.220 | 0.125 |} {| ss_hot | 0.100 | 4 | 0.130 | 0.083 | 0.040 | 0.244 | 0.139 |}}

proc case_copy {name} {
    global cases
    set copy [file join [makeDirectory $name] runs]
    file copy [file join $cases runs] $copy
    return $copy
}

proc rewrite {path from to} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
}

test budget-missing-row {a term whose row is missing fails and writes nothing} -body {
    set out [case_copy runs_no_ends]
    rewrite [file join $out caeladr spec values.csv] offset_ends offset_other
    set doc [file join $out budget.md]
    lassign [budget_run $out $doc] code output
    list $code [string match "*row offset_ends has no figure*" $output] [file exists $doc]
} -result {1 1 0}

test budget-missing-folder {a missing model run fails} -body {
    set out [case_copy runs_no_model]
    file delete -force [file join $out caeladr spec model ss_cold]
    lassign [budget_run $out [file join $out budget.md]] code output
    list $code [string match "*no run folder*model*ss_cold*" $output]
} -result {1 1}

test budget-garbled {a garbled number in values.csv fails} -body {
    set out [case_copy runs_garbled]
    rewrite [file join $out trim_dac spec values.csv] 0.28,LSB 0.2.8,LSB
    lassign [budget_run $out [file join $out budget.md]] code output
    list $code [string match "*not a number*" $output]
} -result {1 1}

test budget-usage {the writer without arguments fails} -body {
    list [catch {exec [info nameofexecutable] [file join $root tcl budget.tcl] 2>@1} output] $output
} -match glob -result {1 *usage*}

cleanupTests
