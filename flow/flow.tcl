set root [file normalize [file join [file dirname [info script]] ..]]
if {$argc > 0} {
    set work [file normalize [lindex $argv 0]]
} else {
    set work [file normalize $env(SIGNOFF_DIR)]
}
proc fail {message} {
    puts "flow failed: $message"
    exit 1
}

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
if {![info exists env(FLOW_HOME)]} {
    fail "FLOW_HOME is not set"
}

proc slurp {path} {
    if {![file exists $path]} {
        fail "missing report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# STOCK FLOW
file mkdir $work
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
# A parallel make above this script hands its job server down, and the flow
# then runs its stages side by side and loses their order. Each stage runs
# in a make of its own with the inherited flags removed.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain env($name)
}
file delete $work/flow.log
foreach stage {synth floorplan place cts route finish} {
    if {[catch {exec make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk \
            WORK_HOME=$work $stage >>& $work/flow.log}]} {
        fail "stock flow stopped in $stage, see $work/flow.log"
    }
}
set results $work/results/sky130hd/trim_sar/base
set reports $work/reports/sky130hd/trim_sar/base

# ROUTE VIOLATIONS
# The router's DRC report lists each violation and its log counts them, and
# the two must agree. Antenna violations left after repair count as well.
set violations [regexp -all -line {^\s*violation type:} [slurp $reports/5_route_drc.rpt]]
set route_log [slurp $work/logs/sky130hd/trim_sar/base/5_2_route.log]
set route_counts [regexp -all -inline {Number of violations = (\d+)} $route_log]
set antenna_counts [regexp -all -inline {Found (\d+) net violations} $route_log]
if {[llength $route_counts] == 0 || [llength $antenna_counts] == 0} {
    fail "no violation or antenna count in the route log"
}
if {[lindex $route_counts end] != $violations} {
    fail "route log counts [lindex $route_counts end] violations, 5_route_drc.rpt lists $violations"
}
incr violations [lindex $antenna_counts end]

# TIMING AT EACH CORNER
# One session per corner, so that the generated strobe clock takes its latency
# from one Liberty only.
set library $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set rules $env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A
set corners [dict create \
    slow [list $library/sky130_fd_sc_hd__ss_100C_1v60.lib $rules.max.calibre] \
    fast [list $library/sky130_fd_sc_hd__ff_n40C_1v95.lib $rules.min.calibre]]

set timing_script {
read_liberty @liberty
read_db @odb
define_process_corner -ext_model_index 0 @corner
extract_parasitics -ext_model_file @extraction
read_sdc @sdc
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay min_max -to $enable_pin -format full_clock_expanded > @report
report_checks -path_delay max -group_path_count 5 -fields {slew cap} >> @report
report_checks -path_delay min -group_path_count 5 -fields {slew cap} >> @report
report_design_area

puts "setup_slack [worst_slack -max]"
puts "hold_slack [worst_slack -min]"
puts "cells [llength [get_cells * -filter {ref_name !~ *fill* && ref_name !~ *tapvpwrvgnd* && ref_name !~ *decap*}]]"
}

set setup_slack {}
set hold_slack {}
dict for {corner files} $corners {
    lassign $files liberty extraction
    set report $work/timing_$corner.rpt
    set script $work/timing_$corner.tcl
    set channel [open $script w]
    puts $channel [string map [list @liberty $liberty @odb $results/6_final.odb @corner $corner \
        @extraction $extraction @sdc $root/flow/constraint.sdc @report $report] $timing_script]
    close $channel
    if {[catch {exec openroad -exit -no_init -threads 1 $script >& $work/timing_$corner.log}]} {
        fail "timing session at the $corner corner stopped, see $work/timing_$corner.log"
    }
    set log [slurp $work/timing_$corner.log]
    set text [slurp $report]
    foreach {name pattern} {setup {setup_slack (\S+)} hold {hold_slack (\S+)}} {
        if {![regexp -line "^$pattern\$" $log -> value] || ![string is double -strict $value]} {
            fail "no $name slack at the $corner corner"
        }
        lappend ${name}_slack $value
    }
    if {[regexp -all {data check setup time} $text] < 1 || [regexp -all {data check hold time} $text] < 1} {
        fail "the strobe gate's data check is missing from $report"
    }
    if {![regexp {Design area (\S+) um\^2 (\S+)% utilization} $log -> area utilization]} {
        fail "no design area in $work/timing_$corner.log"
    }
    if {![regexp -line {^cells (\d+)$} $log -> cells]} {
        fail "no cell count in $work/timing_$corner.log"
    }
    puts [format "%s: setup %.3f ns, hold %.3f ns" $corner [lindex $setup_slack end] [lindex $hold_slack end]]
}

# FIGURES
puts "cells = $cells"
puts "area_um2 = $area"
puts "violations = $violations"
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup_slack]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold_slack]]
