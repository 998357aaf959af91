package provide measure 1.0

namespace eval measure {
    namespace export read_columns linefit settle
}

# WAVEFORM FILES

# Reads whitespace-separated numeric rows (ngspice wrdata). Lines starting
# with # are comments. A row that does not parse, or whose width differs
# from the first, is an error, not a skip.
proc measure::read_columns {path} {
    if {![file readable $path]} {
        error "no readable waveform file $path"
    }
    set channel [open $path r]
    set rows {}
    set width -1
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        foreach field $fields {
            if {![string is double -strict $field]} {
                close $channel
                error "$path:$number: not a number: $field"
            }
        }
        if {$width < 0} {
            set width [llength $fields]
        } elseif {[llength $fields] != $width} {
            close $channel
            error "$path:$number: [llength $fields] columns, expected $width"
        }
        lappend rows $fields
    }
    close $channel
    if {[llength $rows] == 0} {
        error "$path: no data"
    }
    return $rows
}

proc measure::column {rows index} {
    if {$index >= [llength [lindex $rows 0]]} {
        error "column $index missing, rows have [llength [lindex $rows 0]]"
    }
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

# LINE FIT

# Least-squares line through (x, y). Returns a dict with slope, intercept
# and the largest deviation from the line as a percentage of full_scale.
proc measure::linefit {xs ys full_scale} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "x and y differ in length"
    }
    if {$count < 3} {
        error "line fit needs at least 3 points, got $count"
    }
    if {$full_scale <= 0} {
        error "full scale must be positive"
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach x $xs y $ys {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set dx [expr {$x - $mean_x}]
        set sxx [expr {$sxx + $dx * $dx}]
        set sxy [expr {$sxy + $dx * ($y - $mean_y)}]
    }
    if {$sxx == 0.0} {
        error "line fit needs more than one distinct x"
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$mean_y - $slope * $mean_x}]
    set worst 0.0
    foreach x $xs y $ys {
        set deviation [expr {abs($y - ($intercept + $slope * $x))}]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }
    return [dict create slope $slope intercept $intercept \
        deviation_pct [expr {100.0 * $worst / $full_scale}]]
}

# Columns of one waveform: equal lengths of at least 10 samples, and time
# that increases from sample to sample.
proc measure::check_columns {what times args} {
    set count [llength $times]
    set equal [expr {$count >= 10}]
    foreach column $args {
        if {[llength $column] != $count} {set equal 0}
    }
    if {!$equal} {
        error "$what needs equal time, input and output columns of at least 10 samples"
    }
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $times $index] <= [lindex $times [expr {$index - 1}]]} {
            error "time does not increase at sample $index"
        }
    }
}

# An output step must follow gain times its input step in sign and be at
# least half of it, so that a dead or inverted channel cannot pass.
proc measure::check_step {input_step output_step gain} {
    if {$output_step * $input_step * $gain <= 0} {
        error [format "output step %.4g has the wrong sign for input step %.4g" \
            $output_step $input_step]
    }
    if {abs($output_step) < 0.5 * abs($gain * $input_step)} {
        error [format "output step %.4g is under half of %g times the input step %.4g" \
            $output_step $gain $input_step]
    }
}

# SETTLING

# Splits a piecewise-constant input into plateaus. A sample joins the
# current plateau while it stays within tolerance of the plateau's first
# settled value; the samples of an edge belong to no plateau.
proc measure::plateaus {times inputs tolerance} {
    set result {}
    set start_index 0
    set level [lindex $inputs 0]
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set value [lindex $inputs $index]
        if {abs($value - $level) <= $tolerance} continue
        lappend result [list $start_index [expr {$index - 1}] $level]
        # skip the edge: wait until two successive samples agree
        while {$index + 1 < $count &&
               abs([lindex $inputs [expr {$index + 1}]] - [lindex $inputs $index]) > $tolerance / 4.0} {
            incr index
        }
        set start_index $index
        set level [lindex $inputs $index]
    }
    lappend result [list $start_index [expr {$count - 1}] $level]
    return $result
}

# Settling time of the output after each input step, to band (a fraction
# of the output step) about the output's final value on that plateau. The
# final value comes from finals, {input_level output} pairs from operating
# points, when they are given, and is otherwise the mean over the plateau's
# last tail fraction. With track set, the target also follows gain times
# the input's change since that tail, so that a drifting source does not
# count as unsettled.
#
# The residual of a step is how far its output still is from settled at
# the end of the plateau, as a share of the band. Against finals it is the
# largest deviation over the tail. Otherwise, with a lookback, it is the
# change of the deviation between the tail and an equal window lookback
# seconds earlier, which bounds a tail whose time constant is up to 1.44
# times the lookback.
#
# The output must stay in band for at least hold seconds before the plateau
# ends, or the step is undecided and the measure fails. A step whose output
# is under half of gain times its input step, or of the wrong sign, fails
# too, so a dead or inverted channel cannot pass.
proc measure::settle {times inputs outputs args} {
    set options [dict merge {band 1e-3 gain 8.0 hold 50e-9 tail 0.1 tolerance_fraction 0.02
        from {} finals {} track 0 lookback {}} $args]
    dict with options {}
    if {$from ne ""} {
        set first [lsearch -sorted -real -bisect $times $from]
        if {$first < 0 || [lindex $times $first] < $from} {
            incr first
        }
        set times [lrange $times $first end]
        set inputs [lrange $inputs $first end]
        set outputs [lrange $outputs $first end]
    }
    set count [llength $times]
    check_columns settling $times $inputs $outputs
    set low [tcl::mathfunc::min {*}$inputs]
    set high [tcl::mathfunc::max {*}$inputs]
    set span [expr {$high - $low}]
    if {$span <= 0} {
        error "the input has no step"
    }
    set tolerance [expr {$tolerance_fraction * $span}]
    set pieces [plateaus $times $inputs $tolerance]
    if {[llength $pieces] < 2} {
        error "the input has no step"
    }
    if {$track && [llength $finals] > 0} {
        error "a tracked target and given final values exclude each other"
    }
    foreach pair $finals {
        if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]] ||
                ![string is double -strict [lindex $pair 1]]} {
            error "a final value must be an input level and an output: $pair"
        }
    }

    # deviation from the target, sample by sample
    set deviations {}
    foreach input $inputs output $outputs {
        lappend deviations [expr {$track ? $output - $gain * $input : $output}]
    }

    set previous_final {}
    set previous_level {}
    set steps {}
    foreach piece $pieces {
        lassign $piece first last level
        set first_time [lindex $times $first]
        set last_time [lindex $times $last]
        set tail_length [expr {$tail * ($last_time - $first_time)}]
        lassign [window_mean $times $outputs $first $last $last_time $tail_length] final tail_from
        set reference [lindex [window_mean $times $deviations $first $last $last_time $tail_length] 0]
        if {[llength $finals] > 0} {
            set final [final_for $finals $level $tolerance]
            set reference $final
        }
        if {$previous_final ne ""} {
            set input_step [expr {$level - $previous_level}]
            set output_step [expr {$final - $previous_final}]
            check_step $input_step $output_step $gain
            # the step starts at the last sample of the previous plateau
            set edge_time [lindex $times [expr {$edge_from - 1}]]
            set limit [expr {$band * abs($output_step)}]
            set settled_time {}
            for {set index $last} {$index >= $edge_from} {incr index -1} {
                if {abs([lindex $deviations $index] - $reference) > $limit} {
                    set settled_time [lindex $times [expr {min($index + 1, $last)}]]
                    break
                }
            }
            if {$settled_time eq ""} {
                set settled_time $edge_time
            }
            if {$last_time - $settled_time < $hold} {
                error [format "step at %.4g s is undecided: in band for only %.3g s before the data ends" \
                    $edge_time [expr {$last_time - $settled_time}]]
            }

            set residual {}
            if {[llength $finals] > 0} {
                set residual 0.0
                for {set index $last} {$index >= $tail_from} {incr index -1} {
                    set residual [expr {max($residual, abs([lindex $outputs $index] - $final))}]
                }
            } elseif {$lookback ne ""} {
                set earlier_end [expr {$last_time - $lookback}]
                if {$earlier_end - $tail_length < $first_time} {
                    error [format "plateau at %.4g s is too short to look back %.3g s" $first_time $lookback]
                }
                set earlier_last [lsearch -sorted -real -bisect $times $earlier_end]
                set earlier [lindex [window_mean $times $deviations $first $earlier_last $earlier_end $tail_length] 0]
                set residual [expr {abs($reference - $earlier)}]
            }
            if {$residual ne ""} {
                set residual [expr {$residual / $limit}]
            }
            lappend steps [list $edge_time [expr {$settled_time - $edge_time}] $input_step $output_step $residual]
        }
        set previous_final $final
        set previous_level $level
        set edge_from [expr {$last + 1}]
    }
    set worst 0.0
    set worst_residual {}
    foreach step $steps {
        set worst [expr {max($worst, [lindex $step 1])}]
        set residual [lindex $step 4]
        if {$residual ne "" && ($worst_residual eq "" || $residual > $worst_residual)} {
            set worst_residual $residual
        }
    }
    return [dict create worst $worst steps $steps residual $worst_residual]
}

# Mean of values over the window of the given length that ends at end_time,
# within samples first to last; at least three samples are taken. Returns
# the mean and the index of the window's first sample.
proc measure::window_mean {times values first last end_time length} {
    set sum 0.0
    set samples 0
    set index $last
    for {} {$index >= $first} {incr index -1} {
        if {[lindex $times $index] < $end_time - $length && $samples >= 3} break
        set sum [expr {$sum + [lindex $values $index]}]
        incr samples
    }
    return [list [expr {$sum / $samples}] [expr {$index + 1}]]
}

# The final output for an input level, from {level output} pairs. Exactly
# one pair must lie within tolerance of the level.
proc measure::final_for {finals level tolerance} {
    set found {}
    foreach pair $finals {
        lassign $pair final_level output
        if {abs($final_level - $level) <= $tolerance} {
            lappend found $output
        }
    }
    if {[llength $found] != 1} {
        error [format "%d final values for input level %.4g, expected one" [llength $found] $level]
    }
    return [lindex $found 0]
}

# DISTURBANCE

# Largest distance of a quiet output from its value before each step of a
# stepping input, from after seconds past the edge until the next edge. The
# value before a step is the mean over the last tail fraction of the
# previous plateau. Returns a dict with worst and a list of steps, each
# {edge distance}.
proc measure::disturbance {times inputs outputs args} {
    set options [dict merge {after 300e-9 tail 0.1 tolerance_fraction 0.02} $args]
    dict with options {}
    check_columns "the disturbance" $times $inputs $outputs
    set span [expr {[tcl::mathfunc::max {*}$inputs] - [tcl::mathfunc::min {*}$inputs]}]
    if {$span <= 0} {
        error "the input has no step"
    }
    set pieces [plateaus $times $inputs [expr {$tolerance_fraction * $span}]]
    if {[llength $pieces] < 2} {
        error "the input has no step"
    }

    set worst {}
    set steps {}
    set before {}
    foreach piece $pieces {
        lassign $piece first last
        set first_time [lindex $times $first]
        set last_time [lindex $times $last]
        if {$before ne ""} {
            set edge_time [lindex $times [expr {$edge_from - 1}]]
            if {$last_time < $edge_time + $after} {
                error [format "the plateau after the step at %.4g s ends before %.4g s" $edge_time $after]
            }
            set distance 0.0
            for {set index $edge_from} {$index <= $last} {incr index} {
                if {[lindex $times $index] < $edge_time + $after} continue
                set distance [expr {max($distance, abs([lindex $outputs $index] - $before))}]
            }
            lappend steps [list $edge_time $distance]
            if {$worst eq "" || $distance > $worst} {
                set worst $distance
            }
        }
        set before [lindex [window_mean $times $outputs $first $last $last_time \
            [expr {$tail * ($last_time - $first_time)}]] 0]
        set edge_from [expr {$last + 1}]
    }
    return [dict create worst $worst steps $steps]
}

# FIGURES

# Reads the "name = number" lines that a deck prints. Each name asked for
# must appear with a number; the last value printed under a name counts.
proc measure::figures {text names} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    set result {}
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no line '$name = number' was printed"
        }
        set value [dict get $found $name]
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$name is not a number: $value"
        }
        dict set result $name $value
    }
    return $result
}
