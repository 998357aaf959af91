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
# final value is the mean over the plateau's last tail fraction, and the
# output must stay in band for at least hold seconds before the plateau
# ends, or the step is undecided and the measure fails. A step whose output
# is under half of gain times its input step, or of the wrong sign, fails
# too, so a dead or inverted channel cannot pass.
proc measure::settle {times inputs outputs args} {
    set options [dict merge {band 1e-3 gain 8.0 hold 50e-9 tail 0.1 tolerance_fraction 0.02 from {}} $args]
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
    if {$count < 10 || [llength $inputs] != $count || [llength $outputs] != $count} {
        error "settling needs equal time, input and output columns of at least 10 samples"
    }
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $times $index] <= [lindex $times [expr {$index - 1}]]} {
            error "time does not increase at sample $index"
        }
    }
    set low [tcl::mathfunc::min {*}$inputs]
    set high [tcl::mathfunc::max {*}$inputs]
    set span [expr {$high - $low}]
    if {$span <= 0} {
        error "the input has no step"
    }
    set pieces [plateaus $times $inputs [expr {$tolerance_fraction * $span}]]
    if {[llength $pieces] < 2} {
        error "the input has no step"
    }

    set previous_final {}
    set previous_level {}
    set steps {}
    foreach piece $pieces {
        lassign $piece first last level
        set first_time [lindex $times $first]
        set last_time [lindex $times $last]
        set tail_start [expr {$last_time - $tail * ($last_time - $first_time)}]
        set sum 0.0
        set samples 0
        for {set index $last} {$index >= $first} {incr index -1} {
            if {[lindex $times $index] < $tail_start && $samples >= 3} break
            set sum [expr {$sum + [lindex $outputs $index]}]
            incr samples
        }
        set final [expr {$sum / $samples}]
        if {$previous_final ne ""} {
            set input_step [expr {$level - $previous_level}]
            set output_step [expr {$final - $previous_final}]
            if {$output_step * $input_step * $gain <= 0} {
                error [format "output step %.4g has the wrong sign for input step %.4g" \
                    $output_step $input_step]
            }
            if {abs($output_step) < 0.5 * abs($gain * $input_step)} {
                error [format "output step %.4g is under half of %g times the input step %.4g" \
                    $output_step $gain $input_step]
            }
            # the step starts at the last sample of the previous plateau
            set edge_time [lindex $times [expr {$edge_from - 1}]]
            set limit [expr {$band * abs($output_step)}]
            set settled_time {}
            for {set index $last} {$index >= $edge_from} {incr index -1} {
                if {abs([lindex $outputs $index] - $final) > $limit} {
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
            lappend steps [list $edge_time [expr {$settled_time - $edge_time}] $input_step $output_step]
        }
        set previous_final $final
        set previous_level $level
        set edge_from [expr {$last + 1}]
    }
    set worst 0.0
    foreach step $steps {
        if {[lindex $step 1] > $worst} {
            set worst [lindex $step 1]
        }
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
