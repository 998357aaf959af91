namespace eval modelfit {
    namespace export fit_transfer invert_transfer falling_edge fit_poles code_error mean sigma rms
    variable pi 3.141592653589793
}

# LINEAR ALGEBRA
proc modelfit::determinant {m} {
    lassign $m r0 r1 r2
    return [expr {[lindex $r0 0] * ([lindex $r1 1] * [lindex $r2 2] - [lindex $r1 2] * [lindex $r2 1])
                - [lindex $r0 1] * ([lindex $r1 0] * [lindex $r2 2] - [lindex $r1 2] * [lindex $r2 0])
                + [lindex $r0 2] * ([lindex $r1 0] * [lindex $r2 1] - [lindex $r1 1] * [lindex $r2 0])}]
}

# Solves the 3 x 3 system a x = b by Cramer's rule.
proc modelfit::solve3 {a b} {
    set whole [determinant $a]
    if {abs($whole) < 1e-30} {
        error "singular fit"
    }
    set result {}
    foreach column {0 1 2} {
        set m {}
        foreach row $a value $b {
            lappend m [lreplace $row $column $column $value]
        }
        lappend result [expr {[determinant $m] / $whole}]
    }
    return $result
}

proc modelfit::numbers {values what} {
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$what holds a value that is no number: $value"
        }
    }
}

# CLASS AB TRANSFER
# Sum of both input branches at input x, for branches whose currents keep
# the product quiescent^2.
proc modelfit::branch_sum {x quiescent} {
    return [expr {sqrt($x * $x + 4.0 * $quiescent * $quiescent)}]
}

# Least-squares fit of load = constant + gain x + half_difference * branch_sum(x).
# Returns the three and the worst residual.
proc modelfit::fit_transfer {xs ys quiescent} {
    if {[llength $xs] != [llength $ys]} {
        error "[llength $xs] inputs against [llength $ys] outputs"
    }
    if {[llength $xs] < 4} {
        error "a transfer of [llength $xs] points, at least 4 needed"
    }
    numbers $xs inputs
    numbers $ys outputs
    if {$quiescent <= 0} {
        error "quiescent current $quiescent is not positive"
    }
    set a [lrepeat 3 [lrepeat 3 0.0]]
    set b [lrepeat 3 0.0]
    foreach x $xs y $ys {
        set terms [list 1.0 $x [branch_sum $x $quiescent]]
        foreach i {0 1 2} {
            lset b $i [expr {[lindex $b $i] + [lindex $terms $i] * $y}]
            foreach j {0 1 2} {
                lset a $i $j [expr {[lindex $a $i $j] + [lindex $terms $i] * [lindex $terms $j]}]
            }
        }
    }
    lassign [solve3 $a $b] constant gain half_difference
    set worst 0.0
    foreach x $xs y $ys {
        set fitted [expr {$constant + $gain * $x + $half_difference * [branch_sum $x $quiescent]}]
        set worst [expr {max($worst, abs($fitted - $y))}]
    }
    return [list $constant $gain $half_difference $worst]
}

# Input at which the fitted amplifier gives the target, by Newton's method.
proc modelfit::invert_transfer {target constant gain half_difference quiescent} {
    set x [expr {($target - $constant) / $gain}]
    for {set i 0} {$i < 50} {incr i} {
        set sum [branch_sum $x $quiescent]
        set value [expr {$constant + $gain * $x + $half_difference * $sum - $target}]
        set slope [expr {$gain + $half_difference * $x / $sum}]
        set x [expr {$x - $value / $slope}]
        if {abs($value) < 1e-9} {
            return $x
        }
    }
    error "the fitted transfer does not reach $target uA"
}

# TWO-POLE RESPONSE
# Frequency at which the magnitude falls through level times its first
# value, interpolated on logarithmic axes. Rows are {frequency magnitude}.
proc modelfit::falling_edge {rows level} {
    if {[llength $rows] < 2} {
        error "a response of [llength $rows] points"
    }
    foreach row $rows {
        if {[llength $row] != 2} {
            error "a response row of [llength $row] values: $row"
        }
        numbers $row "a response row"
    }
    set low [lindex $rows 0 1]
    set target [expr {$level * $low}]
    foreach previous [lrange $rows 0 end-1] next [lrange $rows 1 end] {
        lassign $previous f1 m1
        lassign $next f2 m2
        if {$m1 >= $target && $m2 < $target} {
            set t [expr {log($m1 / $target) / log($m1 / $m2)}]
            return [expr {exp(log($f1) + $t * (log($f2) - log($f1)))}]
        }
    }
    error "the gain never falls to [expr {$level * 100}] % of its low-frequency value"
}

# Two poles, as 1 + b1 s + b2 s^2, whose magnitude passes through the
# measured -3 dB and -6 dB frequencies. Returns the natural frequency and
# quality, and the two edges, in MHz.
proc modelfit::fit_poles {rows} {
    variable pi
    set w3 [expr {2.0 * $pi * [falling_edge $rows [expr {1.0 / sqrt(2.0)}]]}]
    set w6 [expr {2.0 * $pi * [falling_edge $rows 0.5]}]
    # |D(jw)|^2 - 1 = p w^2 + q w^4, with p = b1^2 - 2 b2 and q = b2^2
    set det [expr {$w3 ** 2 * $w6 ** 4 - $w6 ** 2 * $w3 ** 4}]
    set p [expr {(1.0 * $w6 ** 4 - 3.0 * $w3 ** 4) / $det}]
    set q [expr {($w3 ** 2 * 3.0 - $w6 ** 2 * 1.0) / $det}]
    if {$q <= 0 || $p + 2.0 * sqrt($q) <= 0} {
        error "no two-pole response passes through the -3 dB and -6 dB points"
    }
    set b2 [expr {sqrt($q)}]
    set b1 [expr {sqrt($p + 2.0 * $b2)}]
    set natural_mhz [expr {1.0 / sqrt($b2) / (2.0 * $pi) / 1e6}]
    set quality [expr {sqrt($b2) / $b1}]
    return [list $natural_mhz $quality [expr {$w3 / 2.0 / $pi / 1e6}] [expr {$w6 / 2.0 / $pi / 1e6}]]
}

# AGREEMENT
# Largest difference between the transistors' and the model's codes, case by case.
proc modelfit::code_error {transistor model} {
    if {[llength $transistor] != [llength $model] || [llength $model] == 0} {
        error "[llength $transistor] transistor codes against [llength $model] model codes"
    }
    set worst 0
    foreach first $transistor second $model {
        if {![string is integer -strict $first] || ![string is integer -strict $second]} {
            error "a code that is no integer: $first, $second"
        }
        set worst [expr {max($worst, abs($first - $second))}]
    }
    return $worst
}

# STATISTICS
proc modelfit::mean {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    numbers $values values
    return [expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}]
}

proc modelfit::sigma {values} {
    if {[llength $values] < 2} {
        error "a spread of [llength $values] values"
    }
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

proc modelfit::rms {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    numbers $values values
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}
