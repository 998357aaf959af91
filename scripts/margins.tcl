#!/usr/bin/env tclsh
# Saturation margin of every MOS of the amp, on the netlist that signoff simulates.
source [file join [file dirname [info script]] deck.tcl]

set root [pwd]
set folder $env(SIGNOFF_DIR)

if {[catch {
    set devices [deck::devices $env(SIGNOFF_NETLIST) amp]
    if {[llength [dict get $devices nfet]] == 0 || [llength [dict get $devices pfet]] == 0} {
        error "no amp MOS found in $env(SIGNOFF_NETLIST)"
    }
    deck::init $folder
    cd $folder
    set control [list "set nmos_devices = ( [dict get $devices nfet] )" \
        "set pmos_devices = ( [dict get $devices pfet] )"]
    set output [deck::run [deck::write $root margins $folder $control]]
} message]} {
    puts stderr "margins: $message"
    exit 1
}
puts "* [llength [dict get $devices nfet]] nmos and [llength [dict get $devices pfet]] pmos in the amp"
foreach line [split $output \n] {
    if {[regexp {^\s*[A-Za-z_][A-Za-z0-9_]*\s*=\s*\S+\s*$} $line] || [string match "worst *" $line]} {
        puts $line
    }
}
