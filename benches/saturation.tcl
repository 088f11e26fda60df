source [file join [file dirname [info script]] dc_search.tcl]
source [file join [file dirname [info script]] .. tcl saturation.tcl]

# devices judged: every MOSFET of each block less these schematic names (glob
# patterns) and less the diode-connected ones, whose vds is their vgs
set rule {
    bias    {xs*}       "the start-up group sits in triode or off by design"
    summing {xabp xabn} "the class-AB control pair leaves saturation by design when the output drives the load"
}

set levels [list 0.15 0.9 [expr {$vdd - 0.15}]]
set level_names [list "0.15 V" "0.9 V" [format "%.2f V (VDD-0.15)" [expr {$vdd - 0.15}]]]
# an output this far from the input is not the operating point that the row
# is about
set follow_limit 10e-3
set table_rows 6

set root [file normalize [file join [file dirname [info script]] ..]]
set simulated_text [saturation::read_text $env(SIGNOFF_NETLIST) "simulated netlist"]
set top_text [saturation::read_text $top_level "top level"]

# devices of each block
set judged {}
set fets [dict create]
foreach {block patterns reason} $rule {
    set instances [saturation::instances $top_text caeladr $block]
    if {[llength $instances] != 1} {
        error "saturation: caeladr has [llength $instances] instances of $block, not one"
    }
    set path "xdut.[lindex $instances 0]"
    set schematic [saturation::fets [saturation::read_text [file join $root ip $block.spice] "schematic of $block"] $block]
    set simulated [saturation::fets $simulated_text $block]
    set map [saturation::map $simulated $schematic $patterns $block 0]
    foreach pair [dict get $map judged] {
        lassign $pair instance device
        lappend judged [list $block $path $instance $device]
        dict set fets $path.$instance [dict get $map fets $instance]
    }
    set devices [lsort -unique [lmap pair [dict get $map judged] {lindex $pair 1}]]
    puts [format "%s: %d devices in the rule from %d simulated instances; left out %s (%s) and the diodes: %d instances; dummies skipped: %d" \
        $block [llength $devices] [llength [dict get $map judged]] [join $patterns " "] $reason \
        [llength [dict get $map left_out]] [llength [dict get $map dummies]]]
}

# one op for each level. Device quantities are read from the circuit after
# each op, so only the input and output are saved.
set control [list "save v(in) v(out)"]
set names {}
foreach level $levels k {0 1 2} {
    lappend control "alter vin dc = $level" op \
        "echo \"sat_${k}_in = \$&v(in)\"" "echo \"sat_${k}_out = \$&v(out)\""
    lappend names sat_${k}_in sat_${k}_out
    set j 0
    foreach item $judged {
        lassign $item block path instance device
        foreach quantity {vds vdsat id} {
            lappend control "echo \"sat_${k}_${j}_$quantity = \$&[saturation::probe $path [dict get $fets $path.$instance] $quantity]\""
            lappend names sat_${k}_${j}_$quantity
        }
        incr j
    }
}
set deck [circuit "caeladr saturation margins at code 64" 0 64 $control]
set values [spice::run $env(SIGNOFF_DIR) saturation $deck $names]
set log [saturation::read_text [file join $env(SIGNOFF_DIR) saturation.log] "ngspice log"]
set fallback [saturation::op_fallback $log]
if {$fallback ne ""} {
    error "saturation: an operating point fell back to a transient: $fallback"
}

# margins
set records {}
foreach level $levels k {0 1 2} name $level_names {
    set in [dict get $values sat_${k}_in]
    set out [dict get $values sat_${k}_out]
    if {abs($in - $level) > 1e-3 || abs($out - $in) > $follow_limit} {
        error [format "saturation: at input %s the follower sits at in %.4f V, out %.4f V" $name $in $out]
    }
    puts [format "input %s: out - in %.3f mV" $name [expr {($out - $in) * 1e3}]]
    set j 0
    foreach item $judged {
        lassign $item block path instance device
        set vds [dict get $values sat_${k}_${j}_vds]
        set vdsat [dict get $values sat_${k}_${j}_vdsat]
        lappend records [dict create device $block.$device block $block name $device instance $instance \
            level $level level_name $name margin [saturation::margin $vds $vdsat] \
            vds [expr {abs($vds)}] vdsat [expr {abs($vdsat)}] id [expr {abs([dict get $values sat_${k}_${j}_id])}]]
        incr j
    }
}

# every device at every level
set ranked [saturation::by_device $records]
set handle [open [file join $env(SIGNOFF_DIR) saturation.csv] w]
puts $handle "block,device,[join [lmap name $level_names {format "margin_mv at %s" $name}] ,],worst_instance,vds_mv,vdsat_mv,id_ua"
foreach record $ranked {
    set row [list [dict get $record block] [dict get $record name]]
    foreach level $levels {
        lappend row [format %.1f [expr {[dict get [saturation::at_level $records [dict get $record device] $level] margin] * 1e3}]]
    }
    lappend row [dict get $record instance] [format %.1f [expr {[dict get $record vds] * 1e3}]] \
        [format %.1f [expr {[dict get $record vdsat] * 1e3}]] [format %.3f [expr {[dict get $record id] * 1e6}]]
    puts $handle [join $row ,]
}
close $handle

set worst [saturation::worst $records]
puts [format "worst: %s of %s at input %s, margin %.1f mV (instance %s, vds %.1f mV, vdsat %.1f mV, id %.2f uA)" \
    [dict get $worst name] [dict get $worst block] [dict get $worst level_name] [expr {[dict get $worst margin] * 1e3}] \
    [dict get $worst instance] [expr {[dict get $worst vds] * 1e3}] [expr {[dict get $worst vdsat] * 1e3}] \
    [expr {[dict get $worst id] * 1e6}]]
puts "worst devices: margin in mV at each input (worst instance there), then the instance, vds, vdsat and id where the device is worst"
puts [format "  %-8s %-16s %8s %8s %8s  %-6s %7s %8s %7s" block device {*}[lmap level $levels {format "%.2f V" $level}] inst "vds mV" "vdsat mV" "id uA"]
foreach record [lrange $ranked 0 [expr {$table_rows - 1}]] {
    set cells {}
    foreach level $levels {
        lappend cells [format %.1f [expr {[dict get [saturation::at_level $records [dict get $record device] $level] margin] * 1e3}]]
    }
    puts [format "  %-8s %-16s %8s %8s %8s  %-6s %7.1f %8.1f %7.2f" [dict get $record block] [dict get $record name] {*}$cells \
        [dict get $record instance] [expr {[dict get $record vds] * 1e3}] [expr {[dict get $record vdsat] * 1e3}] \
        [expr {[dict get $record id] * 1e6}]]
}
puts [format "margin_mv = %.2f" [expr {[dict get $worst margin] * 1e3}]]
