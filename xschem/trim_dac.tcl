#!/usr/bin/env tclsh
source [file join [file dirname [info script]] .. scripts schematic.tcl]

# SIZES
set p_unit {2 12};        set n_unit {2 12}
set p_cascode_w 2;        set n_cascode_w 1;     set cascode_l 1
set switch_l 0.5
set switch_w {1 1 1 1 2}
set bus_w 4
set dump_w 1
set bias_w 0.35;         set p_bias_l 180;      set n_bias_l 170
set line_sink {10.7 4};   set line_feed {10.7 4}
set p_line_stack 8;      set n_line_stack 3

schematic::begin trim_dac -columns 16

# PORTS
schematic::port out right
foreach port {d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0 iref} {
    schematic::port $port left
}
schematic::port vdd top
schematic::port vss bottom

proc pmos_units {prefix count drain gate {note ""}} {
    for {set i 0} {$i < $count} {incr i} {
        schematic::pmos $prefix$i $drain $gate vdd vdd {*}$::p_unit -note [expr {$i == 0 ? $note : ""}]
    }
}

proc nmos_units {prefix count drain gate {note ""}} {
    for {set i 0} {$i < $count} {incr i} {
        schematic::nmos $prefix$i $drain $gate vss vss {*}$::n_unit -note [expr {$i == 0 ? $note : ""}]
    }
}

# P REFERENCE
pmos_units MPREF 8 pref vbp "8 units for 1 uA"
schematic::row
schematic::pmos MPREFC vbp iref pref vdd [expr {8 * $p_cascode_w}] $cascode_l -note "same density as the unit cascodes"
schematic::res RPBIAS vbp iref vss $bias_w $p_bias_l -note "sets the reference VSD near 0.3 V"
schematic::row

# N REFERENCE
pmos_units MPFEED 8 pfeed vbp "8 units for 1 uA"
schematic::row
schematic::pmos MPFEEDC ncref iref pfeed vdd [expr {8 * $p_cascode_w}] $cascode_l -note "same density as MPREFC"
schematic::res RNBIAS ncref vbn vss $bias_w $n_bias_l -note "sets the reference VDS near 0.3 V"
schematic::nmos MNREFC vbn ncref nref vss [expr {8 * $n_cascode_w}] $cascode_l -note "same density as the unit cascodes"
nmos_units MNREF 8 nref vbn "8 units for 1 uA"
schematic::row

# CASCODE LINES
# Each cascode line has a diode stack of its own at 2 uA, so out's swing
# through the cascode overlap reaches neither a unit gate line nor a
# resistor. Its lower units run denser than the DAC's, which sets the unit
# VDS from 0.16 V cold to 0.29 V hot, above the units' saturation voltage.
schematic::nmos MNLSINK vcp vbn vss vss {*}$line_sink -note "2 uA, accuracy not needed"
for {set i 0} {$i < $p_line_stack} {incr i} {
    schematic::pmos MPLT$i plt vcp vdd vdd {*}$p_unit -note [expr {$i == 0 ? "8 units at 2 uA, twice the unit density" : ""}]
}
schematic::pmos MPLC vcp vcp plt vdd [expr {16 * $p_cascode_w}] $cascode_l -note "unit cascode density"
schematic::row
schematic::pmos MPLFEED vcn vbp vdd vdd {*}$line_feed -note "2 uA, accuracy not needed"
schematic::nmos MNLC vcn vcn nlt vss [expr {16 * $n_cascode_w}] $cascode_l -note "unit cascode density"
for {set i 0} {$i < $n_line_stack} {incr i} {
    schematic::nmos MNLT$i nlt vcn vss vss {*}$n_unit -note [expr {$i == 0 ? "3 units at 2 uA" : ""}]
}
schematic::row

# P HALF UNIT
schematic::pmos MPHA phalf vbp vdd vdd {*}$p_unit -note "two units in series give 62.5 nA"
schematic::pmos MPHB sphalf vbp phalf vdd {*}$p_unit
schematic::pmos MPCH pbus vcp sphalf vdd $p_cascode_w $cascode_l -note "always on to pbus"
schematic::row

# P BITS
for {set bit 0} {$bit < 5} {incr bit} {
    set units [expr {1 << $bit}]
    pmos_units MPU${bit}_ $units sp$bit vbp [expr {$bit == 0 ? "unit 125 nA, L = 12 for matching" : ""}]
    schematic::row
    schematic::pmos MPC$bit cp$bit vcp sp$bit vdd [expr {$units * $p_cascode_w}] $cascode_l -note [expr {$bit == 0 ? "cascode W scales with the bit" : ""}]
    schematic::pmos MPSW$bit pbus db$bit cp$bit vdd [lindex $switch_w $bit] $switch_l -note [expr {$bit == 0 ? "on while the bit is set" : ""}]
    schematic::pmos MPDUMP$bit vss d$bit cp$bit vdd $dump_w $switch_l -note [expr {$bit == 0 ? "dump, one size for every bit" : ""}]
    schematic::row
}

# P BUS
schematic::pmos MPBUS out db5 pbus vdd $bus_w $switch_l -note "sources from code 32 up, 4 uA at 10 mV"
schematic::pmos MPBDUMP vss d5 pbus vdd $bus_w $switch_l -note "dumps the P side below code 32"
schematic::row

# N HALF UNIT
schematic::nmos MNCH nbus vcn snhalf vss $n_cascode_w $cascode_l -note "always on to nbus"
schematic::nmos MNHB snhalf vbn nhalf vss {*}$n_unit -note "two units in series give 62.5 nA"
schematic::nmos MNHA nhalf vbn vss vss {*}$n_unit
schematic::row

# N BITS
# A clear bit sinks, so code c gives c - 31.5 LSB on either side of 32.
for {set bit 0} {$bit < 5} {incr bit} {
    set units [expr {1 << $bit}]
    schematic::nmos MNSW$bit nbus db$bit cn$bit vss [lindex $switch_w $bit] $switch_l -note [expr {$bit == 0 ? "on while the bit is clear" : ""}]
    schematic::pmos MPNDUMP$bit vdd db$bit cn$bit vdd $dump_w $switch_l -note [expr {$bit == 0 ? "PMOS dump to vdd" : ""}]
    schematic::nmos MNC$bit cn$bit vcn sn$bit vss [expr {$units * $n_cascode_w}] $cascode_l
    schematic::row
    nmos_units MNU${bit}_ $units sn$bit vbn [expr {$bit == 0 ? "unit 125 nA, L = 12 for matching" : ""}]
    schematic::row
}

# N BUS
schematic::nmos MNBUS out db5 nbus vss $bus_w $switch_l -note "sinks below code 32"
schematic::pmos MPNBDUMP vdd db5 nbus vdd $bus_w $switch_l -note "PMOS dump of the N side from code 32 up"
schematic::row

# WIRE LOAD
foreach {net value} {
    vbp 30f vbn 20f iref 5f ncref 3f vcp 10f vcn 10f pref 2f pfeed 2f nref 2f plt 2f nlt 2f
    pbus 4f nbus 4f phalf 1f sphalf 1f nhalf 1f snhalf 1f
    sp0 1f sp1 1f sp2 2f sp3 3f sp4 5f cp0 1f cp1 1f cp2 1f cp3 2f cp4 2f
    sn0 1f sn1 1f sn2 2f sn3 3f sn4 5f cn0 1f cn1 1f cn2 1f cn3 2f cn4 2f
} {
    schematic::load CW_$net $net $value
}

schematic::write [lindex $argv 0]
