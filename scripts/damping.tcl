#!/usr/bin/env tclsh
# Damping of the amplifier's two compensated mirrors, from the device values
# of the comp_devices bench (run with --schematic) and the wire capacitance of
# the extracted amplifier, by the equations of doc/notes/compensation.md:
#
#   wn^2 = gm / (R C_A C_G),  zeta = (C_A + C_G) / (2 sqrt(gm R C_A C_G))
#
# C_A is the input node's device capacitance, its wire and half the resistor
# strips' own capacitance; C_G is the gate line's cgg (diode and eight
# units), its wire and the other half. Each mirror is taken at zero input and
# at the swing end where it carries the class AB peak: P at +5 uA, N at -5 uA.
#
#   tclsh scripts/damping.tcl -log RUN.log -netlist AMP.spice [-zeta 0.71]
source [file join [file dirname [info script]] options.tcl]

namespace eval damping {}

# "name = number" lines of a run log, as a dict.
proc damping::figures {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value] &&
                [string is double -strict $value] && ![string match -nocase *n* $value]} {
            dict set found $name $value
        }
    }
    return $found
}

# Capacitance on each of the nets, in farads, from the capacitors of a SPICE
# netlist: every capacitor that touches a net counts for it whole, whatever
# its other end, since every other node is taken as ac ground.
proc damping::wire_caps {text nets} {
    set caps {}
    foreach net $nets {
        dict set caps $net 0.0
    }
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4 || ![string match -nocase c* [lindex $fields 0]]} continue
        lassign $fields name a b value
        if {![string is double -strict $value]} {
            error "capacitor $name has no plain value: $value"
        }
        foreach net [lsort -unique [list $a $b]] {
            if {[dict exists $caps $net]} {
                dict set caps $net [expr {[dict get $caps $net] + $value}]
            }
        }
    }
    return $caps
}

# The pole pair of one mirror, in SI units. Returns zeta, fn (Hz) and the
# resistance that would give the target zeta.
proc damping::mirror {gm r c_a c_g {target 0.71}} {
    foreach {name value} [list gm $gm r $r c_a $c_a c_g $c_g target $target] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$name must be a positive number, not $value"
        }
    }
    set zeta [expr {($c_a + $c_g) / (2.0 * sqrt($gm * $r * $c_a * $c_g))}]
    set fn [expr {sqrt($gm / ($r * $c_a * $c_g)) / (2.0 * acos(-1))}]
    set r_target [expr {($c_a + $c_g) ** 2 / (4.0 * $target ** 2 * $gm * $c_a * $c_g)}]
    return [dict create zeta $zeta fn $fn r_target $r_target]
}

# Every case of one corner's run: a list of {name side point gm c_a c_g r
# zeta fn r_target}, values in uS, fF, kOhm, MHz.
proc damping::cases {figures wires {target 0.71}} {
    set result {}
    foreach {side point} {p pos n neg p zero n zero} {
        set need [list gm_${side}d_us_$point ca_${side}_dev_ff_$point cg_${side}_dev_ff_$point \
            r${side}_kohm r${side}_cap_ff]
        foreach name $need {
            if {![dict exists $figures $name]} {
                error "the run printed no $name"
            }
        }
        lassign [lmap name $need {dict get $figures $name}] gm ca cg r rcap
        set c_a [expr {($ca + $rcap / 2.0) * 1e-15 + [dict get $wires a$side]}]
        set c_g [expr {($cg + $rcap / 2.0) * 1e-15 + [dict get $wires g$side]}]
        set pole [mirror [expr {$gm * 1e-6}] [expr {$r * 1e3}] $c_a $c_g $target]
        lappend result [list ${side}_$point $side $point $gm [expr {$c_a * 1e15}] [expr {$c_g * 1e15}] \
            $r [dict get $pole zeta] [expr {[dict get $pole fn] / 1e6}] [expr {[dict get $pole r_target] / 1e3}]]
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set option [options::parse $argv {log {} netlist {} zeta 0.71}]
    if {[catch {
        foreach key {log netlist} {
            if {[dict get $option $key] eq ""} {
                error "-$key is needed"
            }
        }
        set channel [open [dict get $option log]]
        set figures [damping::figures [read $channel]]
        close $channel
        set channel [open [dict get $option netlist]]
        set caps [damping::wire_caps [read $channel] {ap gp an gn}]
        close $channel
        set wires [dict create ap [dict get $caps ap] gp [dict get $caps gp] \
            an [dict get $caps an] gn [dict get $caps gn]]
        set rows [damping::cases $figures $wires [dict get $option zeta]]
    } message]} {
        puts stderr "damping: $message"
        exit 1
    }
    puts [format "* wire: ap %.1f fF, gp %.1f fF, an %.1f fF, gn %.1f fF" \
        {*}[lmap net {ap gp an gn} {expr {[dict get $wires $net] * 1e15}}]]
    foreach row $rows {
        lassign $row name side point gm c_a c_g r zeta fn r_target
        puts [format "* %s mirror at %s input: gm %.1f uS, C_A %.0f fF, C_G %.0f fF, R %.1f kOhm, fn %.2f MHz, zeta %.3f; R for zeta %.2f: %.1f kOhm" \
            [string toupper $side] [dict get {pos "+5 uA" neg "-5 uA" zero zero} $point] \
            $gm $c_a $c_g $r $fn $zeta [dict get $option zeta] $r_target]
        puts [format "zeta_%s = %.4g" $name $zeta]
    }
}
