#!/usr/bin/env tclsh
source [file join [file dirname [info script]] .. scripts schematic.tcl]

schematic::begin level_up -columns 6 -pitch {260 200}
schematic::port in left
schematic::port out right
schematic::port outb right
schematic::port vlogic left
schematic::port vdd left
schematic::port vss left
schematic::pmos MIP inb in vlogic vlogic 1 0.15 -model pfet_01v8 -note "core inverter on vlogic"
schematic::nmos MIN inb in vss vss 0.5 0.15 -model nfet_01v8 -note "1.8 V inverter on vlogic"
schematic::nmos MN1 setb in vss vss 4 0.5 -note "wins at 1.6 V against 3.6 V"
schematic::nmos MN2 set inb vss vss 4 0.5 -note "wins at 1.6 V against 3.6 V"
schematic::pmos MP1 setb set vdd vdd 0.42 1 -note "weak pull-up"
schematic::pmos MP2 set setb vdd vdd 0.42 1 -note "weak pull-up"
schematic::pmos MOP out setb vdd vdd 2 0.5 -note "output buffer into 20 fF"
schematic::nmos MON out setb vss vss 1 0.5 -note "output buffer into 20 fF"
schematic::pmos MBP outb set vdd vdd 2 0.5 -note "output buffer into 20 fF"
schematic::nmos MBN outb set vss vss 1 0.5 -note "output buffer into 20 fF"
schematic::load CWINB inb 1f -to vss
schematic::load CWSET set 1f -to vss
schematic::load CWSETB setb 1f -to vss
schematic::write [lindex $argv 0]
