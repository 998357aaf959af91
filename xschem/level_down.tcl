#!/usr/bin/env tclsh
source [file join [file dirname [info script]] .. scripts schematic.tcl]

schematic::begin level_down -columns 6 -pitch {260 200}
schematic::port in left
schematic::port out right
schematic::port vlogic left
schematic::port vss left
schematic::pmos MAP mid in vlogic vlogic 2 0.5 -note "thick oxide for a 3.6 V gate"
schematic::nmos MAN mid in vss vss 1 0.5 -note "thick oxide for a 3.6 V gate"
schematic::pmos MBP out mid vlogic vlogic 1 0.15 -model pfet_01v8 -note "second stage keeps cmp true"
schematic::nmos MBN out mid vss vss 0.5 0.15 -model nfet_01v8 -note "second stage keeps cmp true"
schematic::load CWMID mid 1f -to vss
schematic::write [lindex $argv 0]
