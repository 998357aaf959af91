#!/usr/bin/env tclsh
source [file join [file dirname [info script]] .. scripts schematic.tcl]
source [file join [file dirname [info script]] sizes amp.tcl]

schematic::begin amp

# PORTS
schematic::port col left
schematic::port out right
schematic::port vgn left
schematic::port vgp left
schematic::port repm left
schematic::port vcp left
schematic::port vcn left
schematic::port vcpi left
schematic::port vcni left
schematic::port vddi top
schematic::port vdd top
schematic::port vss bottom

schematic::text "wire loads and well capacitance come from the extracted layout"

# PMOS HALF, INPUT SIDE
schematic::nmos MNI ap vgn col col {*}$n_input -note "near weak inversion for gm, p-well on col"
schematic::pmos MPCI ap vcpi xp vdd {*}$p_cascode -note "input-side cascode as in the array, on its own gate line"
schematic::pmos MPD xp gp vddi vdd {*}$p_unit -note "unit near gm/Id 8, 33 um2 for matching, source on its own pin"
schematic::res RP ap gp vss 1 400 -note "compensation, see notes"
schematic::row

# PMOS OUTPUT MIRROR, 8 UNITS
for {set k 1} {$k <= 8} {incr k} {
    schematic::pmos MPU$k yp$k gp vdd vdd {*}$p_unit -note [expr {$k == 1 ? "unit" : ""}]
}
schematic::row
for {set k 1} {$k <= 8} {incr k} {
    schematic::pmos MPC$k out vcp yp$k vdd {*}$p_cascode -note [expr {$k == 1 ? "unit cascode" : ""}]
}
schematic::row

# NMOS HALF, INPUT SIDE
schematic::pmos MPI an vgp col col {*}$p_input -note "near weak inversion for gm, n-well on col"
schematic::nmos MNCI an vcni xn vss {*}$n_cascode -note "input-side cascode as in the array, on its own gate line"
schematic::nmos MND xn gn vss vss {*}$n_unit -note "unit near gm/Id 8, 15 um2 for matching"
schematic::res RN an gn vss 1 330 -note "compensation, see notes"
schematic::row

# NMOS OUTPUT MIRROR, 8 UNITS
for {set k 1} {$k <= 8} {incr k} {
    schematic::nmos MNU$k yn$k gn vss vss {*}$n_unit -note [expr {$k == 1 ? "unit" : ""}]
}
schematic::row
for {set k 1} {$k <= 8} {incr k} {
    schematic::nmos MNC$k out vcn yn$k vss {*}$n_cascode -note [expr {$k == 1 ? "unit cascode" : ""}]
}
schematic::row

# INPUT GATE REPLICA
schematic::nmos MNR vgn vgn repm repm {*}$n_input -note "replica of MNI"
schematic::pmos MPR vgp vgp repm repm {*}$p_input -note "replica of MPI"
schematic::row

schematic::write [lindex $argv 0]
