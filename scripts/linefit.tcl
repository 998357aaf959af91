#!/usr/bin/env tclsh
# Gain and linearity of a dc transfer from an ngspice wrdata file.
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] options.tcl]

# Files given with -also (comma-separated) are fitted too. Their figures are
# printed under the same names, and again tagged with the end of the file's
# name, so dc_code24.txt beside dc.txt adds gain_code24.
set option [options::parse $argv {file dc.txt also {} x 0 y 1 full_scale 40e-6 slope gain deviation linearity_pct}]
set main [file rootname [file tail [dict get $option file]]]
set files [list [dict get $option file] {}]
foreach name [split [dict get $option also] ,] {
    if {$name eq ""} continue
    set root [file rootname [file tail $name]]
    if {[string first ${main}_ $root] != 0} {
        puts stderr "linefit: $name does not begin with ${main}_"
        exit 2
    }
    lappend files $name [string range $root [string length $main] end]
}

set lines {}
if {[catch {
    foreach {name tag} $files {
        set rows [measure::read_columns [options::path $name]]
        set fit [measure::linefit [measure::column $rows [dict get $option x]] \
            [measure::column $rows [dict get $option y]] [dict get $option full_scale]]
        set names [list [dict get $option slope] [dict get $option deviation]]
        if {$tag ne ""} {
            lappend names [dict get $option slope]$tag [dict get $option deviation]$tag
        }
        foreach {slope deviation} $names {
            lappend lines [format "%s = %.6g" $slope [dict get $fit slope]]
            lappend lines [format "%s = %.6g" $deviation [dict get $fit deviation_pct]]
        }
    }
} message]} {
    puts stderr "linefit: $message"
    exit 1
}
puts [join $lines \n]
