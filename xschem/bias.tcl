#!/usr/bin/env tclsh
source [file join [file dirname [info script]] .. scripts schematic.tcl]
source [file join [file dirname [info script]] sizes amp.tcl]

# SIZES
set p_reference {17 20}
set p_half {4.25 20}
set p_reference_cascode {10 2}
set p_cascode_diode {1.6 2.7}
set n_cascode_diode {0.79 2.8}

schematic::begin bias

# PORTS
schematic::port iref left
schematic::port vbp right
schematic::port vbpc right
schematic::port irep right
schematic::port isink right
schematic::port repm right
schematic::port repm_sense right
schematic::port vcp right
schematic::port vcn right
schematic::port vcpi right
schematic::port vcni right
schematic::port idac right
schematic::port icmp right
schematic::port vdd top
schematic::port vss bottom

# REFERENCE AND CASCODE GATE
schematic::pmos MPREF1 xs vbp vdd vdd {*}$p_reference -note "stack of two, 17/40 and 680 um2, matches the dark source"
schematic::pmos MPREF2 xr vbp xs vdd {*}$p_reference -note ""
schematic::pmos MPREFC iref vbpc xr vdd {*}$p_reference_cascode -note "cascode as in the dark source"
schematic::res RF iref vbp vss 1 300 -note "filters reference noise off the gate line"
schematic::pmos MPBC vbpc vbpc vdd vdd 1 14 -note "long for a low cascode gate, the stacks need 0.6 V"
schematic::nmos MNBC vbpc vbn vss vss 5 4 -note "copy of the sink reference, 2.5 uA"
schematic::row

# SINK REFERENCE AND AMPLIFIER CASCODE GATES
schematic::pmos MPBN vbn vbp vdd vdd {*}$p_half -note "half current"
schematic::nmos MNBN vbn vbn vss vss 5 4 -note "sink reference, 2.5 uA"
schematic::pmos MPCN vcn vbp vdd vdd 34 20 -note "about 20 uA, a low impedance for the kicked array line"
foreach {k note} {1 "unit at 4x density, VGS of the cascode plus unit margin" 2 "eight copies of MNCNI, since a narrow device shifts VT"
                3 "" 4 "" 5 "" 6 "" 7 "" 8 ""} {
    schematic::nmos MNCN$k vcn vcn vss vss {*}$n_cascode_diode -note $note
}
schematic::nmos MKCN vss vcn vss vss 20 20 -note "bypass, about 1 pF against the array kick"
schematic::nmos MNCP vcp vbn vss vss 40 4 -note "20 uA, a low impedance for the kicked array line"
foreach {k note} {1 "unit at 4x density, VSG of the cascode plus unit margin" 2 "eight copies of MPCPI"
                3 "" 4 "" 5 "" 6 "" 7 "" 8 ""} {
    schematic::pmos MPCP$k vcp vcp vdd vdd {*}$p_cascode_diode -note $note
}
schematic::pmos MKCP vdd vcp vdd vdd 20 20 -note "bypass, about 1 pF against the array kick"
schematic::pmos MPCNI vcni vbp vdd vdd {*}$p_half -note "half current"
schematic::nmos MNCNI vcni vcni vss vss {*}$n_cascode_diode -note "copy of MNCN at its density, for the input-side cascode"
schematic::pmos MPCPI vcpi vcpi vdd vdd {*}$p_cascode_diode -note "copy of MPCP at its density, for the input-side cascode"
schematic::nmos MNCPI vcpi vbn vss vss 5 4 -note "copy of the sink reference, 2.5 uA"
schematic::row

# BRANCH CURRENTS
schematic::pmos MPREP irep vbp vdd vdd 8.5 20 -note "replica current, half the stack width"
schematic::nmos MNDAC idac vbn vss vss 2.1 4 -note "1 uA"
schematic::nmos MNCMP icmp vbn vss vss 4 4 -note "2 uA"
schematic::pmos MPSR vbs vbp vdd vdd {*}$p_half -note "2.5 uA for the vgp sink reference"
schematic::nmos MNSR vbs vbs vss vss 20 4 -note "weak inversion, so vgp may sit near 0.1 V"
schematic::nmos MNSINK isink vbs vss vss 40 4 -note "5 uA out of vgp at the density of MNSR"
schematic::row

# COLUMN WINDOW
schematic::pmos MPDW xw vtop vdd vdd {*}$p_unit -note "P mirror diode replica"
schematic::pmos MPCW vtop vcpi xw vdd {*}$p_cascode -note "with its cascode"
schematic::res RWP vtop vmw vss 1 200 -note "window point a little above the middle, for vgp"
schematic::res RWN vmw vbot vss 1 250 -note "with RWP about 5 uA at 3.0 V"
schematic::nmos MNCW vbot vcni xwn vss {*}$n_cascode -note "N mirror diode replica with its cascode"
schematic::nmos MNDW xwn vbot vss vss {*}$n_unit -note "N mirror diode replica"
schematic::row

# WINDOW FOLLOWER
schematic::nmos MOT otail vbn vss vss 40 4 -note "20 uA tail, fast against the gate-line capacitors"
schematic::nmos MOA oa vmw otail vss 40 2 -note "window point in"
schematic::nmos MOB repm repm_sense otail vss 40 2 -note "replica common node, sensed at the amplifier"
schematic::pmos MOLA oa oa vdd vdd 16 4 -note "mirror load"
schematic::pmos MOLB repm oa vdd vdd 16 4 -note "mirror load"
schematic::mim CGN irep vss 32 32 -note "2 pF, keeps replica and sink noise off the input gates"
schematic::mim CGP isink vss 32 32 -note "2 pF, as CGN"
schematic::row

# WIRE LOAD
foreach {net value} {iref 10f vbp 30f vbpc 20f xr 2f xs 2f vbn 10f vcn 20f vcp 20f vcpi 10f vcni 10f irep 10f idac 10f icmp 10f isink 5f vbs 3f repm 10f vtop 5f vmw 5f vbot 5f otail 2f oa 2f} {
    schematic::load CW$net $net $value
}

schematic::write [lindex $argv 0]
