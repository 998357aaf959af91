#!/usr/bin/env tclsh
# Calibrated code of the channel against the code at which out crosses vmid in a static sweep.
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] deck.tcl]

set root [pwd]
set folder $env(SIGNOFF_DIR)

# The benches are run as they stand, with the corner's header and the cells
# in front, in the run folder.
proc run_bench {bench names} {
    global root folder
    return [measure::figures [deck::run [deck::write $root $bench $folder]] $names]
}

if {[catch {
    deck::init $folder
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
