package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts steps.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# A waveform sampled every dt: plateaus {level duration} of the input with
# 1 ns edges, and an output that starts at the previous final value when an
# edge starts and moves to the new one by the given response. response is a
# command prefix called with the time since the edge start, the old and the
# new final value; finals maps each input level to its final output.
proc waveform {plateaus finals response {dt 0.5e-9}} {
    set times {}
    set inputs {}
    set outputs {}
    set t 0.0
    set level_old [lindex $plateaus 0 0]
    set edge_start 0.0
    set first 1
    foreach plateau $plateaus {
        lassign $plateau level duration
        set end [expr {$t + $duration}]
        set old [dict get $finals $level_old]
        set new [dict get $finals $level]
        while {$t < $end - 1e-15} {
            set since [expr {$t - $edge_start}]
            if {$first} {
                set input $level
                set output $new
            } else {
                set fraction [expr {min(1.0, $since / 1e-9)}]
                set input [expr {$level_old + $fraction * ($level - $level_old)}]
                set output [{*}$response $since $old $new]
            }
            lappend times $t
            lappend inputs $input
            lappend outputs $output
            set t [expr {$t + $dt}]
        }
        set first 0
        set level_old $level
        set edge_start [expr {$t - $dt}]
    }
    return [list $times $inputs $outputs]
}

proc finals_list {finals} {
    set result {}
    dict for {level output} $finals {
        lappend result [list $level $output]
    }
    return $result
}

# first-order approach with time constant tau
proc lag {tau since old new} {
    return [expr {$new + ($old - $new) * exp(-$since / $tau)}]
}

# a ramp to the new value in 20 ns that runs on past it by the share bump,
# peaking at 30 ns and back at the new value at 60 ns
proc bump {share since old new} {
    set step [expr {$new - $old}]
    if {$since <= 20e-9} {
        return [expr {$old + $step * $since / 20e-9}]
    } elseif {$since <= 30e-9} {
        return [expr {$new + $share * $step * ($since - 20e-9) / 10e-9}]
    } elseif {$since <= 60e-9} {
        return [expr {$new + $share * $step * (60e-9 - $since) / 30e-9}]
    }
    return $new
}

# a bump whose share depends on the size of the step: half-scale steps get big
proc bump_by_size {since old new} {
    set share [expr {abs($new - $old) > 60e-6 ? 0.03 : 0.10}]
    return [bump $share $since $old $new]
}

set gain8 {-5e-6 -40e-6 0 0 5e-6 40e-6 10e-6 60e-6}

# OVERSHOOT
test overshoot-bump "a 3 % bump past the final value reads 3 % on both full-scale steps" -body {
    lassign [waveform {{-5e-6 1e-6} {5e-6 1e-6} {-5e-6 1e-6}} $gain8 {bump 0.03}] t i o
    set result [steps::overshoot $t $i $o [finals_list $gain8]]
    set percents [lmap step [dict get $result steps] {lindex $step 3}]
    list [near [dict get $result worst] 3.0 1e-6] [llength $percents] \
        [near [lindex $percents 0] 3.0 1e-6] [near [lindex $percents 1] 3.0 1e-6]
} -result {1 2 1 1}

test overshoot-signs "each step keeps its edge and the signs of its input and output steps" -body {
    lassign [waveform {{-5e-6 1e-6} {5e-6 1e-6} {-5e-6 1e-6}} $gain8 {bump 0.03}] t i o
    set result {}
    foreach step [dict get [steps::overshoot $t $i $o [finals_list $gain8]] steps] {
        lassign $step edge input_step output_step
        lappend result [expr {round($edge * 1e9)}] [expr {$input_step > 0 ? "+" : "-"}] \
            [near $output_step [expr {8.0 * $input_step}] 1e-12]
    }
    set result
} -result {1000 + 1 2000 - 1}

test overshoot-full-scale-only "half-scale steps are left out, however they ring" -body {
    lassign [waveform {{0 1e-6} {5e-6 1e-6} {-5e-6 1e-6} {0 1e-6} {-5e-6 1e-6} {5e-6 1e-6}} \
        $gain8 bump_by_size] t i o
    set result [steps::overshoot $t $i $o [finals_list $gain8]]
    list [near [dict get $result worst] 3.0 1e-6] [llength [dict get $result steps]]
} -result {1 2}

test overshoot-none "an output that only approaches its final value has no overshoot" -body {
    lassign [waveform {{-5e-6 1e-6} {5e-6 1e-6} {-5e-6 1e-6}} $gain8 {lag 20e-9}] t i o
    dict get [steps::overshoot $t $i $o [finals_list $gain8]] worst
} -result 0.0

test overshoot-against-finals "the overshoot is read against the settled final values, not the plateau's end" -body {
    # the operating points sit 1.2 uA below the end of the high plateau, 1.5 % of its step
    set finals {-5e-6 -40e-6 5e-6 38.8e-6}
    lassign [waveform {{-5e-6 1e-6} {5e-6 1e-6}} $gain8 {lag 20e-9}] t i o
    near [dict get [steps::overshoot $t $i $o [finals_list $finals]] worst] [expr {100 * 1.2 / 78.8}] 1e-6
} -result 1

test overshoot-dead "an output step under half of 8 times the input step fails" -body {
    set finals {-5e-6 -10e-6 5e-6 10e-6}
    lassign [waveform {{-5e-6 1e-6} {5e-6 1e-6}} $finals {lag 20e-9}] t i o
    steps::overshoot $t $i $o [finals_list $finals]
} -returnCodes error -match glob -result {*under half*}

test overshoot-inverted "an output of the wrong sign fails" -body {
    set finals {-5e-6 40e-6 5e-6 -40e-6}
    lassign [waveform {{-5e-6 1e-6} {5e-6 1e-6}} $finals {lag 20e-9}] t i o
    steps::overshoot $t $i $o [finals_list $finals]
} -returnCodes error -match glob -result {*wrong sign*}

test overshoot-no-full-scale "an input without a full-scale step fails" -body {
    lassign [waveform {{-5e-6 1e-6} {0 1e-6} {5e-6 1e-6}} $gain8 {lag 20e-9}] t i o
    steps::overshoot $t $i $o [finals_list $gain8]
} -returnCodes error -match glob -result {*no step spans the whole input range*}

test overshoot-missing-final "a plateau without a settled final value fails" -body {
    lassign [waveform {{-5e-6 1e-6} {5e-6 1e-6}} $gain8 {lag 20e-9}] t i o
    steps::overshoot $t $i $o {{-5e-6 -40e-6}}
} -returnCodes error -match glob -result {*0 final values for input level 5e-06*}

test overshoot-no-finals "final values are required" -body {
    lassign [waveform {{-5e-6 1e-6} {5e-6 1e-6}} $gain8 {lag 20e-9}] t i o
    steps::overshoot $t $i $o {}
} -returnCodes error -match glob -result {*settled operating points are needed*}

test overshoot-ragged "an output column shorter than the time column fails" -body {
    lassign [waveform {{-5e-6 1e-6} {5e-6 1e-6}} $gain8 {lag 20e-9}] t i o
    steps::overshoot $t $i [lrange $o 1 end] [finals_list $gain8]
} -returnCodes error -match glob -result {*equal time, input and output columns*}

# RECOVERY FROM OVER-RANGE
# The highest plateau's final value is clipped at 60 uA. After each step out
# of it the output lags with tau = 30 ns and is within 40 nA after
# tau ln(|step| / 40 nA), counted from the last sample of the high plateau.
set over_plateaus {{0 1e-6} {10e-6 1e-6} {0 2e-6} {10e-6 1e-6} {-5e-6 2e-6}}

test recovery-lag "a 30 ns lag out of over-range is within 40 nA after tau ln(step/band), worse step" -body {
    lassign [waveform $over_plateaus $gain8 {lag 30e-9}] t i o
    set result [steps::recovery $t $i $o [finals_list $gain8]]
    set durations [lmap step [dict get $result steps] {lindex $step 3}]
    list [llength $durations] \
        [near [lindex $durations 0] [expr {30e-9 * log(60e-6 / 40e-9)}] 0.6e-9] \
        [near [lindex $durations 1] [expr {30e-9 * log(100e-6 / 40e-9)}] 0.6e-9] \
        [near [dict get $result worst] [lindex $durations 1] 1e-15]
} -result {2 1 1 1}

test recovery-only-from-high "steps into over-range and among the linear levels are left out" -body {
    lassign [waveform {{0 1e-6} {-5e-6 2e-6} {10e-6 1e-6} {0 2e-6} {5e-6 2e-6}} $gain8 {lag 30e-9}] t i o
    set steps [dict get [steps::recovery $t $i $o [finals_list $gain8]] steps]
    list [llength $steps] [near [lindex $steps 0 0] 4e-6 1e-9]
} -result {1 1}

test recovery-band-absolute "the band is a current: a tenfold band saves tau ln 10" -body {
    lassign [waveform $over_plateaus $gain8 {lag 30e-9}] t i o
    set narrow [dict get [steps::recovery $t $i $o [finals_list $gain8]] worst]
    set wide [dict get [steps::recovery $t $i $o [finals_list $gain8] band 400e-9] worst]
    near [expr {$narrow - $wide}] [expr {30e-9 * log(10)}] 1e-9
} -result 1

test recovery-undecided "an output still out of band near the end of its plateau fails" -body {
    lassign [waveform {{0 1e-6} {10e-6 1e-6} {0 0.25e-6}} $gain8 {lag 30e-9}] t i o
    steps::recovery $t $i $o [finals_list $gain8]
} -returnCodes error -match glob -result {*undecided*}

test recovery-inverted "a step out of over-range whose output moves the wrong way fails" -body {
    set finals {0 0 10e-6 -60e-6 -5e-6 -40e-6}
    lassign [waveform $over_plateaus $finals {lag 30e-9}] t i o
    steps::recovery $t $i $o [finals_list $finals]
} -returnCodes error -match glob -result {*wrong sign*}

test recovery-dead "a step out of over-range with under half of 8 times its input step fails" -body {
    set finals {0 0 10e-6 20e-6 -5e-6 -10e-6}
    lassign [waveform $over_plateaus $finals {lag 30e-9}] t i o
    steps::recovery $t $i $o [finals_list $finals]
} -returnCodes error -match glob -result {*under half*}

test recovery-flat "an input without a step fails" -body {
    steps::recovery {0 1 2 3 4 5 6 7 8 9 10} {1 1 1 1 1 1 1 1 1 1 1} {0 0 0 0 0 0 0 0 0 0 0} {{1 0}}
} -returnCodes error -match glob -result {*no step*}

# SCRIPTS
proc write_wrdata {path t i o} {
    set channel [open $path w]
    foreach a $t b $i c $o {
        puts $channel [format "%.9e %.9e %.9e" $a $b $c]
    }
    close $channel
}

proc write_finals {path finals} {
    set channel [open $path w]
    dict for {level output} $finals {
        puts $channel [format "%.9e %.9e" $level $output]
    }
    close $channel
}

proc run_script {name args} {
    if {[catch {exec tclsh [file join $::root scripts $name] {*}$args 2>@1} output]} {
        return "failed: $output"
    }
    return $output
}

test script-overshoot "overshoot.tcl prints overshoot_pct from a wrdata file and its operating points" -setup {
    set folder [makeDirectory steps_overshoot]
    lassign [waveform {{-5e-6 1e-6} {5e-6 1e-6} {-5e-6 1e-6}} $gain8 {bump 0.03}] t i o
    write_wrdata [file join $folder settle.txt] $t $i $o
    write_finals [file join $folder settle_final.txt] $gain8
} -body {
    set output [run_script overshoot.tcl -file [file join $folder settle.txt] \
        -finals [file join $folder settle_final.txt]]
    near [dict get [measure::figures $output overshoot_pct] overshoot_pct] 3.0 1e-3
} -cleanup {
    removeDirectory steps_overshoot
} -result 1

test script-overrange "overrange.tcl prints settle_ns in ns" -setup {
    set folder [makeDirectory steps_overrange]
    lassign [waveform $over_plateaus $gain8 {lag 30e-9}] t i o
    write_wrdata [file join $folder overrange.txt] $t $i $o
    write_finals [file join $folder overrange_final.txt] $gain8
} -body {
    set output [run_script overrange.tcl -file [file join $folder overrange.txt] \
        -finals [file join $folder overrange_final.txt]]
    near [dict get [measure::figures $output settle_ns] settle_ns] [expr {30 * log(100e-6 / 40e-9)}] 0.6
} -cleanup {
    removeDirectory steps_overrange
} -result 1

test script-overrange-garbled "overrange.tcl fails on a file that does not parse" -setup {
    set folder [makeDirectory steps_garbled]
    set channel [open [file join $folder overrange.txt] w]
    puts $channel "0 0 zero"
    close $channel
    write_finals [file join $folder overrange_final.txt] $gain8
} -body {
    run_script overrange.tcl -file [file join $folder overrange.txt] \
        -finals [file join $folder overrange_final.txt]
} -cleanup {
    removeDirectory steps_garbled
} -match glob -result {failed: overrange:*not a number*}

cleanupTests
