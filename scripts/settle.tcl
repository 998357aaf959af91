#!/usr/bin/env tclsh
# Worst settling time after the input steps of an ngspice wrdata file.
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] options.tcl]

set option [options::parse $argv {file settle.txt time 0 input 1 output 3 name time_ns
    band 1e-3 gain 8.0 hold 50e-9 from {} finals {} track 0 lookback {} residual residual_band}]
if {[catch {
    set rows [measure::read_columns [options::path [dict get $option file]]]
    set finals {}
    if {[dict get $option finals] ne ""} {
        foreach row [measure::read_columns [options::path [dict get $option finals]]] {
            if {[llength $row] != 2} {
                error "final values need two columns, input level and output, not [llength $row]"
            }
            lappend finals $row
        }
    }
    set result [measure::settle [measure::column $rows [dict get $option time]] \
        [measure::column $rows [dict get $option input]] \
        [measure::column $rows [dict get $option output]] \
        band [dict get $option band] gain [dict get $option gain] hold [dict get $option hold] \
        from [dict get $option from] finals $finals track [dict get $option track] \
        lookback [dict get $option lookback]]
    if {([llength $finals] > 0 || [dict get $option lookback] ne "") && [dict get $result residual] eq ""} {
        error "no residual was found"
    }
} message]} {
    puts stderr "settle: $message"
    exit 1
}
foreach step [dict get $result steps] {
    lassign $step edge duration input_step output_step residual
    set line [format "* step at %.1f ns: input %+.3g A, output %+.3g A, settled in %.1f ns" \
        [expr {$edge * 1e9}] $input_step $output_step [expr {$duration * 1e9}]]
    if {$residual ne ""} {
        append line [format ", residual %.3g of the band" $residual]
    }
    puts $line
}
puts [format "%s = %.4g" [dict get $option name] [expr {[dict get $result worst] * 1e9}]]
if {[dict get $result residual] ne ""} {
    puts [format "%s = %.4g" [dict get $option residual] [dict get $result residual]]
}
