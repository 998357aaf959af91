#!/usr/bin/env tclsh
# Each block's shortest bench at the crossings of process, supply, temperature and passives.
set root [pwd]
set folder [file join $root build crossings]

# CROSSINGS
# name, process, vdd, temperature, resistors and capacitors, vlogic, benches
set amplifier_and_blocks {dc settle startup dac comparator shifters sar}
set crossings [list \
    [list ss_3v6_cold ss 3.6 -40 high 1.6 $amplifier_and_blocks] \
    [list sf_3v0_cold sf 3.0 -40 high 1.6 $amplifier_and_blocks] \
    [list sf_3v0_hot sf 3.0 125 high 1.6 $amplifier_and_blocks] \
    [list fs_3v0_hot fs 3.0 125 high 1.6 $amplifier_and_blocks] \
    [list fs_3v0_cold fs 3.0 -40 high 1.6 $amplifier_and_blocks] \
    [list ff_3v0_hot_high_rc ff 3.0 125 high 1.6 $amplifier_and_blocks] \
    [list ff_3v0_hot_low_rc ff 3.0 125 low 1.6 $amplifier_and_blocks] \
    [list ss_3v0_cold_low_rc ss 3.0 -40 low 1.6 $amplifier_and_blocks] \
    [list fs_3v6_cold_logic_1v6 fs 3.6 -40 high 1.6 {shifters}]]

# Simulations at once; the machine's cores are shared.
set parallel 2

# Another configuration can stand in for signoff/channel.toml with -config,
# and bench names given on the command line run those benches alone.
set configuration [file join $root signoff channel.toml]
if {[lindex $argv 0] eq "-config"} {
    set configuration [file normalize [lindex $argv 1]]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] > 0} {
    foreach bench $argv {
        if {$bench ni $amplifier_and_blocks} {
            puts stderr "crossings: no bench $bench (benches: $amplifier_and_blocks)"
            exit 2
        }
    }
    set chosen {}
    foreach crossing $crossings {
        set benches {}
        foreach bench [lindex $crossing 6] {
            if {$bench in $argv} {
                lappend benches $bench
            }
        }
        if {[llength $benches] > 0} {
            lappend chosen [lreplace $crossing 6 6 $benches]
        }
    }
    set crossings $chosen
}

# CONFIGURATION FILES
# Only the subset of TOML that the project's configuration uses is read: a
# comment, a table header, or a key with a value on one line. Anything else
# stops the run, so that no part of the configuration is dropped unseen.
proc read_sections {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set sections [list [list {} {}]]
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} continue
        if {[regexp {^\[\[([a-z_.]+)\]\]$} $text -> name] || [regexp {^\[([a-z_.]+)\]$} $text -> name]} {
            lappend sections [list $text {}]
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $text -> key value] || ![value_ok $value]} {
            error "$path:$number: not understood: $text"
        }
        set last [lindex $sections end]
        lset sections end [list [lindex $last 0] [concat [lindex $last 1] [list $key $value]]]
    }
    return $sections
}

proc value_ok {value} {
    set string {"(?:[^"\\]|\\.)*"}
    return [expr {[regexp "^$string\$" $value] || [string is double -strict $value] ||
        $value in {true false} ||
        [regexp {^\[.*\]$} $value] || [regexp {^\{.*\}$} $value]}]
}

proc string_value {value} {
    if {![regexp {^"((?:[^"\\]|\\.)*)"$} $value -> text]} {
        error "not a string: $value"
    }
    return $text
}

proc section_text {header pairs} {
    set lines [list $header]
    foreach {key value} $pairs {
        lappend lines "$key = $value"
    }
    return [join $lines \n]
}

# A crossing's configuration keeps the kit, the cells, the benches that it
# runs and the rows that judge them, with the crossing as its only corner.
# Rows bound to named corners or to mismatch samples are left out.
proc write_configuration {crossing sections} {
    global folder
    lassign $crossing name process vdd temp passives vlogic benches
    set parts [list "name = \"crossings-$name\""]
    set rows {}
    set skipped {}
    foreach section $sections {
        lassign $section header pairs
        switch -- $header {
            {} {
                foreach {key value} $pairs {
                    if {$key in {kind kit}} {
                        lappend parts "$key = $value"
                    }
                }
            }
            {[[corner]]} - {[[goal]]} - {[[fault]]} {}
            {[[bench]]} {
                if {[string_value [dict get $pairs name]] in $benches} {
                    lappend parts [section_text $header $pairs]
                }
            }
            {[[spec]]} {
                set figure [string_value [dict get $pairs figure]]
                set bench [lindex [split $figure .] 0]
                if {$bench ni $benches} continue
                set row [string_value [dict get $pairs name]]
                if {[dict exists $pairs corners] || [dict exists $pairs samples]} {
                    lappend skipped $row
                    continue
                }
                lappend parts [section_text $header $pairs]
                dict set rows $row $figure
            }
            default {
                lappend parts [section_text $header $pairs]
            }
        }
    }
    lappend parts [join [list {[[corner]]} "name = \"$name\"" "process = \"$process\"" \
        "vdd = $vdd" "temp = $temp" "res = \"$passives\"" "cap = \"$passives\"" \
        "params = {vlogic = $vlogic}"] \n]
    set path [file join $folder $name.toml]
    set channel [open $path w]
    puts $channel [join $parts \n\n]
    close $channel
    return [list $path $rows $skipped]
}

# RUNS
# Each run is one signoff sim of one bench at one crossing, at most
# $parallel at once, read when it ends.
proc start_run {job} {
    global running
    lassign $job crossing bench path
    set log [file join [file dirname $path] $crossing.$bench.log]
    set pipe [open |[list signoff sim $path $bench --corner $crossing 2>@1] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list read_run $pipe $job $log]
    dict set running $pipe {}
}

proc read_run {pipe job log} {
    global running results
    dict append running $pipe [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message]} {
        set status 1
    }
    set output [dict get $running $pipe]
    dict unset running $pipe
    set channel [open $log w]
    puts -nonewline $channel $output
    close $channel
    lappend results [list $job $status $output]
    set ::finished 1
}

proc run_all {jobs} {
    global running parallel
    set running {}
    set queue $jobs
    while {[llength $queue] > 0 || [dict size $running] > 0} {
        while {[llength $queue] > 0 && [dict size $running] < $parallel} {
            set job [lindex $queue 0]
            set queue [lrange $queue 1 end]
            puts stderr "crossings: [lindex $job 1] at [lindex $job 0]"
            start_run $job
        }
        vwait ::finished
    }
}

# The rows that signoff judged in a run, each as {row result value limit}.
# A row line that does not read as expected fails that run.
proc judged_rows {output} {
    set rows {}
    foreach line [split $output \n] {
        if {![string match "row *" $line]} continue
        if {[regexp {^row ([A-Za-z0-9_]+), (met|missed) on the ([a-z ]+): (\S+) (.*?) ?\(([^)]*)\) at } \
                $line -> row status netlist value unit limit]} {
            lappend rows [list $row $status [string trim "$value $unit"] $limit]
        } elseif {[regexp {^row ([A-Za-z0-9_]+), not measured: (.*)$} $line -> row reason]} {
            lappend rows [list $row "not measured" $reason {}]
        } else {
            error "a row line that is not understood: $line"
        }
    }
    return $rows
}

# MAIN
file mkdir $folder
if {[catch {
    set sections [concat [read_sections [file join $root signoff channel.limits.toml]] \
        [read_sections $configuration]]
    set jobs {}
    set figures {}
    foreach crossing $crossings {
        lassign [write_configuration $crossing $sections] path rows skipped
        set name [lindex $crossing 0]
        dict set figures $name $rows
        if {[llength $skipped] > 0} {
            puts "crossings: at $name rows bound to named corners or samples are not run: [join $skipped {, }]"
        }
        foreach bench [lindex $crossing 6] {
            lappend jobs [list $name $bench $path]
        }
    }
} message]} {
    puts stderr "crossings: $message"
    exit 1
}

set results {}
run_all $jobs

# TABLE
set table [list "| crossing | bench | figure | value | limit | result |" "|---|---|---|---|---|---|"]
set failures {}
set missed 0
foreach job $jobs {
    set found [lsearch -exact -index 0 $results $job]
    lassign [lindex $results $found] - status output
    lassign $job crossing bench
    if {[catch {judged_rows $output} rows]} {
        lappend failures "$bench at $crossing: $rows"
        set rows {}
    }
    set expected {}
    dict for {row figure} [dict get $figures $crossing] {
        if {[string match $bench.* $figure]} {
            lappend expected $row
        }
    }
    foreach row $expected {
        set index [lsearch -exact -index 0 $rows $row]
        if {$index < 0} {
            lappend table "| $crossing | $bench | [dict get $figures $crossing $row] | | | not judged |"
            lappend failures "$bench at $crossing: row $row was not judged"
            continue
        }
        lassign [lindex $rows $index] - result value limit
        if {$result eq "not measured"} {
            lappend table "| $crossing | $bench | [dict get $figures $crossing $row] | | | not measured |"
            lappend failures "$bench at $crossing: row $row not measured: $value"
            continue
        }
        if {$result eq "missed"} {
            incr missed
        }
        lappend table "| $crossing | $bench | [dict get $figures $crossing $row] | $value | $limit | $result |"
    }
    if {[llength $expected] == 0} {
        lappend failures "$bench at $crossing: no row judges this bench"
    }
    if {$status != 0 && [llength $expected] > 0 && [llength $rows] == 0} {
        lappend failures "$bench at $crossing: signoff sim failed: [string trim [lindex [split [string trim $output] \n] end]]"
    }
}

set text [join $table \n]
set drawn {}
foreach section $sections {
    lassign $section header pairs
    if {$header eq {[[cell]]} && [dict exists $pairs layout]} {
        lappend drawn [string_value [dict get $pairs name]]
    }
}
if {[llength $drawn] > 0} {
    append text "\n\nCells simulated from their extracted layout: [join $drawn {, }]. The others are simulated from their schematics."
} else {
    append text "\n\nEvery cell is simulated from its schematic."
}
if {[llength $failures] > 0} {
    append text "\n\nRuns that failed or were not judged:\n\n"
    foreach failure $failures {
        append text "- $failure\n"
    }
}
set channel [open [file join $folder table.md] w]
puts $channel $text
close $channel
puts $text
puts "crossings: [llength $jobs] runs, $missed rows missed, [llength $failures] failures; table in build/crossings/table.md"
exit [expr {$missed > 0 || [llength $failures] > 0}]
