#!/usr/bin/env tclsh
# Parameters of the real-number model from block runs at the corner, and its calibrated code against the transistors'.
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] modelfit.tcl]

set root [pwd]
set folder $env(SIGNOFF_DIR)

# column currents during the transistors' and the model's calibrations, uA
set injections {-0.4 -0.2 0 0.2 0.4}
set columns 256
set dark_level_ua 5.0
set parallel 2

# DECKS

# A template of benches/model with the header and the cells in front. Each
# include under $ROOT is typed in, less the elements named in replaced,
# which the template itself defines anew.
proc write_deck {name header {front {}} {replaced {}}} {
    global root folder env
    set channel [open [file join $root benches model $name.sp]]
    set lines [split [read $channel] \n]
    close $channel

    set result [list [lindex $lines 0] ".include $header" ".include $env(SIGNOFF_NETLIST)"]
    lappend result {*}$front
    set found [dict create]
    foreach line [lrange $lines 1 end] {
        if {![regexp {^\.include\s+\$ROOT/(\S+)\s*$} $line -> path]} {
            lappend result [string map [list {$ROOT} $root] $line]
            continue
        }
        set dropping 0
        foreach included [deck::expand $root [file join $root $path]] {
            set first [string tolower [lindex [regexp -all -inline {\S+} $included] 0]]
            if {$first in $replaced} {
                dict incr found $first
                set dropping 1
                continue
            }
            if {$dropping && [string index $included 0] eq "+"} continue
            set dropping 0
            lappend result $included
        }
    }
    foreach element $replaced {
        if {![dict exists $found $element] || [dict get $found $element] != 1} {
            error "$name: the included circuit must hold $element exactly once"
        }
    }

    set channel [open [file join $folder $name.sp] w]
    puts $channel [join $result \n]
    close $channel
}

# The header with mismatch on and without its seed, so that setseed and
# reset in a deck draw a reproducible sample before each analysis.
proc write_mismatch_header {path} {
    global env
    set channel [open $env(SIGNOFF_HEADER)]
    set lines [split [read $channel] \n]
    close $channel
    set result {}
    set switches 0
    foreach line $lines {
        if {[regexp -nocase {^\.param\s+MC_MM_SWITCH\s*=} $line]} {
            lappend result ".param MC_MM_SWITCH=1"
            incr switches
        } elseif {![regexp -nocase {^\.option\s+seed\s*=} $line]} {
            lappend result $line
        }
    }
    if {$switches != 1} {
        error "$env(SIGNOFF_HEADER) sets MC_MM_SWITCH $switches times"
    }
    set channel [open $path w]
    puts $channel [join $result \n]
    close $channel
}

# RUNS

# Runs the decks, at most $parallel at once, each as ngspice in the folder.
# A deck that exits non-zero or prints an error line fails the command once
# the others have finished.
proc run_decks {names} {
    global folder parallel
    set waiting $names
    set running {}
    set failures {}
    set outputs [dict create]
    while {[llength $waiting] > 0 || [llength $running] > 0} {
        while {[llength $running] < $parallel && [llength $waiting] > 0} {
            set name [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            file delete [file join $folder $name.status]
            exec sh -c "cd [list $folder] && stdbuf -oL ngspice -b $name.sp > $name.log 2> $name.err;\
                echo \$? > $name.status" &
            lappend running $name
        }
        after 250
        foreach name $running {
            set status_path [file join $folder $name.status]
            if {![file exists $status_path] || [file size $status_path] == 0} continue
            set running [lsearch -all -inline -not -exact $running $name]
            if {[catch {dict set outputs $name [check_run $name]} message]} {
                lappend failures $message
            }
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
    return $outputs
}

proc check_run {name} {
    global folder
    set channel [open [file join $folder $name.status]]
    set status [string trim [read $channel]]
    close $channel
    if {$status ne "0"} {
        error "$name.sp: ngspice exited with $status (see $name.err)"
    }
    return [deck::check [file join $folder $name.sp]]
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Lines "word number number ..." of a run's output, as a list of number lists.
proc tagged_rows {text tag width} {
    set rows {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne $tag} continue
        set numbers [lrange $fields 1 end]
        if {[llength $numbers] != $width} {
            error "'$tag' line does not hold $width numbers: $line"
        }
        foreach number $numbers {
            if {![string is double -strict $number] || [string match -nocase *n* $number]} {
                error "'$tag' line holds a value that is no number: $line"
            }
        }
        lappend rows $numbers
    }
    return $rows
}

# A SPICE value with its scale suffix, such as 100meg.
proc spice_number {text} {
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
        error "not a SPICE number: $text"
    }
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$mantissa * $scale}]
}

# Standard normal draws from Tcl's seeded generator, by Box and Muller.
proc normal_draws {count seed} {
    expr {srand($seed)}
    set draws {}
    set pi 3.141592653589793
    while {[llength $draws] < $count} {
        set u1 [expr {1.0 - rand()}]
        set u2 [expr {rand()}]
        lappend draws [expr {sqrt(-2.0 * log($u1)) * cos(2.0 * $pi * $u2)}]
    }
    return $draws
}

# MAIN
if {[catch {
    deck::init $folder
    cd $folder
    set corner "$env(SIGNOFF_CORNER) ($env(SIGNOFF_PROCESS), $env(SIGNOFF_VDD) V, $env(SIGNOFF_TEMP) C)"
    set nominal $env(SIGNOFF_HEADER)
    set mismatch [file join $folder header_mismatch.spice]
    write_mismatch_header $mismatch

    # BLOCK RUNS AND TRANSISTOR CALIBRATIONS
    set front {}
    foreach current $injections index [lsearch -all $injections *] {
        lappend front ".param inject$index=${current}u"
    }
    write_deck dac $nominal
    write_deck comparator $nominal
    set outputs [run_decks {dac comparator}]

    # The mismatch samples start from the nominal operating point, which
    # spares them gmin stepping and about a third of their time.
    set nodesets {}
    foreach row [split [read_file blocks_nodes.txt] \n] {
        if {[regexp {^\s*([^\s#]+)\s*=\s*(\S+)\s*$} $row -> node value]} {
            lappend nodesets ".nodeset v($node)=$value"
        }
    }
    if {[llength $nodesets] < 100} {
        error "blocks_nodes.txt: [llength $nodesets] node voltages from dac.sp"
    }
    write_deck cal $nominal $front {irow vstart}
    write_deck columns $mismatch $nodesets
    write_deck dc $nominal
    write_deck ac $nominal
    write_deck comparator_mismatch $mismatch
    set outputs [dict merge $outputs [run_decks {cal columns dc ac comparator_mismatch}]]

    # DAC
    set steps [tagged_rows [dict get $outputs dac] dac_step 4]
    if {[llength $steps] != 64} {
        error "dac.sp: [llength $steps] codes, expected 64"
    }
    foreach step $steps code [lsearch -all $steps *] {
        if {[lindex $step 0] != $code} {
            error "dac.sp: code [lindex $step 0] in place of $code"
        }
    }
    set dac_ua [lmap step $steps {lindex $step 1}]
    set lsb_ua [expr {([lindex $dac_ua 63] - [lindex $dac_ua 0]) / 63.0}]
    set deviations [lmap current $dac_ua code [lsearch -all $dac_ua *] {
        expr {$current - $lsb_ua * ($code - 31.5)}
    }]
    set dac32_ua [lindex $dac_ua 32]
    lassign [lindex $steps 0] code0 dac0_ua load0_ua load0_v
    lassign [lindex $steps 63] code63 dac63_ua load63_ua load63_v
    set load_kohm [expr {($load63_v - $load0_v) / ($load63_ua - $load0_ua) * 1e3}]

    # COMPARATOR
    set comparator [measure::figures [dict get $outputs comparator] {sink_na trip_mv}]
    set sink_ua [expr {[dict get $comparator sink_na] / 1e3}]
    set trip_mv [dict get $comparator trip_mv]
    set samples [dict get $outputs comparator_mismatch]
    if {[regexp -line {^sample \d+ no single trip.*$} $samples line]} {
        error "comparator_mismatch.sp: $line"
    }
    set trips [lmap row [tagged_rows $samples sample 2] {lindex $row 1}]
    if {[llength $trips] != 8} {
        error "comparator_mismatch.sp: [llength $trips] trip points, expected 8"
    }
    set trip_sigma_mv [modelfit::sigma $trips]

    # AMPLIFIER, DC
    set dc [measure::figures [dict get $outputs dc] \
        {read_load_ua read_drawn_ua cal_load_ua cal_drawn_ua cal_branch_ua}]
    set transfer [measure::read_columns dc_transfer.txt]
    if {[llength $transfer] != 21} {
        error "dc_transfer.txt: [llength $transfer] points, expected 21"
    }
    set xs [lmap row $transfer {expr {[lindex $row 1] * 1e6}}]
    set ys [lmap row $transfer {expr {[lindex $row 2] * 1e6}}]
    set branch [dict get $dc cal_branch_ua]
    set quiescent_ua [expr {sqrt($branch * ($branch - [dict get $dc cal_drawn_ua]))}]
    lassign [modelfit::fit_transfer $xs $ys $quiescent_ua] constant gain half_difference fit_worst
    set half_ratio [expr {($gain + $half_difference) / ($gain - $half_difference)}]
    set residual_ua [expr {$constant - $dac32_ua + $sink_ua}]
    set read_input [modelfit::invert_transfer [expr {[dict get $dc read_load_ua] - $dac32_ua}] \
        $residual_ua $gain $half_difference $quiescent_ua]
    set dark_error_ua [expr {[dict get $dc read_drawn_ua] - $dark_level_ua - $read_input}]

    # AMPLIFIER, AC
    set response [measure::read_columns ac_response.txt]
    set response [lmap row $response {list [lindex $row 0] [lindex $row end-1]}]
    lassign [modelfit::fit_poles $response] natural_mhz quality edge3_mhz edge6_mhz

    # COLUMNS
    set column_rows [tagged_rows [dict get $outputs columns] column 5]
    if {[llength $column_rows] != $columns} {
        error "columns.sp: [llength $column_rows] columns, expected $columns"
    }
    set draws [normal_draws $columns 1]
    set column_lines {}
    foreach row $column_rows draw $draws index [lsearch -all $column_rows *] {
        lassign $row number load dark branch drawn
        if {$number != $index + 1} {
            error "columns.sp: column $number in place of [expr {$index + 1}]"
        }
        set x [expr {$drawn - $dark}]
        set lower [expr {$branch - $x}]
        if {$branch <= 0 || $lower <= 0} {
            error "columns.sp: column $number has a branch without current"
        }
        set sum [expr {$branch + $lower}]
        set difference [expr {($load - $dac32_ua - $residual_ua - $gain * $x) / $sum}]
        lappend column_lines [format "%d %.6f %.5f %.5f %.4f" $index \
            [expr {($gain + $difference) / ($gain - $difference)}] \
            [expr {sqrt($branch * $lower)}] [expr {$dark - $dark_level_ua}] \
            [expr {$trip_mv + $trip_sigma_mv * $draw}]]
    }

    # TRANSISTOR CALIBRATIONS
    set shunt_ohm {}
    foreach line [deck::expand $root [file join $root benches cal_circuit.spice]] {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $fields 0] eq "rrow"} {
            lappend shunt_ohm [spice_number [lindex $fields 3]]
        }
    }
    if {[llength $shunt_ohm] != 1} {
        error "benches/cal_circuit.spice must hold one rrow"
    }
    set names {}
    foreach index [lsearch -all $injections *] {
        lappend names case_code_$index case_done_$index case_column_v_$index
    }
    set cal [measure::figures [dict get $outputs cal] $names]
    set transistor_codes {}
    set case_currents {}
    foreach current $injections index [lsearch -all $injections *] {
        if {[dict get $cal case_done_$index] != 1} {
            error "cal.sp: calibration $index did not finish"
        }
        lappend transistor_codes [expr {round([dict get $cal case_code_$index])}]
        lappend case_currents [expr {$current + [dict get $cal case_column_v_$index] / $shunt_ohm * 1e6}]
    }

    # PARAMETER FILES
    set header "# generated by scripts/model.tcl in the model bench's run at corner $corner"
    set lines [list $header]
    lappend lines \
        "# dc.sp, least-squares slope over -5 to +5 uA in calibration mode (worst residual [format %.1f [expr {$fit_worst * 1e3}]] nA)" \
        [format "gain %.6f" $gain] \
        "# dc.sp, same fit, (gain + half difference) / (gain - half difference), the halves' branch currents from vddi" \
        [format "half_ratio %.6f" $half_ratio] \
        "# dc.sp, operating point at zero input, sqrt(upper branch x lower branch), upper branch from vddi" \
        [format "quiescent_ua %.5f" $quiescent_ua] \
        "# dc.sp, the fit's constant less the DAC at code 32 (dac.sp) plus the comparator's sink (comparator.sp)" \
        [format "offset_residual_ua %.5f" $residual_ua] \
        "# dc.sp, read-mode operating point with the pixel at the dark level, through the fitted transfer" \
        [format "dark_error_ua %.5f" $dark_error_ua] \
        "# ac.sp, two poles through the -3 dB point ([format %.3f $edge3_mhz] MHz) and the -6 dB point ([format %.3f $edge6_mhz] MHz)" \
        [format "pole_natural_mhz %.4f" $natural_mhz] \
        [format "pole_quality %.4f" $quality] \
        "# dac.sp, (code 63 - code 0) / 63, DAC driven directly with out through the load" \
        [format "dac_lsb_ua %.6f" $lsb_ua] \
        "# dac.sp, change of out over change of load current between codes 0 and 63" \
        [format "load_kohm %.4f" $load_kohm] \
        "# comparator.sp, out - vmid halfway between the last low and the first high decision on a 0.125 mV ramp" \
        [format "comparator_trip_mv %.4f" $trip_mv] \
        "# comparator.sp, current into inp while cal is high, before the first strobe" \
        [format "comparator_sink_ua %.6f" $sink_ua] \
        "# dac.sp, each code's current less dac_lsb_ua x (code - 31.5)"
    foreach deviation $deviations code [lsearch -all $deviations *] {
        lappend lines [format "dac_deviation_ua_%02d %.6f" $code $deviation]
    }
    set channel [open model_params.txt w]
    puts $channel [join $lines \n]
    close $channel

    set lines [list $header \
        "# columns.sp, column k is mismatch sample k (setseed k) of bank, column bias, dark source, amplifier and DAC" \
        "# half_ratio and quiescent_ua from its read-mode operating point, dark_error_ua from the dark source's sense" \
        "# comparator_trip_mv drawn from the normal law with the trip point of comparator.sp and the sigma of" \
        "# [format %.3f $trip_sigma_mv] mV over the 8 samples of comparator_mismatch.sp, column k taking draw k from seed 1" \
        "# column half_ratio quiescent_ua dark_error_ua comparator_trip_mv"]
    lappend lines {*}$column_lines
    set channel [open model_columns.txt w]
    puts $channel [join $lines \n]
    close $channel

    set channel [open model_cases.txt w]
    puts $channel "# injected column current plus that of the cal circuit's rrow, uA, from cal.sp"
    puts $channel [join [lmap current $case_currents {format %.6f $current}] \n]
    close $channel

    # MODEL CALIBRATIONS
    exec iverilog -g2012 -o model.vvp [file join $root rtl trim_sar.sv] \
        [file join $root model channel_model.sv] [file join $root benches model calibration.sv] \
        > icarus_compile.log 2>@1
    if {[catch {exec vvp -n model.vvp +model_params=model_params.txt +model_columns=model_columns.txt \
            +model_cases=model_cases.txt > icarus.log 2>@1} message]} {
        error "Icarus run failed: $message (see icarus.log)"
    }
    set icarus [read_file icarus.log]
    if {[regexp -line {^(FATAL|ERROR|VVP ERROR|Error).*$} $icarus line]} {
        error "Icarus: $line"
    }
    set model_codes {}
    foreach line [split $icarus \n] {
        if {[regexp {^case (\d+) current_ua \S+ code (\d+)$} $line -> index code]} {
            lappend model_codes $code
        }
    }
    if {[llength $model_codes] != [llength $injections]} {
        error "Icarus: [llength $model_codes] calibrations of the nominal model, expected [llength $injections]"
    }
    set frame [dict create]
    foreach line [split $icarus \n] {
        if {[regexp {^column (\d+) code (\d+) done (\d) before_ua (\S+) after_ua (\S+)$} $line \
                -> index code done first last]} {
            if {$done != 1} {
                error "Icarus: column $index did not finish its calibration"
            }
            if {[dict exists $frame $index]} {
                error "Icarus: column $index calibrated twice"
            }
            dict set frame $index [list $code $first $last]
        }
    }
    if {[dict size $frame] != $columns} {
        error "Icarus: [dict size $frame] columns, expected $columns"
    }
    set before {}
    set after {}
    set lines [list "# generated by scripts/model.tcl, the model's frame at corner $corner" \
        "# column code before_ua after_ua"]
    foreach index [lsort -integer [dict keys $frame]] {
        lassign [dict get $frame $index] code first last
        lappend before $first
        lappend after $last
        lappend lines "$index $code $first $last"
    }
    set channel [open frame.txt w]
    puts $channel [join $lines \n]
    close $channel
} message]} {
    puts stderr "model: $message"
    exit 1
}

# FIGURES
foreach transistor $transistor_codes model $model_codes index [lsearch -all $model_codes *] {
    puts "code_transistor_$index = $transistor"
    puts "code_model_$index = $model"
}
puts "code_error = [modelfit::code_error $transistor_codes $model_codes]"
puts [format "fpn_before_ua = %.4f" [modelfit::rms $before]]
puts [format "fpn_after_ua = %.4f" [modelfit::rms $after]]
