namespace eval deck {}

# A bench deck with the corner's header and the cells in front, written
# into the run folder. Includes under $ROOT are typed in, so that every
# $ROOT path in them is the project's. Lines given in control are placed
# right after .control.
proc deck::expand {root path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set result {}
    foreach line $lines {
        if {[regexp {^\.include\s+\$ROOT/(\S+)\s*$} $line -> name]} {
            lappend result {*}[expand $root [file join $root $name]]
        } else {
            lappend result [string map [list {$ROOT} $root] $line]
        }
    }
    return $result
}

proc deck::write {root bench folder {control {}}} {
    global env
    set lines [expand $root [file join $root benches $bench.sp]]
    if {[llength $control] > 0} {
        set at [lsearch -exact $lines .control]
        if {$at < 0} {
            error "$bench: no .control line"
        }
        set lines [linsert $lines [expr {$at + 1}] {*}$control]
    }
    set deck [file join $folder $bench.sp]
    set channel [open $deck w]
    puts $channel [lindex $lines 0]
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel [join [lrange $lines 1 end] \n]
    close $channel
    return $deck
}

# Runs a deck in its folder and returns ngspice's output. An error line, or
# a co-simulation that did not load and left only warnings, fails the run.
# The two streams go to two files, because a gmin-stepping note on stderr
# was once spliced into a printed number.
proc deck::run {deck} {
    set log [file rootname $deck].log
    set errors [file rootname $deck].err
    if {[catch {exec stdbuf -oL ngspice -b $deck > $log 2> $errors} message]} {
        error "[file tail $deck]: ngspice failed: $message"
    }
    return [check $deck]
}

# The output of a finished run, read from its .log and .err beside the deck.
proc deck::check {deck} {
    set log [file rootname $deck].log
    set errors [file rootname $deck].err
    set output {}
    foreach path [list $log $errors] {
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {[regexp -line {^(Error|error)\M.*$|Unable to open.*$|mismatched XSPICE.*$} $text line]} {
            error "[file tail $deck]: $line (see $path)"
        }
        if {$path eq $log} {
            set output $text
        }
    }
    return $output
}

proc deck::init {folder} {
    set init [open [file join $folder .spiceinit] w]
    puts $init "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $init
}

# Instances of the 5 V MOS in a .subckt, continuation lines joined, as a
# dict of nfet and pfet lists. A missing .subckt is an error.
proc deck::devices {path cell} {
    if {![file readable $path]} {
        error "no readable netlist $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    set inside 0
    set found 0
    set devices {nfet {} pfet {}}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $fields 0] eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq $cell}]
            set found [expr {$found || $inside}]
            continue
        }
        if {!$inside} continue
        if {[lindex $fields 0] eq ".ends"} {
            set inside 0
            continue
        }
        foreach type {nfet pfet} {
            if {[string index [lindex $fields 0] 0] eq "x" &&
                    [lsearch -exact $fields sky130_fd_pr__${type}_g5v0d10v5] >= 0} {
                dict lappend devices $type [lindex $fields 0]
            }
        }
    }
    if {!$found} {
        error "$path has no .subckt $cell"
    }
    return $devices
}
