package provide steps 1.0

# Overshoot of the full-scale steps and recovery from an over-range input,
# on the plateaus and settled final values that measure::settle uses.
namespace eval steps {
    namespace export overshoot recovery
}

# The plateaus of a piecewise-constant input (its output column checked
# alongside), each with its final output
# from the {input_level output} pairs of settled operating points. Returns
# {first last level final} lists.
proc steps::levels {times inputs outputs finals tolerance_fraction} {
    measure::check_columns steps $times $inputs $outputs
    set span [expr {[tcl::mathfunc::max {*}$inputs] - [tcl::mathfunc::min {*}$inputs]}]
    if {$span <= 0} {
        error "the input has no step"
    }
    if {[llength $finals] == 0} {
        error "final values from settled operating points are needed"
    }
    foreach pair $finals {
        if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]] ||
                ![string is double -strict [lindex $pair 1]]} {
            error "a final value must be an input level and an output: $pair"
        }
    }
    set tolerance [expr {$tolerance_fraction * $span}]
    set pieces [measure::plateaus $times $inputs $tolerance]
    if {[llength $pieces] < 2} {
        error "the input has no step"
    }
    set result {}
    foreach piece $pieces {
        lassign $piece first last level
        lappend result [list $first $last $level [measure::final_for $finals $level $tolerance]]
    }
    return [list $result $tolerance $span]
}

# Overshoot of every step whose input step spans the whole input range
# (within the plateau tolerance), as a percentage of its output step: the
# largest excursion of the output past its final value, in the step's
# direction, after the edge. An output that never passes its final value
# has 0. A step whose output step is under half of gain times its input
# step, or of the wrong sign, fails, so a dead or inverted channel cannot
# pass. Returns a dict with worst (percent) and steps, each
# {edge input_step output_step percent}.
proc steps::overshoot {times inputs outputs finals args} {
    set options [dict merge {gain 8.0 tolerance_fraction 0.02} $args]
    dict with options {}
    lassign [levels $times $inputs $outputs $finals $tolerance_fraction] pieces tolerance span
    set steps {}
    set previous {}
    foreach piece $pieces {
        lassign $piece first last level final
        if {$previous ne ""} {
            lassign $previous previous_last previous_level previous_final
            set input_step [expr {$level - $previous_level}]
            set output_step [expr {$final - $previous_final}]
            if {abs(abs($input_step) - $span) <= $tolerance} {
                measure::check_step $input_step $output_step $gain
                set direction [expr {$output_step > 0 ? 1.0 : -1.0}]
                set excursion 0.0
                for {set index [expr {$previous_last + 1}]} {$index <= $last} {incr index} {
                    set excursion [expr {max($excursion,
                        $direction * ([lindex $outputs $index] - $final))}]
                }
                lappend steps [list [lindex $times $previous_last] $input_step $output_step \
                    [expr {100.0 * $excursion / abs($output_step)}]]
            }
        }
        set previous [list $last $level $final]
    }
    if {[llength $steps] == 0} {
        error "no step spans the whole input range"
    }
    return [dict create worst [worst_of $steps] steps $steps]
}

# Recovery from the highest input level: for every step that leaves it,
# the time from the edge (the last sample of the high plateau) until the
# output stays within band (an absolute current) of the next plateau's
# final value. The output must then hold the band for hold seconds before
# the plateau ends, or the step is undecided and the measure fails. A step
# whose output step is under half of gain times its input step, or of the
# wrong sign, fails too; the high plateau's final value is the clipped
# output that its operating point gives. Returns a dict with worst
# (seconds) and steps, each {edge input_step output_step duration}.
proc steps::recovery {times inputs outputs finals args} {
    set options [dict merge {band 40e-9 hold 50e-9 gain 8.0 tolerance_fraction 0.02} $args]
    dict with options {}
    if {$band <= 0} {
        error "the band must be positive"
    }
    lassign [levels $times $inputs $outputs $finals $tolerance_fraction] pieces tolerance span
    set high [tcl::mathfunc::max {*}[lmap piece $pieces {lindex $piece 2}]]
    set steps {}
    set previous {}
    foreach piece $pieces {
        lassign $piece first last level final
        if {$previous ne ""} {
            lassign $previous previous_last previous_level previous_final
            if {abs($previous_level - $high) <= $tolerance} {
                set input_step [expr {$level - $previous_level}]
                set output_step [expr {$final - $previous_final}]
                measure::check_step $input_step $output_step $gain
                set edge_time [lindex $times $previous_last]
                set settled_time $edge_time
                for {set index $last} {$index > $previous_last} {incr index -1} {
                    if {abs([lindex $outputs $index] - $final) > $band} {
                        set settled_time [lindex $times [expr {min($index + 1, $last)}]]
                        break
                    }
                }
                set last_time [lindex $times $last]
                if {$last_time - $settled_time < $hold} {
                    error [format "step at %.4g s is undecided: in band for only %.3g s before the data ends" \
                        $edge_time [expr {$last_time - $settled_time}]]
                }
                lappend steps [list $edge_time $input_step $output_step [expr {$settled_time - $edge_time}]]
            }
        }
        set previous [list $last $level $final]
    }
    if {[llength $steps] == 0} {
        error "no step leaves the highest input level"
    }
    return [dict create worst [worst_of $steps] steps $steps]
}

# Largest fourth field of a list of steps.
proc steps::worst_of {steps} {
    set worst 0.0
    foreach step $steps {
        set worst [expr {max($worst, [lindex $step 3])}]
    }
    return $worst
}
