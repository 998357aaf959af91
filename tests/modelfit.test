package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts modelfit.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# A class AB transfer with known constant, gain and half difference.
proc transfer {constant gain half_difference quiescent} {
    set xs {}
    set ys {}
    for {set k -10} {$k <= 10} {incr k} {
        set x [expr {0.5 * $k}]
        lappend xs $x
        lappend ys [expr {$constant + $gain * $x + $half_difference * sqrt($x * $x + 4.0 * $quiescent ** 2)}]
    }
    return [list $xs $ys]
}

# Magnitude of 1 / (1 + s / (w0 Q) + s^2 / w0^2), 40 points a decade from 10 kHz.
proc response {natural_mhz quality} {
    set w0 [expr {2.0 * 3.141592653589793 * $natural_mhz * 1e6}]
    set rows {}
    for {set k 0} {$k <= 180} {incr k} {
        set f [expr {1e4 * 10.0 ** ($k / 40.0)}]
        set w [expr {2.0 * 3.141592653589793 * $f}]
        set real [expr {1.0 - ($w / $w0) ** 2}]
        set imaginary [expr {$w / ($w0 * $quality)}]
        lappend rows [list $f [expr {8.0 / sqrt($real ** 2 + $imaginary ** 2)}]]
    }
    return $rows
}

# TRANSFER
test transfer-known "a known transfer gives back its constant, gain and half difference" -body {
    lassign [transfer -0.25 8.0 0.05 4.9] xs ys
    lassign [modelfit::fit_transfer $xs $ys 4.9] constant gain half_difference worst
    list [near $constant -0.25 1e-9] [near $gain 8.0 1e-9] [near $half_difference 0.05 1e-9] [near $worst 0 1e-9]
} -result {1 1 1 1}

test transfer-double "twice the gain reads twice" -body {
    lassign [transfer 0.0 16.0 0.0 4.9] xs ys
    near [lindex [modelfit::fit_transfer $xs $ys 4.9] 1] 16.0 1e-9
} -result 1

test transfer-sign "an upper half weaker than the lower gives a negative half difference" -body {
    lassign [transfer 0.0 8.0 -0.1 4.9] xs ys
    near [lindex [modelfit::fit_transfer $xs $ys 4.9] 2] -0.1 1e-9
} -result 1

test transfer-worst-first "the worst residual is found as the first point" -body {
    lassign [transfer 0.0 8.0 0.0 4.9] xs ys
    lset ys 0 [expr {[lindex $ys 0] + 1.0}]
    lset ys end [expr {[lindex $ys end] + 0.1}]
    set first [lindex [modelfit::fit_transfer $xs $ys 4.9] 3]
    set ys [lreverse $ys]
    set xs [lreverse $xs]
    set last [lindex [modelfit::fit_transfer $xs $ys 4.9] 3]
    list [expr {$first > 0.5}] [near $first $last 1e-9]
} -result {1 1}

test transfer-ragged "unequal lists are refused" -body {
    modelfit::fit_transfer {0 1 2 3} {0 1 2} 4.9
} -returnCodes error -match glob -result {*4 inputs against 3 outputs*}

test transfer-garbled "a value that is no number is refused" -body {
    modelfit::fit_transfer {0 1 2 3} {0 1 nan 3} 4.9
} -returnCodes error -match glob -result {*no number*}

test transfer-invert "the inverse of the fitted transfer returns the input" -body {
    set x [modelfit::invert_transfer [expr {0.1 + 8.0 * 2.0 + 0.05 * sqrt(4.0 + 4.0 * 4.9 ** 2)}] 0.1 8.0 0.05 4.9]
    near $x 2.0 1e-9
} -result 1

# POLES
test poles-known "a known pair of poles gives back its natural frequency and quality" -body {
    lassign [modelfit::fit_poles [response 8.75 0.65]] natural quality
    list [near $natural 8.75 0.01] [near $quality 0.65 0.002]
} -result {1 1}

test poles-double "twice the natural frequency reads twice" -body {
    lassign [modelfit::fit_poles [response 17.5 0.65]] natural
    near $natural 17.5 0.02
} -result 1

test poles-real "two real poles read a quality below one half" -body {
    lassign [modelfit::fit_poles [response 8.75 0.3]] natural quality
    list [near $natural 8.75 0.06] [near $quality 0.3 0.003]
} -result {1 1}

test poles-edge "the -3 dB edge of one pole at 5 MHz" -body {
    set rows {}
    for {set k 0} {$k <= 160} {incr k} {
        set f [expr {1e4 * 10.0 ** ($k / 40.0)}]
        lappend rows [list $f [expr {1.0 / sqrt(1.0 + ($f / 5e6) ** 2)}]]
    }
    near [modelfit::falling_edge $rows [expr {1.0 / sqrt(2.0)}]] 5e6 2e4
} -result 1

test poles-truncated "a response that never falls is refused" -body {
    modelfit::fit_poles [lrange [response 8.75 0.65] 0 80]
} -returnCodes error -match glob -result {*never falls*}

test poles-garbled "a row that is no number is refused" -body {
    set rows [response 8.75 0.65]
    lset rows 10 1 garbage
    modelfit::fit_poles $rows
} -returnCodes error -match glob -result {*no number*}

# AGREEMENT
test code-error-first "the worst difference is found first" -body {
    modelfit::code_error {56 43 30} {53 42 30}
} -result 3

test code-error-last "the worst difference is found last, with either sign" -body {
    modelfit::code_error {56 43 30} {56 42 34}
} -result 4

test code-error-ragged "unequal case counts are refused" -body {
    modelfit::code_error {56 43 30} {56 43}
} -returnCodes error -match glob -result {*3 transistor codes against 2*}

test code-error-empty "no case is refused" -body {
    modelfit::code_error {} {}
} -returnCodes error -match glob -result {*0 transistor codes*}

# STATISTICS
test rms-known "rms of 3 and -4 and their mirror" -body {
    near [modelfit::rms {3 -4 -3 4}] 3.5355339 1e-6
} -result 1

test sigma-known "sample sigma of 2 4 4 4 5 5 7 9" -body {
    near [modelfit::sigma {2 4 4 4 5 5 7 9}] 2.1380899 1e-6
} -result 1

test rms-empty "no values are refused" -body {
    modelfit::rms {}
} -returnCodes error -match glob -result {*no values*}

cleanupTests
