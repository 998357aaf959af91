#!/usr/bin/env tclsh
# Calibrated code of the channel against the code at which out crosses vmid in a static sweep.
source [file join [file dirname [info script]] measure.tcl]

set root [pwd]
set folder $env(SIGNOFF_DIR)

# DECKS
# The benches are run as they stand, with the corner's header and the cells
# in front, in the run folder. Includes under $ROOT are typed in, so that
# every $ROOT path in them is the project's.
proc expand {path} {
    global root
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set result {}
    foreach line $lines {
        if {[regexp {^\.include\s+\$ROOT/(\S+)\s*$} $line -> name]} {
            lappend result {*}[expand [file join $root $name]]
        } else {
            lappend result [string map [list {$ROOT} $root] $line]
        }
    }
    return $result
}

proc run_bench {bench names} {
    global root folder env
    set lines [expand [file join $root benches $bench.sp]]
    set deck [file join $folder $bench.sp]
    set channel [open $deck w]
    puts $channel [lindex $lines 0]
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel [join [lrange $lines 1 end] \n]
    close $channel
    set log [file join $folder $bench.log]
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "$bench: ngspice failed: $message"
    }
    set channel [open $log]
    set output [read $channel]
    close $channel
    # a co-simulation that did not load leaves only warnings
    if {[regexp -line {^(Error|error)\M.*$|Unable to open.*$|mismatched XSPICE.*$} $output line]} {
        error "$bench: $line (see $log)"
    }
    return [measure::figures $output $names]
}

set init [open [file join $folder .spiceinit] w]
puts $init "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
close $init

if {[catch {
    cd $folder
    set sweep [run_bench codesweep zero_code]
    set calibration [run_bench cal code_final]
} message]} {
    puts stderr "trim_check: $message"
    exit 1
}
set sweep_code [expr {round([dict get $sweep zero_code])}]
set cal_code [expr {round([dict get $calibration code_final])}]
puts "sweep_code = $sweep_code"
puts "cal_code = $cal_code"
puts "code_error = [expr {abs($cal_code - $sweep_code)}]"
