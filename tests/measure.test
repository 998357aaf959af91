package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
set cases [file join $root tests cases]

proc case {name} {
    return [file join $::cases $name]
}

proc settle_case {name} {
    set rows [measure::read_columns [case $name]]
    return [measure::settle [measure::column $rows 0] [measure::column $rows 1] [measure::column $rows 3]]
}

proc final_case {name} {
    return [measure::read_columns [case $name]]
}

proc settle_with {name args} {
    set rows [measure::read_columns [case $name]]
    return [measure::settle [measure::column $rows 0] [measure::column $rows 1] [measure::column $rows 3] {*}$args]
}

proc fit_case {name} {
    set rows [measure::read_columns [case $name]]
    return [measure::linefit [measure::column $rows 0] [measure::column $rows 1] 40e-6]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# LINE FIT
test linefit-bent "a bent line gives slope 8 and 0.3% of 40 uA" -body {
    set fit [fit_case bent_line.txt]
    list [near [dict get $fit slope] 8.0 1e-9] [near [dict get $fit deviation_pct] 0.3 1e-6]
} -result {1 1}

test linefit-double "twice the slope reads twice" -body {
    set xs {-1 0 1 2}
    set ys {-16 0 16 32}
    dict get [measure::linefit $xs $ys 40] slope
} -result 16.0

test linefit-scale "the deviation is a share of the full scale given" -body {
    set fit [measure::linefit {0 1 2 3 4} {0 1 2 3 5} 10.0]
    near [dict get $fit deviation_pct] 4.0 1e-9
} -result 1

test linefit-few "two points are refused" -body {
    measure::linefit {0 1} {0 1} 1.0
} -returnCodes error -match glob -result {*at least 3 points*}

test linefit-flat "one distinct x is refused" -body {
    measure::linefit {1 1 1} {0 1 2} 1.0
} -returnCodes error -match glob -result {*distinct x*}

# SETTLING
test settle-step "a 20 ns lag settles to 0.1% in 20 ns ln 1000, counted from the edge start" -body {
    set result [settle_case step.txt]
    list [near [dict get $result worst] 139e-9 0.3e-9] [llength [dict get $result steps]]
} -result {1 3}

test settle-worst-last "the slow step is found when it comes last" -body {
    near [dict get [settle_case order_slow_last.txt] worst] 277e-9 0.3e-9
} -result 1

test settle-worst-first "the slow step is found when it comes first" -body {
    near [dict get [settle_case order_slow_first.txt] worst] 277e-9 0.3e-9
} -result 1

test settle-truncated "a waveform cut before the output holds its band fails" -body {
    settle_case truncated.txt
} -returnCodes error -match glob -result {*undecided*}

test settle-dead "an output step under half of 8 times the input fails" -body {
    settle_case dead.txt
} -returnCodes error -match glob -result {*under half*}

test settle-inverted "an output of the wrong sign fails" -body {
    settle_case inverted.txt
} -returnCodes error -match glob -result {*wrong sign*}

test settle-double "twice the gain still settles on the same time" -body {
    near [dict get [settle_case double.txt] worst] 139e-9 0.3e-9
} -result 1

test settle-from "samples before the given time are left out" -body {
    set rows [measure::read_columns [case order_slow_first.txt]]
    set result [measure::settle [measure::column $rows 0] [measure::column $rows 1] \
        [measure::column $rows 3] from 1.5e-6]
    list [near [dict get $result worst] 139e-9 0.3e-9] [llength [dict get $result steps]]
} -result {1 1}

test settle-flat "an input with no step fails" -body {
    measure::settle {0 1 2 3 4 5 6 7 8 9 10} {1 1 1 1 1 1 1 1 1 1 1} {0 0 0 0 0 0 0 0 0 0 0}
} -returnCodes error -match glob -result {*no step*}

test settle-each-step "each step keeps its own edge, sign and time" -body {
    set steps [dict get [settle_case order_slow_last.txt] steps]
    set result {}
    foreach step $steps {
        lassign $step edge duration input_step output_step
        lappend result [expr {round($edge * 1e9)}] [expr {round($duration * 1e9)}] \
            [expr {$input_step > 0 ? "+" : "-"}] [near $output_step [expr {8.0 * $input_step}] 1e-9]
    }
    set result
} -result {1000 139 + 1 2000 277 - 1}

# SETTLED FINAL VALUES
test settle-finals "a slow tail is judged against the settled final value" -body {
    set result [settle_with tail_short.txt finals [final_case tail_finals.txt]]
    list [near [dict get $result worst] 691e-9 0.3e-9] [near [dict get $result residual] 0.498 0.005]
} -result {1 1}

test settle-finals-long "a long plateau ends settled" -body {
    set result [settle_with tail_long.txt finals [final_case tail_finals.txt]]
    list [near [dict get $result worst] 691e-9 0.3e-9] [expr {[dict get $result residual] < 1e-3}]
} -result {1 1}

test settle-tail-mean "without final values a short plateau reads the slow tail short" -body {
    expr {[dict get [settle_case tail_short.txt] worst] < 600e-9}
} -result 1

test settle-residual-first "the larger residual is found when it comes first" -body {
    near [dict get [settle_with residual_large_first.txt finals [final_case tail_finals.txt]] residual] 0.110 0.003
} -result 1

test settle-residual-last "the larger residual is found when it comes last" -body {
    near [dict get [settle_with residual_large_last.txt finals [final_case tail_finals.txt]] residual] 0.110 0.003
} -result 1

test settle-finals-inverted "final values of the wrong sign fail" -body {
    settle_with tail_long.txt finals [final_case tail_finals_inverted.txt]
} -returnCodes error -match glob -result {*wrong sign*}

test settle-finals-missing "a plateau without a final value fails" -body {
    settle_with tail_long.txt finals [final_case tail_finals_missing.txt]
} -returnCodes error -match glob -result {*0 final values for input level 5e-06*}

test settle-finals-garbled "a garbled final value fails" -body {
    final_case tail_finals_garbled.txt
} -returnCodes error -match glob -result {*not a number: zero*}

test settle-finals-short "a final value that is not a pair fails" -body {
    settle_with tail_long.txt finals {{0 0} {5e-6} {-5e-6 -40e-6}}
} -returnCodes error -match glob -result {*input level and an output*}

test settle-finals-unsettled "a final value that the output never reaches leaves the step undecided" -body {
    settle_with tail_long.txt finals {{-5e-6 -40.1e-6} {0 0} {5e-6 40e-6}}
} -returnCodes error -match glob -result {*undecided*}

# DRIFTING SOURCE
test settle-track "a tracked target does not count the source's drift" -body {
    set result [settle_with drift.txt track 1 lookback 1e-6]
    list [near [dict get $result worst] 139e-9 0.3e-9] [expr {[dict get $result residual] < 1e-6}]
} -result {1 1}

test settle-untracked "the same drift leaves the band without tracking" -body {
    settle_with drift.txt
} -returnCodes error -match glob -result {*undecided*}

test settle-track-unsettled "a slow tail that the source does not show is still judged" -body {
    set result [settle_with drift_unsettled.txt track 1 lookback 1e-6]
    list [near [dict get $result worst] 1.845e-6 0.02e-6] [near [dict get $result residual] 0.998 0.02]
} -result {1 1}

test settle-track-dead "a dead channel fails with a tracked target" -body {
    settle_with dead.txt track 1
} -returnCodes error -match glob -result {*under half*}

test settle-track-inverted "an inverted channel fails with a tracked target" -body {
    settle_with inverted.txt track 1
} -returnCodes error -match glob -result {*wrong sign*}

test settle-lookback-short "a plateau shorter than the lookback fails" -body {
    settle_with step.txt track 1 lookback 1e-6
} -returnCodes error -match glob -result {*too short to look back*}

test settle-track-finals "a tracked target and final values together fail" -body {
    settle_with tail_long.txt track 1 finals [final_case tail_finals.txt]
} -returnCodes error -match glob -result {*exclude each other*}

# SETTLING SCRIPT
proc settle_script {args} {
    set script [file join $::root scripts settle.tcl]
    if {[catch {exec tclsh $script {*}$args 2>@1} output]} {
        return "failed: $output"
    }
    return $output
}

test script-finals "the script prints the time and the residual" -body {
    set output [settle_script -file [case tail_short.txt] -output 3 -finals [case tail_finals.txt]]
    set figures [measure::figures $output {time_ns residual_band}]
    list [near [dict get $figures time_ns] 691 0.3] [near [dict get $figures residual_band] 0.498 0.005]
} -result {1 1}

test script-finals-absent "a missing file of final values fails" -body {
    settle_script -file [case tail_short.txt] -output 3 -finals [case no_such_file.txt]
} -match glob -result {failed: settle: no readable*}

test script-finals-wide "final values of more than two columns fail" -body {
    settle_script -file [case tail_short.txt] -output 3 -finals [case tail_finals_wide.txt]
} -match glob -result {failed: settle: final values need two columns*}

test script-truncated "a truncated waveform fails in the script" -body {
    settle_script -file [case truncated.txt] -output 3
} -match glob -result {failed: settle: *undecided*}

# LINE FIT SCRIPT
proc linefit_script {args} {
    set script [file join $::root scripts linefit.tcl]
    if {[catch {exec tclsh $script {*}$args 2>@1} output]} {
        return "failed: $output"
    }
    return $output
}

test script-linefit-also "a second file is fitted under the same names and under its own" -body {
    set output [linefit_script -file [case bent_line.txt] -also [case bent_line_doubled.txt]]
    set values {}
    foreach line [split $output \n] {
        regexp {^(\S+) = (\S+)$} $line -> name value
        lappend values $name [format %.4g $value]
    }
    set values
} -result {gain 8 linearity_pct 0.3 gain 16 linearity_pct 0.6 gain_doubled 16 linearity_pct_doubled 0.6}

test script-linefit-also-missing "a missing second file fails" -body {
    linefit_script -file [case bent_line.txt] -also [case bent_line_absent.txt]
} -match glob -result {failed: linefit: no readable*}

test script-linefit-also-name "a second file that is not named after the first fails" -body {
    linefit_script -file [case bent_line.txt] -also [case step.txt]
} -match glob -result {failed: linefit: * does not begin with bent_line_*}

# NOISE CONTRIBUTIONS
proc noise_script {name} {
    set script [file join $::root scripts noise_devices.tcl]
    if {[catch {exec tclsh $script -file [case $name] 2>@1} output]} {
        return "failed: $output"
    }
    return $output
}

foreach {order name} {given noise_known.txt reversed noise_known_reversed.txt} {
    test noise-known-$order "devices and cells add up by power, the larger first, in the $order order" -body {
        set output [noise_script $name]
        set figures [measure::figures $output {in_rms_na noise_amp_na noise_load_na noise_covered_pct}]
        set ranked [regexp -all -inline -line {^\* xdut\.\S+ +\S+ nA$} $output]
        list [near [dict get $figures in_rms_na] 5.0 1e-6] [near [dict get $figures noise_amp_na] 3.0 1e-6] \
            [near [dict get $figures noise_load_na] 4.0 1e-6] [near [dict get $figures noise_covered_pct] 100 1e-3] \
            [regexp -all {[0-9.]+ nA} $ranked] [lindex $ranked 0] \
            [regexp {xdut.xcmp.xmq has negative noise} $output]
    } -result {1 1 1 1 2 {* xdut.xload.xr1               4.000 nA} 1}
}

test noise-uncovered "devices that do not add up to the total fail" -body {
    noise_script noise_uncovered.txt
} -match glob -result {failed: noise_devices: the devices add up to 69.44 % of the total*}

test noise-overcovered "devices above the total without a negative one fail" -body {
    noise_script noise_overcovered.txt
} -match glob -result {failed: noise_devices: the devices add up to 156.25 % of the total*}

test noise-garbled "a garbled contribution fails" -body {
    noise_script noise_garbled.txt
} -match glob -result {failed: noise_devices: *not understood*}

test noise-missing "a missing noise file fails" -body {
    noise_script no_such_file.txt
} -match glob -result {failed: noise_devices: no readable*}

# NETLIST DEVICES
source [file join $root scripts deck.tcl]

test netlist-devices "the MOS of one subcircuit are found, continuation lines included" -body {
    deck::devices [case netlist.spice] amp
} -result {nfet {xmni xmnd} pfet xmpd}

test netlist-no-cell "a netlist without the subcircuit fails" -body {
    deck::devices [case netlist.spice] comparator
} -returnCodes error -match glob -result {*has no .subckt comparator*}

test netlist-missing "a missing netlist fails" -body {
    deck::devices [case no_such_file.txt] amp
} -returnCodes error -match glob -result {*no readable netlist*}

# FIGURES
test figures-read "figures are read from name = number lines, the last one counting" -body {
    measure::figures "zero_code = 30\nnoise\n  code_final = 31 \nzero_code = 29" {zero_code code_final}
} -result {zero_code 29 code_final 31}

test figures-missing "a figure that was not printed fails" -body {
    measure::figures "zero_code = 30" {zero_code code_final}
} -returnCodes error -match glob -result {*code_final = number*}

test figures-garbled "a figure that is not a number fails" -body {
    measure::figures "code_final = nan%" {code_final}
} -returnCodes error -match glob -result {*not a number*}

test figures-nan "a figure of nan fails" -body {
    measure::figures "code_final = nan" {code_final}
} -returnCodes error -match glob -result {*not a number*}

# DISTURBANCE
# A quiet output beside an input that steps at 1 us and 3 us: after each
# step the output jumps by the given height and decays with a 100 ns time
# constant, so 300 ns after the edge it is exp(-3) of the height away.
proc quiet_case {first second} {
    set times {}
    set inputs {}
    set outputs {}
    for {set k 0} {$k <= 5000} {incr k} {
        set t [expr {$k * 1e-9}]
        lappend times $t
        if {$t <= 1e-6} {
            lappend inputs 0.0
            lappend outputs 1e-6
        } elseif {$t <= 3e-6} {
            lappend inputs 5e-6
            lappend outputs [expr {1e-6 + $first * exp(-($t - 1e-6) / 100e-9)}]
        } else {
            lappend inputs -5e-6
            lappend outputs [expr {1e-6 + $second * exp(-($t - 3e-6) / 100e-9)}]
        }
    }
    return [list $times $inputs $outputs]
}

# The reading starts at the last sample before the edge, so within one sample
# of the exact figure.
proc near {value expected} {
    expr {abs($value - $expected) <= 0.02 * abs($expected)}
}

test disturbance-known "300 ns after a 100 nA kick that decays in 100 ns, 4.98 nA remain" -body {
    lassign [quiet_case 100e-9 0.0] times inputs outputs
    near [dict get [measure::disturbance $times $inputs $outputs] worst] 4.98e-9
} -result 1

test disturbance-later "a reading 150 ns after the edge sees the larger remainder" -body {
    lassign [quiet_case 100e-9 0.0] times inputs outputs
    near [dict get [measure::disturbance $times $inputs $outputs after 150e-9] worst] 22.3e-9
} -result 1

foreach {order first second} {larger-first 200e-9 -100e-9 larger-last -100e-9 200e-9} {
    test disturbance-$order "the worst of two steps is the larger distance, $order" -body {
        lassign [quiet_case $first $second] times inputs outputs
        near [dict get [measure::disturbance $times $inputs $outputs] worst] 9.96e-9
    } -result 1
}

test disturbance-sign "a kick downwards counts by its size" -body {
    lassign [quiet_case -100e-9 0.0] times inputs outputs
    near [dict get [measure::disturbance $times $inputs $outputs] worst] 4.98e-9
} -result 1

test disturbance-no-step "an input without a step fails" -body {
    measure::disturbance {0 1 2 3 4 5 6 7 8 9 10} {0 0 0 0 0 0 0 0 0 0 0} {1 1 1 1 1 1 1 1 1 1 1}
} -returnCodes error -match glob -result {*no step*}

test disturbance-short "a plateau that ends before the reading fails" -body {
    lassign [quiet_case 100e-9 0.0] times inputs outputs
    measure::disturbance $times $inputs $outputs after 2.5e-6
} -returnCodes error -match glob -result {*ends before*}

test disturbance-ragged "columns of unequal length fail" -body {
    lassign [quiet_case 100e-9 0.0] times inputs outputs
    measure::disturbance $times $inputs [lrange $outputs 1 end]
} -returnCodes error -match glob -result {*equal time*}

# INPUT FILES
test read-missing "a missing file fails" -body {
    measure::read_columns [case no_such_file.txt]
} -returnCodes error -match glob -result {*no readable*}

test read-garbled "a garbled number fails" -body {
    measure::read_columns [case garbled.txt]
} -returnCodes error -match glob -result {*not a number: abc*}

test read-ragged "a row of another width fails" -body {
    measure::read_columns [case ragged.txt]
} -returnCodes error -match glob -result {*3 columns, expected 2*}

test read-column "a column past the width fails" -body {
    measure::column [measure::read_columns [case bent_line.txt]] 3
} -returnCodes error -match glob -result {*column 3 missing*}

cleanupTests
