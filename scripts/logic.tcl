set root [file normalize [file join [file dirname [info script]] ..]]
set options [dict create \
    -work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/logic"}] \
    -model model/channel_model.sv \
    -params tests/cases/model_params_tt.txt]
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        puts "logic failed: unknown option $name"
        exit 1
    }
    dict set options $name $value
}
set work [file normalize [dict get $options -work]]
cd $root

proc fail {message} {
    puts "logic failed: $message"
    exit 1
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Compiles and runs one bench, and returns its output. A run that stops,
# reports an error or never reaches its $finish fails.
proc simulate {work name sources args} {
    foreach source $sources {
        if {![file exists $source]} {
            fail "missing $source"
        }
    }
    if {[catch {exec iverilog -g2012 -o $work/$name.vvp {*}$sources >& $work/$name.compile.log}]} {
        fail "$name does not compile, see $work/$name.compile.log"
    }
    set status [catch {exec vvp -n $work/$name.vvp {*}$args >& $work/$name.log}]
    set text [slurp $work/$name.log]
    if {$status} {
        fail "$name stopped, see $work/$name.log"
    }
    if {[regexp -line {^.*(\mERROR\M|\mFATAL\M|\merror:|\mError\M).*$} $text line]} {
        fail "$name reported \"$line\""
    }
    if {![regexp {\$finish called} $text]} {
        fail "$name did not finish"
    }
    return $text
}

file mkdir $work
set rtl rtl/trim_sar.sv

# RESET TEST
set text [simulate $work reset [list $rtl benches/logic/trim_sar_reset_tb.sv]]
if {![regexp -line {^reset_unknowns (\d+)$} $text -> unknowns]} {
    fail "no unknown count in $work/reset.log"
}
regexp -line {^reset test: .*$} $text summary
puts $summary

# BENCH AROUND THE MODEL
set params [file normalize [dict get $options -params]]
if {![file exists $params]} {
    fail "missing $params"
}
set text [simulate $work bench [list [dict get $options -model] $rtl benches/logic/trim_sar_tb.sv] \
    +model_params=$params]
set total 0
foreach name {sweep start_held start_through_reset reset_inside back_to_back} {
    if {![regexp -line "^case $name: .*, failures (\\d+)\$" $text line count]} {
        fail "case $name did not report, see $work/bench.log"
    }
    puts $line
    incr total $count
}
if {![regexp -line {^failures (\d+)$} $text -> failures] || $failures != $total} {
    fail "the failure count does not add up, see $work/bench.log"
}

# FIGURES
puts "failures = $failures"
puts "reset_unknowns = $unknowns"
