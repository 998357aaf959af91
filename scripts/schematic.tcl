namespace eval schematic {
    variable pins {
        nfet_g5v0d10v5 {D {20 -30} G {-20 0} S {20 30} B {20 0}}
        pfet_g5v0d10v5 {S {20 -30} G {-20 0} D {20 30} B {20 0}}
        nfet_01v8      {D {20 -30} G {-20 0} S {20 30} B {20 0}}
        pfet_01v8      {S {20 -30} G {-20 0} D {20 30} B {20 0}}
        res_high_po    {P {0 -30} M {0 30} B {-20 0}}
        cap_mim_m3_1   {c0 {0 -30} c1 {0 30}}
        capa           {p {0 -30} m {0 30}}
    }
    variable header {
        {v {xschem version=3.4.5 file_version=1.2}}
        {G {}}
    }
}

# SHEET STATE
proc schematic::begin {cell args} {
    variable state
    set option [dict merge {-columns 10 -pitch {200 160} -ground vss} $args]
    set state [dict create cell $cell columns [dict get $option -columns] \
        pitch [dict get $option -pitch] ground [dict get $option -ground] \
        column 0 row 0 labels 0 body {} texts {} ports {} names {}]
}

proc schematic::port {name side} {
    variable state
    if {$side ni {left right top bottom}} {
        error "port $name: side must be left, right, top or bottom"
    }
    if {[dict exists $state ports $name]} {
        error "port $name given twice"
    }
    dict set state ports $name $side
}

proc schematic::row {} {
    variable state
    if {[dict get $state column]} {
        dict set state column 0
        dict incr state row
    }
}

# Sheet-level notes are stacked above the first row of devices.
proc schematic::text {text} {
    variable state
    dict lappend state texts [schematic::Clean $text]
}

# DEVICES
proc schematic::nmos {name d g s b w l args} {
    set option [dict merge {-model nfet_g5v0d10v5 -note {}} $args]
    schematic::Mos $name [dict get $option -model] {nfet_g5v0d10v5 nfet_01v8} \
        [dict create D $d G $g S $s B $b] $w $l [dict get $option -note]
}

proc schematic::pmos {name d g s b w l args} {
    set option [dict merge {-model pfet_g5v0d10v5 -note {}} $args]
    schematic::Mos $name [dict get $option -model] {pfet_g5v0d10v5 pfet_01v8} \
        [dict create D $d G $g S $s B $b] $w $l [dict get $option -note]
}

proc schematic::res {name p m b w l args} {
    set option [dict merge {-note {}} $args]
    schematic::Device $name sky130_fd_pr/res_high_po res_high_po \
        "name=$name W=$w L=$l model=res_high_po spiceprefix=X mult=1" \
        [dict create P $p M $m B $b] [dict get $option -note]
}

proc schematic::mim {name top bottom w l args} {
    set option [dict merge {-note {}} $args]
    schematic::Device $name sky130_fd_pr/cap_mim_m3_1 cap_mim_m3_1 \
        "name=$name model=cap_mim_m3_1 W=$w L=$l MF=1 spiceprefix=X" \
        [dict create c0 $top c1 $bottom] [dict get $option -note]
}

# Estimated wire load, returned to the ground net unless another net is given.
proc schematic::load {name net value args} {
    variable state
    set option [dict merge [list -to [dict get $state ground] -note {}] $args]
    schematic::Device $name devices/capa capa "name=$name m=1 value=$value" \
        [dict create p $net m [dict get $option -to]] [dict get $option -note]
}

# OUTPUT
proc schematic::write {directory} {
    variable state
    set cell [dict get $state cell]
    file mkdir $directory
    foreach {suffix text} [list sch [schematic::Sheet] sym [schematic::Symbol]] {
        set channel [open [file join $directory $cell.$suffix] w]
        puts -nonewline $channel $text
        close $channel
    }
}

# HELPERS
proc schematic::Clean {text} {
    if {[regexp {[{}\\]} $text]} {
        error "text may not hold braces or backslashes: $text"
    }
    return $text
}

proc schematic::Mos {name model allowed nets w l note} {
    if {$model ni $allowed} {
        error "$name: model $model is not one of $allowed"
    }
    schematic::Device $name sky130_fd_pr/$model $model \
        "name=$name W=$w L=$l nf=1 model=$model spiceprefix=X mult=1" $nets $note
}

proc schematic::Place {} {
    variable state
    lassign [dict get $state pitch] dx dy
    set x [expr {[dict get $state column] * $dx}]
    set y [expr {[dict get $state row] * $dy}]
    dict incr state column
    if {[dict get $state column] == [dict get $state columns]} {
        dict set state column 0
        dict incr state row
    }
    return [list $x $y]
}

proc schematic::Device {name symbol kind attributes nets note} {
    variable state
    variable pins
    if {$name in [dict get $state names]} {
        error "device $name given twice"
    }
    dict lappend state names $name
    lassign [schematic::Place] x y
    dict lappend state body "C {$symbol.sym} $x $y 0 0 {$attributes}"
    dict for {pin offset} [dict get $pins $kind] {
        set net [dict get $nets $pin]
        if {$net eq ""} {
            error "$name: pin $pin has no net"
        }
        lassign $offset dx dy
        dict incr state labels
        set label [dict get $state labels]
        dict lappend state body [format "C {devices/lab_pin.sym} %d %d 0 0 {name=l%d sig_type=std_logic lab=%s}" \
            [expr {$x + $dx}] [expr {$y + $dy}] $label $net]
    }
    if {$note ne ""} {
        dict lappend state body "T {[schematic::Clean $note]} [expr {$x + 30}] [expr {$y - 50}] 0 0 0.2 0.2 {}"
    }
}

# The netlist takes its port order from the order of the pin instances.
proc schematic::Sheet {} {
    variable state
    variable header
    set cell [dict get $state cell]
    set lines $header
    lappend lines {K {}} {V {}} {S {}} {E {}}
    set texts [linsert [dict get $state texts] 0 "typed out by xschem/$cell.tcl, edit the table there"]
    set y [expr {-100 - 30 * ([llength $texts] - 1)}]
    foreach text $texts {
        lappend lines "T {$text} 0 $y 0 0 0.2 0.2 {}"
        incr y 30
    }
    lappend lines {*}[dict get $state body]
    set index 0
    dict for {port side} [dict get $state ports] {
        incr index
        lappend lines "C {devices/iopin.sym} -400 [expr {-200 + 20 * $index}] 0 0 {name=p$index lab=$port}"
    }
    return "[join $lines \n]\n"
}

# Every pin is inout, because xschem stops when a symbol pin's direction
# differs from the schematic's pin.
proc schematic::Symbol {} {
    variable state
    variable header
    set sides {left {} right {} top {} bottom {}}
    dict for {port side} [dict get $state ports] {
        dict lappend sides $side $port
    }
    set rows [expr {max(1, [llength [dict get $sides left]], [llength [dict get $sides right]])}]
    set across [expr {max([llength [dict get $sides top]], [llength [dict get $sides bottom]])}]
    set half [expr {max(60, 20 * $across + 20)}]
    set top -20
    set bottom [expr {20 * $rows}]

    set lines $header
    lappend lines "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}"
    lappend lines {V {}} {S {}} {E {}}
    lappend lines "L 4 -$half $top $half $top {}" "L 4 -$half $bottom $half $bottom {}" \
        "L 4 -$half $top -$half $bottom {}" "L 4 $half $top $half $bottom {}"

    # PINS IN PORT ORDER
    set count {left 0 right 0 top 0 bottom 0}
    dict for {port side} [dict get $state ports] {
        set index [dict get $count $side]
        dict incr count $side
        set spread [expr {40 * $index - 20 * ([llength [dict get $sides $side]] - 1)}]
        switch $side {
            left {
                set x [expr {-$half - 20}]; set y [expr {20 * $index}]
                set stub "L 4 $x $y -$half $y {}"
                set label "T {$port} [expr {-$half + 5}] [expr {$y - 6}] 0 0 0.2 0.2 {}"
            }
            right {
                set x [expr {$half + 20}]; set y [expr {20 * $index}]
                set stub "L 4 $half $y $x $y {}"
                set label "T {$port} [expr {$half - 5}] [expr {$y - 6}] 0 1 0.2 0.2 {}"
            }
            top {
                set x $spread; set y [expr {$top - 20}]
                set stub "L 4 $x $y $x $top {}"
                set label "T {$port} [expr {$x + 5}] [expr {$top + 2}] 0 0 0.2 0.2 {}"
            }
            bottom {
                set x $spread; set y [expr {$bottom + 20}]
                set stub "L 4 $x $bottom $x $y {}"
                set label "T {$port} [expr {$x + 5}] [expr {$bottom - 14}] 0 0 0.2 0.2 {}"
            }
        }
        lappend lines "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$port dir=inout}" \
            $stub $label
    }

    lappend lines "T {@name} -$half [expr {$top - 40}] 0 0 0.2 0.2 {}"
    lappend lines "T {@symname} -$half [expr {$bottom + 25}] 0 0 0.25 0.25 {}"
    return "[join $lines \n]\n"
}
