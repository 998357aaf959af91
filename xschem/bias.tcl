#!/usr/bin/env tclsh
source [file join [file dirname [info script]] .. scripts schematic.tcl]

# SIZES
set p_reference {17 20}
set p_half {8.5 20}
set p_reference_cascode {10 2}

schematic::begin bias

# PORTS
schematic::port iref left
schematic::port vbp right
schematic::port vbpc right
schematic::port irep right
schematic::port isink right
schematic::port repm right
schematic::port vcp right
schematic::port vcn right
schematic::port idac right
schematic::port icmp right
schematic::port vdd top
schematic::port vss bottom

# REFERENCE AND CASCODE GATE
schematic::pmos MPREF xr vbp vdd vdd {*}$p_reference -note "strong inversion, matches the dark source"
schematic::pmos MPREFC iref vbpc xr vdd {*}$p_reference_cascode -note "cascode as in the dark source"
schematic::res RF iref vbp vss 1 300 -note "filters reference noise off the gate line"
schematic::pmos MPBC vbpc vbpc vdd vdd 1.5 9 -note "long for a low cascode gate"
schematic::nmos MNBC vbpc vbn vss vss 5 4 -note "copy of the sink reference, 2.5 uA"
schematic::row

# SINK REFERENCE AND AMPLIFIER CASCODE GATES
schematic::pmos MPBN vbn vbp vdd vdd {*}$p_half -note "half current"
schematic::nmos MNBN vbn vbn vss vss 5 4 -note "sink reference, 2.5 uA"
schematic::pmos MPCN vcn vbp vdd vdd {*}$p_half -note "half current"
schematic::nmos MNCN vcn vcn vss vss 1 6 -note "VGS of the cascode plus unit margin"
schematic::pmos MPCP vcp vcp vdd vdd 2 5.5 -note "VSG of the cascode plus unit margin"
schematic::nmos MNCP vcp vbn vss vss 5 4 -note "copy of the sink reference, 2.5 uA"
schematic::row

# BRANCH CURRENTS
schematic::pmos MPREP irep vbp vdd vdd {*}$p_reference -note "replica current"
schematic::nmos MNDAC idac vbn vss vss 2.1 4 -note "1 uA"
schematic::nmos MNCMP icmp vbn vss vss 4 4 -note "2 uA"
schematic::nmos MNSINK isink vbn vss vss 10 4 -note "replica current out of vgp"
schematic::row

# COLUMN WINDOW
schematic::pmos MPDW xw vtop vdd vdd 11 2.4 -note "P mirror diode replica"
schematic::pmos MPCW vtop vcp xw vdd 13 1 -note "with its cascode"
schematic::res RWP vtop vmw vss 1 225 -note "midpoint of the window"
schematic::res RWN vmw vbot vss 1 225 -note "equal to RWP"
schematic::nmos MNCW vbot vcn xwn vss 6 1 -note "N mirror diode replica with its cascode"
schematic::nmos MNDW xwn vbot vss vss 4.8 2.5 -note "N mirror diode replica"
schematic::row

# WINDOW FOLLOWER
schematic::nmos MOT otail vbn vss vss 5 4 -note "2.5 uA tail"
schematic::nmos MOA oa vmw otail vss 10 2 -note "window midpoint in"
schematic::nmos MOB repm repm otail vss 10 2 -note "replica common node fed back"
schematic::pmos MOLA oa oa vdd vdd 4 4 -note "mirror load"
schematic::pmos MOLB repm oa vdd vdd 4 4 -note "mirror load"
schematic::row

# WIRE LOAD
foreach {net value} {iref 10f vbp 30f vbpc 20f xr 2f vbn 10f vcn 20f vcp 20f irep 10f idac 10f icmp 10f isink 5f repm 10f vtop 5f vmw 5f vbot 5f otail 2f oa 2f} {
    schematic::load CW$net $net $value
}

schematic::write [lindex $argv 0]
