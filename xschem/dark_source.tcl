#!/usr/bin/env tclsh
source [file join [file dirname [info script]] .. scripts schematic.tcl]

schematic::begin dark_source

# PORTS
schematic::port col right
schematic::port calh left
schematic::port calhb left
schematic::port vbp left
schematic::port vbpc left
schematic::port vdd top
schematic::port vss bottom

# SOURCE AND STEERING
schematic::pmos MPS1 xe vbp vdd vdd 17 20 -note "stack of two as MPREF, low gm/Id and 680 um2 for about 0.15% sigma"
schematic::pmos MPS2 xd vbp xe vdd 17 20 -note ""
schematic::pmos MPSC yd vbpc xd vdd 10 2 -note "cascode"
schematic::pmos MPCOL col calh yd vdd 4 0.5 -note "PMOS so read mode has no on nfet"
schematic::pmos MPDUMP vss calhb yd vdd 4 0.5 -note "dumps the current while calibrating"
schematic::row

# WIRE LOAD
schematic::load CWxd xd 2f
schematic::load CWxe xe 2f
schematic::load CWyd yd 3f

schematic::write [lindex $argv 0]
