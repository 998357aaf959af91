#!/usr/bin/env tclsh
# Writes doc/datasheet.md and its plots from the spec folders of the sign-off runs.
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] options.tcl]
package require csv

set options [options::parse $argv {
    spec build/signoff/channel/spec
    amp build/signoff/amp/spec
    out doc/datasheet.md
    plots doc/plots
    work build/datasheet
}]
dict with options {}
set corners {tt ss_hot ss_cold ff_cold sf_cold}

# CONFIGURATION
# Reads the [[spec]] and [[goal]] tables of a configuration and the files it
# includes. Only the plain keys that the datasheet needs are read.
proc read_rows {path} {
    set channel [open $path r]
    set rows {}
    set current {}
    set kind ""
    while {[gets $channel line] >= 0} {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[?([a-z_.]+)\]?\]$} $line -> table]} {
            if {$kind in {spec goal}} {lappend rows [dict set current kind $kind]}
            set kind $table
            set current {}
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            close $channel
            error "$path: can't read line: $line"
        }
        if {$kind eq "" && $key eq "include"} {
            set rows [concat $rows [read_rows [string trim $value \"]]]
            continue
        }
        if {[string index $value 0] eq "\""} {
            set value [string range $value 1 end-1]
        }
        dict set current $key $value
    }
    if {$kind in {spec goal}} {lappend rows [dict set current kind $kind]}
    close $channel
    return $rows
}

# SIGN-OFF OUTPUT
proc read_values {path} {
    if {![file readable $path]} {error "no values file $path"}
    set channel [open $path r]
    gets $channel header
    if {$header ne "row,where,value,unit,netlist"} {
        close $channel
        error "$path: unexpected header $header"
    }
    set values {}
    while {[gets $channel line] >= 0} {
        set fields [csv::split $line]
        if {[llength $fields] < 5} {
            close $channel
            error "$path: can't read line: $line"
        }
        lassign $fields row where value
        if {![string is double -strict $value]} {
            close $channel
            error "$path: not a number in line: $line"
        }
        dict lappend values $row [list $where $value [lindex $fields end]]
    }
    close $channel
    return $values
}

proc read_table {path} {
    if {![file readable $path]} {error "no table $path"}
    set channel [open $path r]
    set table {}
    while {[gets $channel line] >= 0} {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[llength $cells] != 8 || [lindex $cells 0] in {Row ---}} continue
        dict set table [lindex $cells 0] [list limit [lindex $cells 1] status [lindex $cells 7]]
    }
    close $channel
    if {[dict size $table] == 0} {error "$path: no rows"}
    return $table
}

proc read_pending {path} {
    set channel [open $path r]
    set pending {}
    while {[gets $channel line] >= 0} {
        if {[regexp {^(\S+)\s+(.*)$} $line -> key reason]} {dict set pending $key $reason}
    }
    close $channel
    return $pending
}

# FIGURES
proc number {value} {
    if {$value eq ""} {return ""}
    return [format %.3g $value]
}

proc source_of {figure netlist} {
    set bench [lindex [split $figure .] 0]
    if {$netlist eq "layout"} {return "extracted"}
    switch -- $bench {
        model {return "model"}
        logic {return "model (RTL in Icarus)"}
        flow {return "extracted (routed logic)"}
        comparator - shifters - dac - dac_steps - sar {return "schematic"}
        default {return "schematic, amp extracted"}
    }
}

# signoff words every row of a configuration of kind models as judged on the
# schematic; the status names what was simulated instead.
proc status_of {status source} {
    if {![regsub { on the schematic} $status {} status]} {return $status}
    switch -glob -- $source {
        model* {return "$status on the model"}
        "schematic, amp extracted" {return "$status on the extracted amplifier"}
        extracted* {return "$status on the extracted layout"}
        default {return "$status on the schematic"}
    }
}

# The supply bench's split between the bank and one column, at tt.
proc supply_split {spec} {
    set names {idd_ua {one column with a bank of its own} bank_ua {the bank, with 64 columns attached}
        column_ua {one column} column_share_ua {one column with a 64th of its bank}
        idd_cal_ua {one column with a bank of its own, while calibrating}
        idd_cal_strobe_low_ua {the same, with strobe held low}
        column_cal_ua {one column, while calibrating}}
    set path {}
    foreach file {command.log run.log} {
        set candidate [file join $spec supply tt $file]
        if {[file readable $candidate]} {set path $candidate; break}
    }
    if {$path eq ""} {error "no supply run at tt in $spec"}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {"| part | uA at tt |" "|---|---|"}
    dict for {name about} $names {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            error "$path: no number for $name"
        }
        lappend lines "| $about | [format %.1f $value] |"
    }
    return [join $lines \n]
}

proc limit_of {row} {
    set parts {}
    if {[dict exists $row min]} {lappend parts "min [dict get $row min]"}
    if {[dict exists $row max]} {lappend parts "max [dict get $row max]"}
    if {[dict exists $row statistic]} {lappend parts "([dict get $row statistic])"}
    return [join $parts ", "]
}

proc conditions_of {entries} {
    set corners {}
    set samples 0
    foreach entry $entries {
        set where [lindex $entry 0]
        if {[regexp {^(\S+) sample} $where]} {incr samples} else {lappend corners [lindex [split $where ,] 0]}
    }
    set parts {}
    set corners [lsort -unique $corners]
    if {[llength $corners] == 5} {
        lappend parts "5 corners"
    } elseif {[llength $corners] > 0} {
        lappend parts [join $corners " "]
    }
    if {$samples > 0} {lappend parts "$samples samples at tt"}
    return [join $parts ", "]
}

# A figure that no row reads, as the bench printed it at each corner.
proc printed_values {figure} {
    global spec corners
    if {![regexp {^([a-z_]+)\.([a-z_0-9]+)$} $figure -> bench name]} {return {}}
    set entries {}
    foreach corner $corners {
        set path [file join $spec $bench $corner command.log]
        if {![file readable $path]} continue
        set channel [open $path r]
        set text [read $channel]
        close $channel
        if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            error "$path: no number for $name"
        }
        lappend entries [list $corner $value ""]
    }
    return $entries
}

# The text a deck or command bench printed at one corner; a missing log is an error.
proc bench_log {bench corner} {
    global spec
    foreach file {command.log run.log} {
        set path [file join $spec $bench $corner $file]
        if {[file readable $path]} {
            set channel [open $path r]
            set text [read $channel]
            close $channel
            return $text
        }
    }
    error "no log of $bench at $corner in $spec"
}

proc printed_number {text name} {
    if {[regexp -line "^$name = (\\S+)\$" $text -> value] && [string is double -strict $value]} {
        return $value
    }
    return ""
}

# signoff counts the 64-column margin as not measured where the window_loop
# bench prints none, because the follower has no loop gain left there; the
# bench's dc loop gain shows it, so the row reads as missed.
proc margin_64 {} {
    global corners
    set entries {}
    set lost {}
    foreach corner $corners {
        set text [bench_log window_loop $corner]
        set margin [printed_number $text pm_64_deg]
        if {$margin ne ""} {
            lappend entries [list $corner $margin layout]
            continue
        }
        set gain [printed_number $text dc_gain_64_db]
        if {$gain eq "" || $gain > 0} {error "window_loop at $corner: neither a margin nor a loop gain at or below 0 dB"}
        lappend lost "$corner ([format %.1f $gain] dB)"
    }
    return [list $entries $lost]
}

# Conditions that a row's own description leaves out.
set conditions {
    bandwidth {at zero input}
    amp_bandwidth {at zero input}
}

# The row's status as the datasheet gives it, naming the view that was simulated.
proc shown_status {row values table} {
    set name [dict get $row name]
    set about [expr {[dict exists $row about] ? [dict get $row about] : $name}]
    set status [expr {[dict exists $table $about] ? [dict get $table $about status] : "not in the run's table"}]
    if {[dict get $row kind] eq "goal"} {return "recorded as a goal, with no bound"}
    if {$name eq "window_phase_margin_64"} {
        lassign [margin_64] entries lost
        if {[llength $lost] > 0} {
            return "missed on the extracted amplifier, no loop gain at [join $lost { and }]"
        }
        set status [regsub {^not measured.*} $status missed]
    }
    if {![dict exists $values $name]} {return $status}
    set figure [expr {[dict exists $row figure] ? [dict get $row figure] : ""}]
    return [status_of $status [source_of $figure [lindex [dict get $values $name] 0 2]]]
}

proc characteristics {rows values table} {
    global conditions
    set lines {
        "| parameter | min | typ | max | limit | unit | over | source | status |"
        "|---|---|---|---|---|---|---|---|---|"
    }
    foreach row $rows {
        set name [dict get $row name]
        set about [expr {[dict exists $row about] ? [dict get $row about] : $name}]
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        set status [expr {[dict exists $table $about] ? [dict get $table $about status] : "not in the run's table"}]
        if {[dict exists $conditions $name]} {append about ", [dict get $conditions $name]"}
        if {[dict get $row kind] eq "goal"} {set status "recorded as a goal, with no bound"}
        if {[dict exists $values $name]} {
            set entries [dict get $values $name]
        } elseif {[dict get $row kind] eq "goal" && [llength [set entries [printed_values $name]]] > 0} {
            set status "printed by the bench; the goals check can't read it (see the pending list)"
        } elseif {$name eq "window_phase_margin_64"} {
            set entries [lindex [margin_64] 0]
            set status [shown_status $row $values $table]
            if {[llength $entries] == 0} {
                lappend lines "| $about | | | | [limit_of $row] | $unit | | schematic, amp extracted | $status |"
                continue
            }
            lappend lines [format "| %s | %s | %s | %s | %s | %s | %s | %s | %s |" $about \
                [number [tcl::mathfunc::min {*}[lmap entry $entries {lindex $entry 1}]]] \
                [number [lindex [lsearch -inline -index 0 $entries tt] 1]] \
                [number [tcl::mathfunc::max {*}[lmap entry $entries {lindex $entry 1}]]] \
                [limit_of $row] $unit [join [lmap entry $entries {lindex $entry 0}] " "] \
                "schematic, amp extracted" $status]
            continue
        } else {
            lappend lines "| $about | | | | [limit_of $row] | $unit | | | $status |"
            continue
        }
        set numbers [lmap entry $entries {lindex $entry 1}]
        set typical ""
        foreach entry $entries {
            if {[lindex $entry 0] eq "tt"} {set typical [lindex $entry 1]; break}
        }
        if {$typical eq "" && [string match "* sample *" [lindex $entries 0 0]]} {
            set typical [expr {[tcl::mathop::+ {*}$numbers] / [llength $numbers]}]
        }
        set netlist [lindex $entries 0 2]
        set source [source_of [dict get $row figure] $netlist]
        lappend lines [format "| %s | %s | %s | %s | %s | %s | %s | %s | %s |" $about \
            [number [tcl::mathfunc::min {*}$numbers]] [number $typical] \
            [number [tcl::mathfunc::max {*}$numbers]] [limit_of $row] $unit \
            [conditions_of $entries] $source [status_of $status $source]]
    }
    return [join $lines \n]
}

# PLOTS
proc gnuplot {script} {
    set pipe [open "|gnuplot 2>@1" w]
    puts $pipe $script
    if {[catch {close $pipe} message]} {error "gnuplot: $message"}
}

proc write_data {path rows} {
    set channel [open $path w]
    foreach row $rows {puts $channel [join $row " "]}
    close $channel
}

proc run_file {spec bench corner name} {
    set path [file join $spec $bench $corner $name]
    if {![file readable $path]} {error "no $path"}
    return $path
}

set terminal "set terminal pngcairo size 640,420 font ',9' noenhanced"

proc plot_transfer {spec plots work} {
    global corners terminal
    set curves {}
    set deviations {}
    foreach corner $corners {
        set rows [measure::read_columns [run_file $spec dc $corner dc.txt]]
        set x [measure::column $rows 0]
        set y [measure::column $rows 1]
        set fit [measure::linefit $x $y 40e-6]
        set slope [dict get $fit slope]
        set intercept [dict get $fit intercept]
        set data {}
        foreach xi $x yi $y {
            lappend data [list [expr {$xi * 1e6}] [expr {$yi * 1e6}] \
                [expr {100.0 * ($yi - $slope * $xi - $intercept) / 40e-6}]]
        }
        write_data [file join $work transfer_$corner.txt] $data
        lappend curves "'$work/transfer_$corner.txt' using 1:2 with lines title '$corner'"
        lappend deviations "'$work/transfer_$corner.txt' using 1:3 with lines title '$corner'"
    }
    gnuplot "$terminal
set output '$plots/transfer.png'
set multiplot layout 2,1
set grid
set key left top
set ylabel 'load current (uA)'
plot [join $curves ", "]
set xlabel 'input current (uA)'
set ylabel 'deviation from line (% of 40 uA)'
set key left bottom
plot [join $deviations ", "]
unset multiplot"
}

proc plot_response {spec plots work} {
    global corners terminal
    set curves {}
    foreach corner $corners {
        set rows [measure::read_columns [run_file $spec ac $corner ac.txt]]
        set low [lindex $rows 0 1]
        set data [lmap row $rows {list [lindex $row 0] [expr {20 * log10([lindex $row 1] / $low)}]}]
        write_data [file join $work response_$corner.txt] $data
        lappend curves "'$work/response_$corner.txt' using 1:2 with lines title '$corner'"
    }
    gnuplot "$terminal
set output '$plots/response.png'
set logscale x
set grid
set format x '10^%T'
set xlabel 'frequency (Hz)'
set ylabel 'load over input current, relative to 10 kHz (dB)'
set yrange \[-12:3\]
set key left bottom
plot [join $curves ", "]"
}

proc plot_settling {spec plots work} {
    global terminal
    set curves {}
    foreach corner {tt ss_cold} {
        set rows [measure::read_columns [run_file $spec settle $corner settle.txt]]
        set data [lmap row $rows {
            list [expr {[lindex $row 0] * 1e6}] [expr {[lindex $row 1] * 8e6}] [expr {[lindex $row 2] * 1e6}]
        }]
        write_data [file join $work settle_$corner.txt] $data
        lappend curves "'$work/settle_$corner.txt' using 1:3 with lines title 'load, $corner'"
    }
    set input "'$work/settle_tt.txt' using 1:2 with lines dashtype 2 lc rgb 'gray40' title '8 x input'"
    gnuplot "$terminal
set output '$plots/settling.png'
set multiplot layout 1,2
set grid
set xlabel 'time (us)'
set ylabel 'current (uA)'
set key right top
plot [join [concat $curves [list $input]] ", "]
set xrange \[0.9:1.5\]
set yrange \[38:42\]
set key right bottom
set xlabel 'time (us), the first step'
plot [join [concat $curves [list $input]] ", "]
unset multiplot"
}

proc plot_offsets {values spec plots work} {
    global terminal
    set samples {}
    foreach name {offset_before offset} {
        foreach entry [dict get $values $name] {
            if {[regexp {sample (\d+)} [lindex $entry 0] -> k]} {
                dict set samples $k $name [lindex $entry 1]
            }
        }
    }
    set data {}
    foreach k [lsort -integer [dict keys $samples]] {
        lappend data [list $k [dict get $samples $k offset_before] [dict get $samples $k offset]]
    }
    if {[llength $data] == 0} {error "no mismatch samples of the offset"}
    write_data [file join $work offset_samples.txt] $data
    set frame [measure::read_columns [run_file $spec model tt frame.txt]]
    write_data [file join $work offset_frame.txt] $frame
    gnuplot "$terminal
set output '$plots/offset.png'
set multiplot layout 2,1
set grid
set ylabel 'offset (uA)'
set xlabel 'mismatch sample, transistors with trim_sar'
set key outside right
plot '$work/offset_samples.txt' using 1:2 with points pt 7 ps 0.6 title 'before', \
     '' using 1:3 with points pt 5 ps 0.6 title 'after'
set xlabel 'column of the 256-column frame, model at tt'
set xrange \[0:256\]
plot '$work/offset_frame.txt' using 1:3 with points pt 7 ps 0.3 title 'before', \
     '' using 1:4 with points pt 5 ps 0.3 title 'after'
unset multiplot"
}

# DOCUMENT
proc unmet {rows values table pending} {
    set lines {}
    foreach row $rows {
        set name [dict get $row name]
        set about [expr {[dict exists $row about] ? [dict get $row about] : $name}]
        if {![dict exists $table $about]} continue
        set status [shown_status $row $values $table]
        if {![string match "met*" $status]} {
            lappend lines "- `$name` ($about): $status."
        }
    }
    dict for {key reason} $pending {
        lappend lines "- Pending `$key`: $reason."
    }
    if {[llength $lines] == 0} {return "Every row is met, and the pending list is empty."}
    return [join $lines \n]
}

proc main {} {
    global spec amp out plots work
    file mkdir $plots $work
    set rows [read_rows signoff/channel.toml]
    set amp_rows [read_rows signoff/amp.toml]
    set values [read_values [file join $spec values.csv]]
    set table [read_table [file join $spec table.md]]
    set amp_values [read_values [file join $amp values.csv]]
    set amp_table [read_table [file join $amp table.md]]
    set pending [read_pending signoff/pending]
    set locked [read_rows signoff/channel.limits.toml]
    set locked_names [lmap row $locked {
        if {[dict get $row kind] ne "spec"} continue
        dict get $row name
    }]
    set own [lmap row $rows {
        if {[dict get $row kind] ne "spec" || [dict get $row name] in $locked_names} continue
        set row
    }]
    set specified [lmap row $locked {
        if {[dict get $row kind] ne "spec"} continue
        set row
    }]
    # A goal on spec.ROW records the row's figures, so it is printed from them.
    set descriptions {
        model_fpn_before {rms column offset over the model's 256-column frame, before trim}
        model_fpn_after {rms column offset over the same frame, after calibration}
    }
    set goals [lmap row $locked {
        if {[dict get $row kind] ne "goal"} continue
        set figure [dict get $row figure]
        set name [expr {[string match spec.* $figure] ? [string range $figure 5 end] : $figure}]
        foreach own_row $rows {
            if {[dict get $own_row kind] eq "spec" && [dict get $own_row name] eq $name} {
                dict set row figure [dict get $own_row figure]
            }
        }
        if {[dict exists $descriptions $name]} {
            dict set row about [dict get $descriptions $name]
            dict set row unit uA
        }
        dict set row name $name
    }]

    plot_transfer $spec $plots $work
    plot_response $spec $plots $work
    plot_settling $spec $plots $work
    plot_offsets $values $spec $plots $work

    set commit [string trim [exec git rev-parse --short HEAD]]
    set template doc/datasheet.md.in
    set channel [open $template r]
    set text [read $channel]
    close $channel
    set text [string map [list \
        @COMMIT@ $commit \
        @SPECIFIED@ [characteristics $specified $values $table] \
        @GOALS@ [characteristics $goals $values $table] \
        @OWN@ [characteristics $own $values $table] \
        @SUPPLY@ [supply_split $spec] \
        @AMP@ [characteristics [lmap row $amp_rows {if {[dict get $row kind] ne "spec"} continue; set row}] $amp_values $amp_table] \
        @UNMET@ [unmet [concat $specified $own] $values $table $pending] \
        @PLOTS@ [file tail $plots]] $text]
    set channel [open $out w]
    puts -nonewline $channel $text
    close $channel
    puts "datasheet: wrote $out and the plots in $plots"
}

if {[catch main message]} {
    puts stderr "datasheet: $message"
    exit 1
}
