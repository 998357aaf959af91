#!/usr/bin/env tclsh
source [file join [file dirname [info script]] .. scripts schematic.tcl]

schematic::begin comparator -columns 6 -pitch {260 200}

# PORTS
schematic::port inp left
schematic::port inn left
schematic::port strobe left
schematic::port en left
schematic::port q right
schematic::port vdd left
schematic::port ibias left
schematic::port vss left

# ENABLE AND BIAS
schematic::pmos MEP enb en vdd vdd 1 0.5 -note "en inverter, minimum size"
schematic::nmos MEN enb en vss vss 1 0.5 -note "en inverter, minimum size"
schematic::pmos MPD pbias pbias vdd vdd 4 4 -note "diode for 2 uA from ibias"
schematic::pmos MPS ibias enb pbias vdd 4 0.5 -note "opens ibias in read mode"
schematic::pmos MPU pbias en vdd vdd 1 0.5 -note "holds mirror off"
schematic::pmos MPM ncas pbias vdd vdd 4 4 -note "2 uA into the stack"
schematic::nmos MNC ncas ncas nbias vss 10 1 -note "cascode gate one VGS up"
schematic::nmos MND nbias nbias vss vss 2 4 -note "tail mirror diode"
schematic::nmos MNO nbias enb vss vss 1 0.5 -note "holds tail off in read mode"
schematic::nmos MKC vss ncas vss vss 3 3 -note "holds ncas against kickback"
schematic::nmos MKB vss nbias vss vss 2 2 -note "holds nbias against kickback"

# PREAMPLIFIER
schematic::nmos MNT tail nbias vss vss 10 4 -note "5x mirror, 10 uA tail"
schematic::nmos MIP dp inp tail vss 36 2 -note "72 um2 for 1.4 mV sigma"
schematic::nmos MIN dn inn tail vss 36 2 -note "72 um2 for 1.4 mV sigma"
schematic::nmos MCP outm ncas dp vss 10 1 -note "cascode keeps kickback off inp"
schematic::nmos MCN outp ncas dn vss 10 1 -note "cascode keeps kickback off inn"
schematic::pmos MLA outm outm vdd vdd 4 4 -note "long load for low offset"
schematic::pmos MLB outp outp vdd vdd 4 4 -note "long load for low offset"
schematic::pmos MXA outm outp vdd vdd 2 4 -note "half of diode for gain"
schematic::pmos MXB outp outm vdd vdd 2 4 -note "half of diode for gain"

# READ-MODE HOLDS
# In read mode the tail, both drains of the input pair and both preamp
# outputs sit at vdd and the cascode gate at vss. The input pair is then
# cut off with every terminal but its gate held, so out sees a fixed
# capacitance and no node relaxes behind it.
schematic::pmos MHT tail en vdd vdd 1 0.5 -note "minimum size, off while calibrating"
schematic::pmos MHP dp en vdd vdd 1 0.5 -note "minimum size"
schematic::pmos MHN dn en vdd vdd 1 0.5 -note "minimum size"
schematic::pmos MHOM outm en vdd vdd 1 0.5 -note "minimum size"
schematic::pmos MHOP outp en vdd vdd 1 0.5 -note "minimum size"
schematic::nmos MHC ncas enb vss vss 1 0.5 -note "minimum size"

# HALF-LSB SINK
# While calibrating, inp sinks half an LSB (1/32 of ibias), so the search
# stops half an LSB higher and the residue in read mode is centred on zero.
schematic::nmos MHSB inp nbias hsink vss 0.42 13.5 -note "two in series, narrowest W for 1/32 of MND"
schematic::nmos MHSA hsink nbias vss vss 0.42 13.5
schematic::row

# STRONGARM
schematic::nmos MST satail strobe vss vss 4 0.5 -note "StrongARM tail, 4 um for a fast decision"
schematic::nmos MS1 int1 outp satail vss 4 0.5 -note "offset divided by preamp gain"
schematic::nmos MS2 int2 outm satail vss 4 0.5 -note "offset divided by preamp gain"
schematic::nmos MS3 xo1 xo2 int1 vss 2 0.5 -note "latch NMOS pair"
schematic::nmos MS4 xo2 xo1 int2 vss 2 0.5 -note "latch NMOS pair"
schematic::pmos MS5 xo1 xo2 vdd vdd 2 0.5 -note "latch PMOS pair"
schematic::pmos MS6 xo2 xo1 vdd vdd 2 0.5 -note "latch PMOS pair"
schematic::pmos MR1 xo1 strobe vdd vdd 1 0.5 -note "reset to vdd while strobe is low"
schematic::pmos MR2 xo2 strobe vdd vdd 1 0.5 -note "reset to vdd while strobe is low"
schematic::pmos MR3 int1 strobe vdd vdd 1 0.5 -note "reset to vdd while strobe is low"
schematic::pmos MR4 int2 strobe vdd vdd 1 0.5 -note "reset to vdd while strobe is low"

# SET-RESET LATCH
# The latch is cleared in read mode, so its operating point has a single
# solution and cannot settle in the metastable middle with a crowbar current.
schematic::pmos MIS1 set xo1 vdd vdd 1 0.5 -note "equal loads on both latch outputs"
schematic::nmos MIS2 set xo1 vss vss 1 0.5 -note "same load on both latch outputs"
schematic::pmos MIR1 rst xo2 vdd vdd 1 0.5 -note "equal loads on both latch outputs"
schematic::nmos MIR2 rst xo2 vss vss 1 0.5 -note "same load on both latch outputs"
schematic::pmos MQP1 qy rst vdd vdd 2 0.5 -note "NOR latch, minimum length"
schematic::pmos MQP2 q qb qy vdd 2 0.5 -note "NOR latch, minimum length"
schematic::nmos MQN1 q rst vss vss 1 0.5 -note "NOR latch, minimum length"
schematic::nmos MQN2 q qb vss vss 1 0.5 -note "NOR latch, minimum length"
schematic::nmos MQE q enb vss vss 2 0.5 -note "q low in read mode, outruns the pull-up stack"
schematic::pmos MBP1 qby set vdd vdd 2 0.5 -note "NOR latch, minimum length"
schematic::pmos MBP2 qb q qby vdd 2 0.5 -note "NOR latch, minimum length"
schematic::nmos MBN1 qb set vss vss 1 0.5 -note "NOR latch, minimum length"
schematic::nmos MBN2 qb q vss vss 1 0.5 -note "NOR latch, minimum length"

# WIRE LOAD
schematic::load CWENB enb 2f -to vss
schematic::load CWPBIAS pbias 2f -to vss
schematic::load CWNCAS ncas 2f -to vss
schematic::load CWNBIAS nbias 2f -to vss
schematic::load CWTAIL tail 2f -to vss
schematic::load CWDP dp 1f -to vss
schematic::load CWDN dn 1f -to vss
schematic::load CWOUTM outm 2f -to vss
schematic::load CWOUTP outp 2f -to vss
schematic::load CWSATAIL satail 1f -to vss
schematic::load CWINT1 int1 1f -to vss
schematic::load CWINT2 int2 1f -to vss
schematic::load CWXO1 xo1 2f -to vss
schematic::load CWXO2 xo2 2f -to vss
schematic::load CWQB qb 1f -to vss
schematic::load CWSET set 1f -to vss
schematic::load CWRST rst 1f -to vss
schematic::load CWQY qy 1f -to vss
schematic::load CWQBY qby 1f -to vss
schematic::load CWHSINK hsink 1f -to vss
schematic::write [lindex $argv 0]
