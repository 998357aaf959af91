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
