#!/usr/bin/env tclsh
source [file join [file dirname [info script]] .. scripts schematic.tcl]

schematic::begin rload -columns 6 -pitch {260 200}
schematic::port out left
schematic::port vmid right
schematic::port vss left
schematic::res R1 out vmid vss 3 183.6 -note "20.0 kOhm at tt, 0.09% sigma"
schematic::write [lindex $argv 0]
