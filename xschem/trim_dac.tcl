#!/usr/bin/env tclsh
source [file join [file dirname [info script]] .. scripts schematic.tcl]

# SIZES
set unit_w 2;          set unit_l 12
set cascode_w 2;       set cascode_l 1
set switch_l 0.5
set switch_w {1 1 1 1 2 4}
set dump_w 1
set sink_w 4;          set sink_l 8
set sink_cascode_w 16; set sink_cascode_l 2
set bias_w 0.35;       set pbias_l 180;   set nbias_l 170

schematic::begin trim_dac -columns 16

# PORTS
schematic::port out right
foreach port {d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0 iref} {
    schematic::port $port left
}
schematic::port vdd top
schematic::port vss bottom

# REFERENCE BRANCH
for {set i 0} {$i < 8} {incr i} {
    schematic::pmos MPREF$i pref vbp vdd vdd $unit_w $unit_l -note [expr {$i == 0 ? "reference 1 uA, 8 units" : ""}]
}
schematic::row
schematic::pmos MPREFC vbp iref pref vdd [expr {8 * $cascode_w}] $cascode_l -note "cascode near weak inversion for headroom"
schematic::res RPBIAS vbp iref vss $bias_w $pbias_l -note "sets source VSD near 0.25 V"
schematic::row

# NMOS SINK FEED
for {set i 0} {$i < 8} {incr i} {
    schematic::pmos MPFEED$i pfeed vbp vdd vdd $unit_w $unit_l -note [expr {$i == 0 ? "1 uA feed for the sink reference" : ""}]
}
schematic::row
schematic::pmos MPFEEDC vcn iref pfeed vdd [expr {8 * $cascode_w}] $cascode_l -note "same cascode as the reference"
schematic::res RNBIAS vcn vbn vss $bias_w $nbias_l -note "sets sink VDS near 0.25 V"
schematic::nmos MNREFC vbn vcn nref vss $sink_cascode_w $sink_cascode_l -note "wide and L = 2 for rout at 0.5 V"
schematic::nmos MNREF nref vbn vss vss $sink_w $sink_l -note "moderate inversion at 1 uA, L = 8 for rds"
schematic::row

# SINK
for {set i 0} {$i < 4} {incr i} {
    schematic::nmos MNSINKC$i out vcn nsink vss $sink_cascode_w $sink_cascode_l -note [expr {$i == 0 ? "4 copies of the reference give 4.0 uA" : ""}]
    schematic::nmos MNSINK$i nsink vbn vss vss $sink_w $sink_l -note [expr {$i == 0 ? "same as the reference" : ""}]
}
schematic::row

# BINARY SOURCES AND SWITCHES
for {set bit 0} {$bit < 6} {incr bit} {
    set units [expr {1 << $bit}]
    for {set i 0} {$i < $units} {incr i} {
        set note [expr {$bit == 0 ? "unit 125 nA, L = 12 for matching" : ""}]
        schematic::pmos MPU${bit}_$i source$bit vbp vdd vdd $unit_w $unit_l -note $note
    }
    schematic::row
    set note [expr {$bit == 0 ? "cascode W scales with the bit" : ""}]
    schematic::pmos MPC$bit cascode$bit iref source$bit vdd [expr {$units * $cascode_w}] $cascode_l -note $note
    set note [expr {$bit == 0 ? "triode switches, small drain area on out" : ""}]
    schematic::pmos MPSW$bit out db$bit cascode$bit vdd [lindex $switch_w $bit] $switch_l -note $note
    schematic::pmos MPDUMP$bit vss d$bit cascode$bit vdd $dump_w $switch_l -note [expr {$bit == 0 ? "dump switch, one size for every bit" : ""}]
    schematic::row
}

# WIRE LOAD
foreach {net value} {
    vbp 20f pref 2f pfeed 2f vcn 3f vbn 4f nref 1f nsink 3f
    source0 1f source1 1f source2 2f source3 3f source4 6f source5 10f
    cascode0 1f cascode1 1f cascode2 1f cascode3 2f cascode4 2f cascode5 3f
} {
    schematic::load CW_$net $net $value
}

schematic::write [lindex $argv 0]
