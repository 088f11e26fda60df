set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl logic.tcl]

proc stop {message} {
    puts stderr "logic: $message"
    exit 1
}

# work folder
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder [file normalize $env(SIGNOFF_DIR)]
} else {
    set folder [file join $root build logic]
}
if {[catch {file mkdir $folder}] || ![file isdirectory $folder] || ![file writable $folder]} {
    stop "cannot write to $folder"
}
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        stop "$tool is not on PATH"
    }
}
set program [file join $folder cal_search_tb.vvp]
set log [file join $folder cal_search_tb.log]
file delete $program $log

# compile and run
# The file list names its sources from the project's root.
cd $root
if {[catch {exec iverilog -g2012 -Wall -c tests/logic/cal_search_tb.f -o $program 2>@1} output]} {
    stop "iverilog failed:\n$output"
}
if {$output ne ""} {
    puts $output
}
if {[catch {exec vvp -n $program >$log 2>@1}]} {
    stop "vvp failed, see $log"
}

# count
if {[catch {logic::failures $log} count]} {
    puts stderr $count
    exit 1
}

# first messages of the testbench, for the log of the run
set handle [open $log r]
set messages [lsearch -all -inline -not -regexp [split [read $handle] \n] {^$|^failures|\$finish called}]
close $handle
foreach line [lrange $messages 0 9] {
    puts $line
}
puts "log: $log"
puts "failures = $count"
