#!/usr/bin/env tclsh
# Gain and linearity of a dc transfer from an ngspice wrdata file.
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] options.tcl]

set option [options::parse $argv {file dc.txt x 0 y 1 full_scale 40e-6 slope gain deviation linearity_pct}]
if {[catch {
    set rows [measure::read_columns [options::path [dict get $option file]]]
    set fit [measure::linefit [measure::column $rows [dict get $option x]] \
        [measure::column $rows [dict get $option y]] [dict get $option full_scale]]
} message]} {
    puts stderr "linefit: $message"
    exit 1
}
puts [format "%s = %.6g" [dict get $option slope] [dict get $fit slope]]
puts [format "%s = %.6g" [dict get $option deviation] [dict get $fit deviation_pct]]
