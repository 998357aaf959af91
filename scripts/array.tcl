#!/usr/bin/env tclsh
# One bank with whole columns and stand-in columns on its rails and lines, stepped together.
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] options.tcl]

set option [options::parse $argv {columns {16 32 48 64} quiet 64 standins 32
    standin_count 60 plateau 1e-6 after 300e-9 step 5e-6 whole 0}]
set root [pwd]
set folder $env(SIGNOFF_DIR)

# RAILS AND LINES
# Columns sit at a 60 um pitch, the amplifier's width, with the bank at
# position 0 and the supply pads beside the bank. Resistance per pitch at
# the kit's nominal sheet resistance:
#   vdd, vss        metal5, 20 um wide   3 squares x 0.0285  = 0.0855 Ohm
#   vmid            metal4, 5 um wide    12 squares x 0.047  = 0.564 Ohm
#   shared lines    metal3, 2 um wide    30 squares x 0.047  = 1.41 Ohm
#   current lines   metal2, 0.5 um wide  120 squares x 0.125 = 15 Ohm
set pitch_ohm {vdd 0.0855 vss 0.0855 vmid 0.564 line 1.41 current 15}

# Ports of a column that belong to the column alone, and its rails.
set own_ports {col out vmid cmp}
set logic_ports {code5 code4 code3 code2 code1 code0 cal strobe}
set rail_ports {vdd vddi vss vlogic}

# STAND-IN COLUMNS
# A stand-in for n columns is the column's own netlist with every kit
# device, capacitor and resistor n times in parallel (m = n on kit devices),
# so it loads each rail and shared line as n columns would and steps with
# them. The cells of the stand-in carry the suffix _xN. The 60 columns that
# the four whole ones leave are spread evenly along the bank, and their
# stand-in sits at their mean position, 32, which gives the same drop at the
# far end of a rail as the spread load.
proc joined_lines {text} {
    regsub -all {\n\+} $text { } text
    return [split $text \n]
}

proc scaled_netlist {text cells count} {
    set result {}
    foreach line [joined_lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first in {.subckt .ends}} {
            if {$first eq ".subckt" || [llength $fields] > 1} {
                lset fields 1 [lindex $fields 1]_x$count
            }
            lappend result [join $fields]
            continue
        }
        switch -glob -- $first {
            x* {
                set at [lsearch -regexp $fields {=}]
                set name_index [expr {$at < 0 ? [llength $fields] - 1 : $at - 1}]
                set name [lindex $fields $name_index]
                if {$name in $cells} {
                    lset fields $name_index ${name}_x$count
                } elseif {[string match sky130_fd_pr__* $name]} {
                    set m [lsearch -regexp $fields {^[mM]=}]
                    if {$m < 0} {
                        lappend fields m=$count
                    } else {
                        set value [string range [lindex $fields $m] 2 end]
                        lset fields $m m=[expr {$value * $count}]
                    }
                } else {
                    error "stand-in: no rule for instance of $name"
                }
            }
            c* - r* {
                set m [lsearch -regexp $fields {^[mM]=}]
                set value [lindex $fields 3]
                if {$m >= 0} {
                    lset fields $m m=[expr {[string range [lindex $fields $m] 2 end] * $count}]
                } else {
                    lappend fields m=$count
                }
            }
            v* - "" - {[*]*} - .* {}
            default {
                error "stand-in: no rule for element $first"
            }
        }
        lappend result [join $fields]
    }
    return [join $result \n]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Port list of a .subckt in a netlist text; a missing one is an error.
proc ports_of {text cell} {
    foreach line [joined_lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 0]] eq ".subckt" && [lindex $fields 1] eq $cell} {
            return [lrange $fields 2 end]
        }
    }
    error "no .subckt $cell"
}

proc cells_of {text} {
    set cells {}
    foreach line [joined_lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 0]] eq ".subckt"} {
            lappend cells [lindex $fields 1]
        }
    }
    return $cells
}

# Nets of a column's ports at its position along the bank.
proc column_pins {ports suffix position vmid current shared} {
    set pins {}
    foreach port $ports {
        if {$port in {col out cmp}} {
            lappend pins ${port}_$suffix
        } elseif {$port eq "vmid"} {
            lappend pins $vmid
        } elseif {$port in {vdd vddi}} {
            lappend pins vdd_$position
        } elseif {$port eq "vss"} {
            lappend pins vss_$position
        } elseif {$port eq $current} {
            lappend pins ${current}_$suffix
        } elseif {$port in $shared} {
            lappend pins ${port}_$position
        } else {
            lappend pins $port
        }
    }
    return $pins
}

# STIMULUS
# Steps among -5, 0 and +5 uA as in the settle bench, each plateau long
# enough to end settled, after a first microsecond at zero.
proc step_source {scale plateau step} {
    set levels {1 -1 0 -1 1 0}
    set points [list 0 0 1e-6 0]
    set previous 0
    set time 1e-6
    foreach level $levels {
        lappend points [expr {$time + 1e-9}] [expr {$level * $step * $scale}]
        set time [expr {$time + $plateau}]
        lappend points $time [expr {$level * $step * $scale}]
    }
    return "pwl([join $points])"
}

if {[catch {
    deck::init $folder
    set netlist [read_text $env(SIGNOFF_NETLIST)]
    set column_text [read_text [file join $root spice column.spice]]
    set column_ports [ports_of $column_text column]
    set bank_ports [ports_of $netlist bank]
    set cells [concat [cells_of $netlist] column]
    set count [dict get $option standin_count]
    set standins [dict get $option standins]
    set columns [dict get $option columns]
    if {[dict get $option whole]} {
        set columns {}
        for {set k 1} {$k <= 64} {incr k} {
            lappend columns $k
        }
        set standins {}
    }
    set quiet [dict get $option quiet]
    set plateau [dict get $option plateau]
    set step [dict get $option step]
    if {$quiet ni $columns} {
        error "the quiet column $quiet is not among the columns $columns"
    }
    set represented [expr {[llength $columns] + $count * [llength $standins]}]
    if {$represented != 64} {
        error "$represented columns on a bank of 64"
    }

    # shared lines: ports of the column that the bank also has
    set shared {}
    set current {}
    foreach port $column_ports {
        if {$port in $own_ports || $port in $logic_ports || $port in $rail_ports} continue
        if {$port in $bank_ports} {
            lappend shared $port
        } else {
            lappend current $port
        }
    }
    if {[llength $current] != 1} {
        error "expected one current line per column, found: $current"
    }
    set current_bus {}
    foreach port $bank_ports {
        if {[regexp {^(\w+)\[(\d+)\]$} $port -> base index]} {
            dict lappend current_bus $base $index
        }
    }
    if {[dict size $current_bus] != 1} {
        error "expected one bus of column currents on the bank, found: [dict keys $current_bus]"
    }
    set bus [lindex [dict keys $current_bus] 0]

    # stand-in netlist
    set standin_file [file join $folder standin.spice]
    set channel [open $standin_file w]
    puts $channel "* stand-in cells, $count columns in parallel, written by scripts/array.tcl"
    if {[llength $standins] > 0} {
        puts $channel [scaled_netlist $netlist $cells $count]
        puts $channel [scaled_netlist $column_text $cells $count]
    }
    close $channel

    # positions along the bank, each with its rail and line nodes
    set positions [lsort -integer -unique [concat 0 $columns $standins]]
    set body {}
    lappend body "* rails and lines along the bank"
    set previous 0
    foreach position [lrange $positions 1 end] {
        set span [expr {$position - $previous}]
        foreach net [concat vdd vss vmid $shared] {
            set per [dict get $pitch_ohm [expr {$net in {vdd vss vmid} ? $net : "line"}]]
            lappend body "r${net}_$position ${net}_$previous ${net}_$position [expr {$per * $span}]"
        }
        set previous $position
    }

    # supplies and the system's references at the bank's end
    lappend body "vdd_supply vdd_0 0 {vdd}" "vss_supply vss_0 0 0" "vlogic_supply vlogic 0 {vlogic}"
    lappend body "vmid_source vmid_source 0 {vdd/2}" "rmid vmid_source vmid_0 200"
    lappend body "iref iref 0 5u" "rref iref 0 100meg"
    foreach port $logic_ports {
        set level [expr {$port eq "code5" ? "{vlogic}" : 0}]
        lappend body "v$port ${port}_source 0 $level" "r$port ${port}_source $port 1k"
    }

    # bank
    set pins {}
    set owner {}
    set index 0
    foreach position $columns {
        incr index
        dict set owner $index $position
    }
    foreach position $standins {
        for {set k 0} {$k < $count} {incr k} {
            incr index
            dict set owner $index standin_$position
        }
    }
    foreach port $bank_ports {
        if {[regexp "^${bus}\\\[(\\d+)\\\]$" $port -> k]} {
            lappend pins bank_$k
        } elseif {$port in {vdd vss}} {
            lappend pins ${port}_0
        } elseif {$port eq "iref"} {
            lappend pins iref
        } elseif {$port in $shared} {
            lappend pins ${port}_0
        } elseif {[regexp {^(\w+)_sense$} $port -> sensed] && $sensed in $shared} {
            lappend pins ${sensed}_0
        } else {
            error "no rule for the bank's port $port"
        }
    }
    lappend body "xbank $pins bank"

    # current lines, each its own wire from the bank to its column
    dict for {k position} $owner {
        set distance [expr {[string is integer $position] ? $position : [string range $position 8 end]}]
        set target [expr {[string is integer $position] ? "${current}_col$position" : "${current}_$position"}]
        lappend body "rbank_$k bank_$k $target [expr {[dict get $pitch_ohm current] * $distance}]"
    }

    # whole columns with their pixels and lines
    set source_scale 1
    foreach position $columns {
        set suffix col$position
        lappend body "* column at $position"
        lappend body "xline_$suffix col_$suffix far_$suffix line"
        lappend body "ipix_$suffix far_$suffix 0 5u" "rpix_$suffix far_$suffix 0 100meg"
        if {$position == $quiet} {
            lappend body "iin_$suffix far_$suffix in_$suffix dc 0"
        } else {
            lappend body "iin_$suffix far_$suffix in_$suffix dc 0 [step_source 1 $plateau $step]"
        }
        lappend body "vin_$suffix in_$suffix 0 0"
        set pins [column_pins $column_ports $suffix $position vmidc_$suffix $current $shared]
        lappend body "x$suffix $pins column"
        lappend body "vsense_$suffix vmidc_$suffix vmid_$position 0" "ccmp_$suffix cmp_$suffix 0 5f"
    }

    # stand-ins with their pixels and lines, all scaled by count
    foreach position $standins {
        set suffix standin_$position
        lappend body "* $count stand-in columns at $position"
        set node col_$suffix
        for {set k 1} {$k <= 10} {incr k} {
            set next [expr {$k == 10 ? "far_$suffix" : "line_${suffix}_$k"}]
            lappend body "rline_${suffix}_$k $node $next [expr {75.0 / $count}]"
            lappend body "cline_${suffix}_$k $next 0 [expr {200e-15 * $count}]"
            set node $next
        }
        lappend body "ipix_$suffix far_$suffix 0 [expr {5e-6 * $count}]" \
            "iin_$suffix far_$suffix 0 dc 0 [step_source $count $plateau $step]"
        set pins [column_pins $column_ports $suffix $position vmid_$position $current $shared]
        lappend body "x$suffix $pins column_x$count"
    }

    # control: settled load currents at the three levels, then the steps
    set steppers [lsearch -all -inline -not -exact $columns $quiet]
    set saves {}
    foreach position $columns {
        lappend saves i(vsense_col$position) i(vin_col$position)
    }
    set control [list "set num_threads=1" "set wr_singlescale" "save [join $saves]"]
    foreach level {-1 0 1} name {low zero high} {
        foreach position $steppers {
            lappend control "alter @iin_col$position\[dc\] = [expr {$level * $step}]"
        }
        foreach position $standins {
            lappend control "alter @iin_standin_$position\[dc\] = [expr {$level * $step * $count}]"
        }
        lappend control "op"
        foreach position $steppers {
            lappend control "let final_${name}_$position = i(vsense_col$position)" \
                "echo \"final $position [expr {$level * $step}] \$&final_${name}_$position\""
        }
    }
    foreach position $steppers {
        lappend control "alter @iin_col$position\[dc\] = 0"
    }
    foreach position $standins {
        lappend control "alter @iin_standin_$position\[dc\] = 0"
    }
    set stop [expr {1e-6 + 6 * $plateau}]
    lappend control "tran 1n $stop 0 2n"
    set columns_out {}
    foreach position $columns {
        lappend columns_out i(vin_col$position) i(vsense_col$position)
    }
    lappend control "wrdata array.txt [join $columns_out]"

    set deck [file join $folder array.sp]
    set channel [open $deck w]
    puts $channel "* one bank, [llength $columns] whole columns and [expr {$count * [llength $standins]}] stand-ins"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel ".include $standin_file"
    puts $channel [join [deck::expand $root [file join $root spice column.spice]] \n]
    puts $channel [join [deck::expand $root [file join $root benches column_line.spice]] \n]
    puts $channel ".option gmin=1e-15 klu"
    puts $channel [join $body \n]
    puts $channel ".control\n[join $control \n]\n.endc\n.end"
    close $channel

    cd $folder
    set output [deck::run $deck]

    # finals per stepping column, {input level, load current}
    set finals {}
    foreach line [split $output \n] {
        if {[regexp {^final (\d+) (\S+) (\S+)$} $line -> position level value]} {
            dict lappend finals $position [list $level $value]
        }
    }
    set rows [measure::read_columns array.txt]
    set times [measure::column $rows 0]
    set worst_settle {}
    set column_index 0
    set quiet_input {}
    set quiet_output {}
    foreach position $columns {
        set input [measure::column $rows [expr {2 * $column_index + 1}]]
        set load [measure::column $rows [expr {2 * $column_index + 2}]]
        incr column_index
        if {$position == $quiet} {
            set quiet_output $load
            continue
        }
        if {![dict exists $finals $position] || [llength [dict get $finals $position]] != 3} {
            error "no settled load currents for the column at $position"
        }
        set result [measure::settle $times $input $load finals [dict get $finals $position]]
        foreach item [dict get $result steps] {
            lassign $item edge duration
            puts [format "* column %d, step at %.1f ns: settled in %.1f ns" $position \
                [expr {$edge * 1e9}] [expr {$duration * 1e9}]]
        }
        set time [dict get $result worst]
        if {$worst_settle eq "" || $time > $worst_settle} {
            set worst_settle $time
        }
        if {$quiet_input eq ""} {
            set quiet_input $input
        }
    }
    set disturbance [measure::disturbance $times $quiet_input $quiet_output \
        after [dict get $option after]]
    foreach item [dict get $disturbance steps] {
        lassign $item edge distance
        puts [format "* quiet column %d, step at %.1f ns: %.2f nA" $quiet [expr {$edge * 1e9}] \
            [expr {$distance * 1e9}]]
    }
} message]} {
    puts stderr "array: $message"
    exit 1
}
puts [format "settle_ns = %.4g" [expr {$worst_settle * 1e9}]]
puts [format "static_na = %.4g" [expr {[dict get $disturbance worst] * 1e9}]]
