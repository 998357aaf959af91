package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 [info script]
source [file join $root scripts damping.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# gm 40 uS, R 100 kOhm, C_A 100 fF, C_G 400 fF: wn = 1e8 rad/s,
# zeta = 500 fF / (2 sqrt(1.6e-25)) = 0.625, and zeta 0.71 needs
# (500 fF)^2 / (4 0.71^2 40 uS 100 fF 400 fF) = 77.49 kOhm.
test mirror-known "a known mirror gives its fn, zeta and resistance" -body {
    set pole [damping::mirror 40e-6 100e3 100e-15 400e-15]
    list [near [dict get $pole zeta] 0.625 1e-9] [near [dict get $pole fn] [expr {1e8 / (2 * acos(-1))}] 1e-3] \
        [near [dict get $pole r_target] 77489.6 0.5]
} -result {1 1 1}

test mirror-target "at the resistance it gives, the target damping comes back" -body {
    set r [dict get [damping::mirror 40e-6 100e3 100e-15 400e-15 0.8] r_target]
    near [dict get [damping::mirror 40e-6 $r 100e-15 400e-15] zeta] 0.8 1e-9
} -result 1

test mirror-resistance "four times the resistance halves the damping" -body {
    set low [dict get [damping::mirror 40e-6 100e3 100e-15 400e-15] zeta]
    set high [dict get [damping::mirror 40e-6 400e3 100e-15 400e-15] zeta]
    near [expr {$low / $high}] 2.0 1e-9
} -result 1

test mirror-negative "a value that is not positive fails" -body {
    damping::mirror 40e-6 100e3 0 400e-15
} -returnCodes error -match glob -result {c_a must be a positive number*}

test wire-caps "each capacitor counts whole for each of its nets, and other nets are left out" -body {
    set caps [damping::wire_caps "* extracted\nX0 a b c d nfet w=1 l=1\nC0 ap gp 1e-15\nC1 ap vss 2e-15\nC2 gp vdd 4e-15\nc3 an an 8e-15\nC4 x y 16e-15\n" {ap gp an gn}]
    lmap net {ap gp an gn} {expr {round([dict get $caps $net] * 1e15)}}
} -result {3 5 8 0}

test wire-caps-garbled "a capacitor without a plain value fails" -body {
    damping::wire_caps "C0 ap gp {c}\n" {ap}
} -returnCodes error -match glob -result {*no plain value*}

test figures-read "a run log's name = number lines are read, other lines left out" -body {
    set figures [damping::figures "* note\ngm_pd_us_pos = 45.6\nrp_kohm = 99.6\nworst pmos: none\nbad = nan\n"]
    list [dict get $figures gm_pd_us_pos] [dict get $figures rp_kohm] [dict exists $figures bad]
} -result {45.6 99.6 0}

proc run_log {} {
    set lines {}
    foreach {name value} {gm_pd_us_pos 40 ca_p_dev_ff_pos 60 cg_p_dev_ff_pos 350 rp_kohm 100 rp_cap_ff 20
            gm_nd_us_neg 40 ca_n_dev_ff_neg 60 cg_n_dev_ff_neg 350 rn_kohm 100 rn_cap_ff 20
            gm_pd_us_zero 40 ca_p_dev_ff_zero 60 cg_p_dev_ff_zero 350
            gm_nd_us_zero 40 ca_n_dev_ff_zero 60 cg_n_dev_ff_zero 350} {
        lappend lines "$name = $value"
    }
    return [join $lines \n]
}

test cases-sum "C_A and C_G add device, wire and half the strips' capacitance" -body {
    set wires {ap 30e-15 gp 40e-15 an 30e-15 gn 40e-15}
    set rows [damping::cases [damping::figures [run_log]] $wires]
    lassign [lindex $rows 0] name side point gm c_a c_g r zeta
    list [llength $rows] $name [near $c_a 100 1e-9] [near $c_g 400 1e-9] [near $zeta 0.625 1e-9]
} -result {4 p_pos 1 1 1}

test cases-missing "a run without a figure that it needs fails" -body {
    damping::cases [damping::figures "gm_pd_us_pos = 40\n"] {ap 0 gp 0 an 0 gn 0}
} -returnCodes error -match glob -result {*printed no ca_p_dev_ff_pos*}

test script-prints "the script prints a zeta for each mirror and point" -setup {
    set folder [makeDirectory damping_script]
    set channel [open [file join $folder run.log] w]
    puts $channel [run_log]
    close $channel
    set channel [open [file join $folder amp.spice] w]
    puts $channel ".subckt amp ap gp an gn vss\nC0 ap vss 30e-15\nC1 gp vss 40e-15\nC2 an vss 30e-15\nC3 gn vss 40e-15\n.ends"
    close $channel
} -body {
    set output [exec tclsh [file join $root scripts damping.tcl] -log [file join $folder run.log] \
        -netlist [file join $folder amp.spice]]
    set figures [damping::figures $output]
    list [near [dict get $figures zeta_p_pos] 0.625 1e-3] [near [dict get $figures zeta_n_zero] 0.625 1e-3]
} -cleanup {
    removeDirectory damping_script
} -result {1 1}

cleanupTests
