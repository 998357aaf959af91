#!/usr/bin/env tclsh
# Largest overshoot of the full-scale steps of an ngspice wrdata file, as a
# percentage of each output step, against settled final values.
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] steps.tcl]
source [file join [file dirname [info script]] options.tcl]

set option [options::parse $argv {file settle.txt time 0 input 1 output 2 finals settle_final.txt
    gain 8.0 name overshoot_pct}]
if {[catch {
    set rows [measure::read_columns [options::path [dict get $option file]]]
    set finals [measure::read_columns [options::path [dict get $option finals]]]
    set result [steps::overshoot [measure::column $rows [dict get $option time]] \
        [measure::column $rows [dict get $option input]] \
        [measure::column $rows [dict get $option output]] $finals gain [dict get $option gain]]
} message]} {
    puts stderr "overshoot: $message"
    exit 1
}
foreach step [dict get $result steps] {
    lassign $step edge input_step output_step percent
    puts [format "* full-scale step at %.1f ns: input %+.3g A, output %+.3g A, overshoot %.2f %%" \
        [expr {$edge * 1e9}] $input_step $output_step $percent]
}
puts [format "%s = %.4g" [dict get $option name] [dict get $result worst]]
