#!/usr/bin/env tclsh
# Recovery from an over-range input: the time from each step that leaves
# the highest input level until the output stays within an absolute band of
# its settled final value.
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] steps.tcl]
source [file join [file dirname [info script]] options.tcl]

set option [options::parse $argv {file overrange.txt time 0 input 1 output 2
    finals overrange_final.txt band 40e-9 hold 50e-9 gain 8.0 name settle_ns}]
if {[catch {
    set rows [measure::read_columns [options::path [dict get $option file]]]
    set finals [measure::read_columns [options::path [dict get $option finals]]]
    set result [steps::recovery [measure::column $rows [dict get $option time]] \
        [measure::column $rows [dict get $option input]] \
        [measure::column $rows [dict get $option output]] $finals \
        band [dict get $option band] hold [dict get $option hold] gain [dict get $option gain]]
} message]} {
    puts stderr "overrange: $message"
    exit 1
}
foreach step [dict get $result steps] {
    lassign $step edge input_step output_step duration
    puts [format "* step out of over-range at %.1f ns: input %+.3g A, output %+.3g A, within %.3g A in %.1f ns" \
        [expr {$edge * 1e9}] $input_step $output_step [dict get $option band] [expr {$duration * 1e9}]]
}
puts [format "%s = %.4g" [dict get $option name] [expr {[dict get $result worst] * 1e9}]]
