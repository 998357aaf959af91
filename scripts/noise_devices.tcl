#!/usr/bin/env tclsh
# Input-referred noise of each device and each cell from an ngspice noise2 print.
source [file join [file dirname [info script]] options.tcl]

set option [options::parse $argv {file noise_devices.txt top 15}]

proc add_square {name key square} {
    upvar 1 $name sums
    if {[dict exists $sums $key]} {
        set square [expr {[dict get $sums $key] + $square}]
    }
    dict set sums $key $square
}

# A device's total is a vector without a source suffix: the MOS noise
# sources (.id, .1overf, ...) and the resistors' _thermal and _1overf parts
# are left out, so that each device counts once.
proc read_totals {path} {
    if {![file readable $path]} {
        error "no readable noise file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set total {}
    set devices {}
    set negative {}
    foreach line $lines {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "$path: not understood: $line"
        }
        if {$name eq "inoise_total"} {
            set total $value
            continue
        }
        if {![regexp {^inoise_total[._](.+)$} $name -> element]} continue
        if {[regexp {_(thermal|1overf)$} $element]} continue
        if {[regexp {^m\.(.+)\.msky130[^.]*$} $element -> device]} {
        } elseif {[regexp {^m\.} $element]} {
            continue
        } elseif {[regexp {^r\.(.+)\.[^.]+$} $element -> device]} {
        } else {
            set device $element
        }
        # the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, which
        # integrates to nan; such devices are listed apart
        if {[string match -nocase *nan* $value]} {
            lappend negative $device
            continue
        }
        add_square devices $device [expr {$value * $value}]
    }
    if {$total eq ""} {
        error "$path: no inoise_total"
    }
    return [list $total $devices $negative]
}

if {[catch {
    lassign [read_totals [options::path [dict get $option file]]] total devices negative
    set cells {}
    set covered 0.0
    dict for {device square} $devices {
        set parts [split $device .]
        set cell [expr {[lindex $parts 0] eq "xdut" && [llength $parts] > 2 ? [string range [lindex $parts 1] 1 end] : "bench"}]
        add_square cells $cell $square
        set covered [expr {$covered + $square}]
    }
    set coverage [expr {100.0 * $covered / ($total * $total)}]
    # negative contributions can only leave the listed devices above the total
    if {$coverage < 99.0 || ([llength $negative] == 0 && $coverage > 101.0)} {
        error [format "the devices add up to %.2f %% of the total noise power" $coverage]
    }
} message]} {
    puts stderr "noise_devices: $message"
    exit 1
}

puts [format "in_rms_na = %.4g" [expr {$total * 1e9}]]
puts [format "noise_covered_pct = %.4g" $coverage]
foreach cell [lsort [dict keys $cells]] {
    puts [format "noise_%s_na = %.4g" $cell [expr {sqrt([dict get $cells $cell]) * 1e9}]]
}
foreach device $negative {
    puts "* $device has negative noise, left out"
}
set ranked [lsort -real -decreasing -stride 2 -index 1 $devices]
foreach {device square} [lrange $ranked 0 [expr {2 * [dict get $option top] - 1}]] {
    puts [format "* %-28s %.3f nA" $device [expr {sqrt($square) * 1e9}]]
}
