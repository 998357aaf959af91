# SIZES
# Total width, length and finger count; a cascode takes one or two fingers.
set p_unit {12.3 2.7 1}
set p_cascode {39 1 2}    ;# two fingers, drain in the middle, sources on the outer strips
set n_unit {5.4 2.8 1}
set n_cascode {18 1 2}
set n_input {45 1 5}      ;# fits its deep n-well inside half the cell width
set p_input {75 1 10}     ;# short fingers keep the input row low
# Compensation resistors as strips in series, {count length}: an even count, so
# that both ends land at the bottom. xschem/amp.sch draws the same strips.
set rp_strips {12 11.6}
set rn_strips {10 10.0}
set res_width 0.69
set p_unit_gate gp        ;# net of the eight P output units' gates
set n_unit_gate gn        ;# net of the eight N output units' gates
set p_diode_cascode_gate vcpi
set n_diode_cascode_gate vcni

# GEOMETRY
set bus_pitch 1.0
set bus_width 0.5
set stub_width 0.3
set tap_margin 0.8        ;# device diffusion to its tap ring
set dnw_margin 1.8        ;# tap ring to deep n-well edge, clears the well's own n-well ring
set block_gap 3.0

# The kit's generators centre a device on its origin. These offsets follow their drawing.
set contact_offset 0.145  ;# gate edge to centre of a diffusion contact strip
set pad_offset(n) 0.275   ;# diffusion edge to centre of the poly contact
set pad_offset(p) 0.32

# Left and right reach of a column's devices about its x, and the column pitch that
# keeps a unit's source stub clear of the next column's leftmost cascode strip.
proc column_reach {unit cascode} {
    global contact_offset
    lassign $unit w_unit l_unit
    lassign $cascode w_cascode l_cascode nf_cascode
    set step [expr {$l_cascode + 2 * $contact_offset}]
    set x_drain [expr {-$l_unit / 2.0 - $contact_offset}]
    set x_cascode [expr {$x_drain + ($nf_cascode == 1 ? $step / 2 : $step)}]
    set half_cascode [expr {$nf_cascode * $step / 2.0 + $contact_offset}]
    set half_unit [expr {$l_unit / 2.0 + 2 * $contact_offset}]
    set stub_reach [expr {-$x_drain - ($x_cascode - $nf_cascode * $step / 2.0)}]
    return [list [expr {min(-$half_unit, $x_cascode - $half_cascode)}] \
        [expr {max($half_unit, $x_cascode + $half_cascode)}] \
        [expr {max(2 * max($half_unit, $half_cascode) + 1.3, $stub_reach + 0.8)}]]
}

lassign [column_reach $p_unit $p_cascode] p_low p_high p_pitch
lassign [column_reach $n_unit $n_cascode] n_low n_high n_pitch
set column_pitch [expr {max($p_pitch, $n_pitch)}]
set left 2.0
# Between each mirror ring's side and its outer dummy lies room for three metal3
# trunks, clear of the ring's metal and of the dummy.
set trunk_room 2.75
set first_column [expr {$left + $trunk_room - min($p_low, $n_low)}]
set right [expr {$first_column + 10 * $column_pitch + max($p_high, $n_high) + $trunk_room}]
# The mirrors' columns span array_low to array_high (diffusion and gates of the
# outer dummies). Trunks that cross the mirrors run beyond them, between the
# outer dummies and the rings' sides (cell_low to cell_high).
set array_low [expr {$first_column + min($p_low, $n_low)}]
set array_high [expr {$first_column + 10 * $column_pitch + max($p_high, $n_high)}]
set cell_low [expr {$left - 0.6 + 0.425}]
set cell_high [expr {$right + 0.6 - 0.425}]
set trunk_pitch 0.75
set device_rows {}
# vss reaches the resistor channel through the tap rings, which are joined at
# their sides, so it needs no trunk across the mirrors.
set ring_joined {vss}
# Sides of the trunks that cross the mirrors, placed in this order from the
# dummies outward: three fit beyond each outer dummy. The resistor RP and the
# input MNI sit at the left, RN, MPI and the neutralising capacitor at the right,
# where vdd runs between an and out so that out does not couple into an.
set trunk_side {gp left ap left an right vdd right out right}

units microns
snap internal
cellname rename (UNNAMED) amp

# DRAWING PRIMITIVES
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
        [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
    paint $layer
}

proc centred {x y half_width half_height} {
    box values [grid [expr {$x - $half_width}]] [grid [expr {$y - $half_height}]] \
        [grid [expr {$x + $half_width}]] [grid [expr {$y + $half_height}]]
}

# The kit's contact procedures measure their box in internal units.
proc kit_draw {procedure} {
    units internal
    sky130::$procedure
    units microns
}

proc via1 {x y} {
    centred $x $y 0.135 0.135
    kit_draw via1_draw
}

proc via2 {x y} {
    centred $x $y 0.145 0.145
    kit_draw via2_draw
}

proc mcon {x0 y0 x1 y1} {
    rect li $x0 $y0 $x1 $y1
    kit_draw mcon_draw
}

proc place {name device x y parameters} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$parameters
    set definition [instance list celldef $name]
    select cell $name
    delete
    set instance [getcell $definition child 0 0 parent [grid $x] [grid $y]]
    select cell $instance
    identify $name
}

# Gate contacts get no metal from the generator (viagate 0), so that drain and
# source strips can run past them; gate_strap adds it on one side only.
proc mos {name type w l nf x y} {
    place $name sky130_fd_pr__${type}fet_g5v0d10v5 $x $y \
        [list w [expr {double($w) / $nf}] l $l nf $nf m 1 guard 0 topc 1 botc 1 viagate 0]
}

# Centres of the diffusion contact strips and of the fingers of a device at x.
proc strips {x l nf} {
    global contact_offset
    set step [expr {$l + 2 * $contact_offset}]
    set list {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend list [expr {$x + ($k - $nf / 2.0) * $step}]
    }
    return $list
}

proc fingers {x l nf} {
    global contact_offset
    set step [expr {$l + 2 * $contact_offset}]
    set list {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend list [expr {$x + ($k + 0.5 - $nf / 2.0) * $step}]
    }
    return $list
}

# Metal over the gate contacts on the side given by sign (+1 top, -1 bottom),
# strapped across the fingers; returns the strap's height.
proc gate_strap {type x l nf y finger_w sign} {
    global pad_offset
    set pad_y [expr {$y + $sign * ($finger_w / 2.0 + $pad_offset($type))}]
    set centres [fingers $x $l $nf]
    foreach finger $centres {
        mcon [expr {$finger - 0.2}] [expr {$pad_y - 0.09}] [expr {$finger + 0.2}] [expr {$pad_y + 0.09}]
    }
    rect metal1 [expr {[lindex $centres 0] - 0.2}] [expr {$pad_y - 0.115}] \
        [expr {[lindex $centres end] + 0.2}] [expr {$pad_y + 0.115}]
    return $pad_y
}

# BUSES AND TRUNKS
# Buses run on metal2 across their channel, each from its first to its last
# connection. A net with buses in more than one channel gets a vertical metal3
# trunk. A trunk that crosses a row of the output mirrors runs beyond the
# dummies, in the margin between the outer dummy column and the cell's edge, so
# that every unit and the diode see the same metal above them; the side given in
# trunk_side, or else the one nearer the middle of its connections, is tried first. Other trunks sit near the middle
# of their connections.
proc channel {name top nets} {
    global bus bus_pitch channels
    set y [expr {$top - 0.75}]
    foreach net $nets {
        set bus($name,$net) $y
        lappend channels($net) $name
        set y [expr {$y - $bus_pitch}]
    }
    return [expr {$y + $bus_pitch - 0.75}]
}

proc tie {x channel net} {
    global bus points
    via1 $x $bus($channel,$net)
    lappend points($channel,$net) $x
}

proc stub {x y channel net} {
    global bus stub_width
    set half [expr {$stub_width / 2}]
    rect metal1 [expr {$x - $half}] $y [expr {$x + $half}] $bus($channel,$net)
    tie $x $channel $net
}

# Trunk positions beyond the dummies: from the array's outer diffusion plus a
# clearance to the limits of the cell's width, one trunk pitch apart.
proc side_slots {} {
    global array_low array_high cell_low cell_high trunk_pitch
    set slots {}
    for {set x [expr {$array_low - 0.45}]} {$x - 0.25 >= $cell_low} {set x [expr {$x - $trunk_pitch}]} {
        lappend slots [list left $x]
    }
    for {set x [expr {$array_high + 0.45}]} {$x + 0.25 <= $cell_high} {set x [expr {$x + $trunk_pitch}]} {
        lappend slots [list right $x]
    }
    return $slots
}

proc trunk_free {x low high taken} {
    global trunk_pitch
    foreach slot $taken {
        lassign $slot x_used low_used high_used
        if {abs($x - $x_used) < $trunk_pitch - 1e-6 && $low < $high_used + 0.9 && $high > $low_used - 0.9} {
            return 0
        }
    }
    return 1
}

# Whether a trunk from low to high passes over a row of mirror devices.
proc over_rows {low high} {
    global device_rows
    foreach row $device_rows {
        lassign $row bottom top
        if {$low < $top && $high > $bottom} {
            return 1
        }
    }
    return 0
}

proc trunks {} {
    global bus points channels left right array_low array_high ring_joined trunk_side
    set taken {}
    set slots [side_slots]
    # the trunks given a side first, in the order given, then the others
    set order [dict keys $trunk_side]
    foreach net [lsort [array names channels]] {
        if {$net ni $order} {
            lappend order $net
        }
    }
    foreach net $order {
        if {![info exists channels($net)] || [llength $channels($net)] < 2 || $net in $ring_joined} {
            continue
        }
        set used {}
        foreach name $channels($net) {
            if {[info exists points($name,$net)]} {
                lappend used $name
            }
        }
        if {[llength $used] < 2} {
            continue
        }
        set xs {}
        set ys {}
        foreach name $used {
            lappend xs {*}$points($name,$net)
            lappend ys $bus($name,$net)
        }
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set x {}
        if {[over_rows $low $high]} {
            # crosses the mirrors: beyond the dummies, the nearer side first
            if {[dict exists $trunk_side $net]} {
                set near [dict get $trunk_side $net]
            } else {
                set near [expr {$middle < ($array_low + $array_high) / 2.0 ? "left" : "right"}]
            }
            set ordered [concat [lsearch -all -inline -index 0 $slots $near] \
                [lsearch -all -inline -index 0 -not $slots $near]]
            foreach slot $ordered {
                if {[trunk_free [lindex $slot 1] $low $high $taken]} {
                    set x [lindex $slot 1]
                    break
                }
            }
            if {$x eq ""} {
                error "no room beyond the dummies for the trunk of $net (taken: $taken; slots: $slots)"
            }
        } else {
            set centre [expr {round($middle)}]
            for {set k 0} {$k < 200} {incr k} {
                set candidate [expr {$centre + ($k % 2 ? 1 : -1) * (($k + 1) / 2)}]
                if {$candidate >= $left && $candidate <= $right &&
                        [trunk_free $candidate $low $high $taken]} {
                    set x $candidate
                    break
                }
            }
        }
        lappend taken [list $x $low $high]
        rect metal3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
        foreach name $used {
            via2 $x $bus($name,$net)
            lappend points($name,$net) $x
        }
    }
    # no metal3 over the mirrors' columns
    foreach slot $taken {
        lassign $slot x low high
        if {[over_rows $low $high] && $x + 0.2 > $array_low && $x - 0.2 < $array_high} {
            error "a trunk at x $x crosses the output mirrors"
        }
    }
}

proc buses {} {
    global bus points bus_width
    foreach key [array names points] {
        set xs $points($key)
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$bus($key) - $bus_width / 2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$bus($key) + $bus_width / 2}]
    }
}

proc port_label {net channel index} {
    global bus points
    centred [tcl::mathfunc::min {*}$points($channel,$net)] $bus($channel,$net) 0.13 0.13
    label $net c metal2
    port make $index
}

# TAP RINGS
# A ring of substrate or well contacts on the centre line x0 y0 x1 y1, with metal1
# over the sides listed; a side left in local interconnect lets wires cross it.
proc tap_ring {kind x0 y0 x1 y1 metal_sides} {
    set tap [expr {$kind eq "n" ? "mvnsd" : "mvpsd"}]
    set contact [expr {$kind eq "n" ? "mvnsc" : "mvpsc"}]
    set sides [dict create \
        left [list $x0 $y0 $x0 $y1] right [list $x1 $y0 $x1 $y1] \
        bottom [list $x0 $y0 $x1 $y0] top [list $x0 $y1 $x1 $y1]]
    dict for {side line} $sides {
        lassign $line xa ya xb yb
        set vertical [expr {$xa == $xb}]
        set along [expr {$vertical ? 0.0 : 0.4}]
        set across [expr {$vertical ? 0.4 : 0.0}]
        rect $tap [expr {$xa - 0.185}] [expr {$ya - 0.185}] [expr {$xb + 0.185}] [expr {$yb + 0.185}]
        rect li [expr {$xa - 0.09}] [expr {$ya - 0.09}] [expr {$xb + 0.09}] [expr {$yb + 0.09}]
        rect $contact [expr {$xa - 0.085 + $along}] [expr {$ya - 0.085 + $across}] \
            [expr {$xb + 0.085 - $along}] [expr {$yb + 0.085 - $across}]
        if {$side in $metal_sides} {
            mcon [expr {$xa - 0.09 + $along}] [expr {$ya - 0.09 + $across}] \
                [expr {$xb + 0.09 - $along}] [expr {$yb + 0.09 - $across}]
            rect metal1 [expr {$xa - 0.125}] [expr {$ya - 0.125}] [expr {$xb + 0.125}] [expr {$yb + 0.125}]
        }
    }
}

# OUTPUT MIRROR
# Eleven columns, each a unit over or under its cascode: a dummy, four units, the
# diode, four units and a dummy, so that the diode sits at the centroid of its units.
# A unit's drain strip and its cascode's first source strip share one x and are
# joined straight across the link channel.
proc mirror {type unit cascode y_unit y_cascode link unit_channel cascode_channel rail nets ring_unit ring_cascode} {
    global first_column column_pitch contact_offset bus
    lassign $unit w_unit l_unit
    lassign $cascode w_cascode l_cascode nf_cascode
    if {$nf_cascode ni {1 2}} {
        error "a cascode takes one or two fingers"
    }
    set w_finger [expr {double($w_cascode) / $nf_cascode}]
    set step [expr {$l_cascode + 2 * $contact_offset}]
    set toward [expr {$y_cascode > $y_unit ? 1 : -1}]
    set names {dummy 1 2 3 4 diode 5 6 7 8 dummy}
    set prefix [string toupper $type]
    global device_rows
    lappend device_rows [list [expr {$y_unit - $w_unit / 2.0}] [expr {$y_unit + $w_unit / 2.0}]] \
        [list [expr {$y_cascode - $w_finger / 2.0}] [expr {$y_cascode + $w_finger / 2.0}]]

    for {set k 0} {$k < 11} {incr k} {
        set role [lindex $names $k]
        set x [expr {$first_column + $k * $column_pitch}]
        set x_drain [expr {$x - $l_unit / 2.0 - $contact_offset}]
        set x_source [expr {$x + $l_unit / 2.0 + $contact_offset}]
        if {$nf_cascode == 1} {
            set x_cascode [expr {$x_drain + $step / 2}]
            set out_strips [lrange [strips $x_cascode $l_cascode 1] 1 end]
        } else {
            # drain on the middle strip, sources on the outer two: the left one
            # over the unit's drain, the right one joined to it over the jump track
            set x_cascode [expr {$x_drain + $step}]
            lassign [strips $x_cascode $l_cascode 2] - x_middle x_right
            set out_strips [list $x_middle]
        }

        switch $role {
            dummy {
                set unit_name M${prefix}DU$k
                set cascode_name M${prefix}DC$k
                set nets_here [list $rail $rail $rail $rail $rail]
            }
            diode {
                set unit_name [dict get $nets diode_name]
                set cascode_name [dict get $nets diode_cascode_name]
                set nets_here [list [dict get $nets diode_source] [dict get $nets diode_gate] \
                    [dict get $nets diode_cascode_gate] [dict get $nets diode_drain] link]
            }
            default {
                set unit_name M${prefix}U$role
                set cascode_name M${prefix}C$role
                set nets_here [list $rail [dict get $nets unit_gate] \
                    [dict get $nets cascode_gate] [dict get $nets out] link]
            }
        }
        lassign $nets_here source gate cascode_gate drain middle
        mos $unit_name $type $w_unit $l_unit 1 $x $y_unit
        mos $cascode_name $type $w_cascode $l_cascode $nf_cascode $x_cascode $y_cascode

        set unit_end [expr {$y_unit + $toward * $w_unit / 2.0}]
        set cascode_end [expr {$y_cascode - $toward * $w_finger / 2.0}]
        rect metal1 [expr {$x_drain - 0.115}] $unit_end [expr {$x_drain + 0.115}] $cascode_end
        if {$middle ne "link"} {
            tie $x_drain $link $middle
        }
        stub $x_source $unit_end $link $source
        foreach strip $out_strips {
            stub $strip $cascode_end $link $drain
        }
        if {$nf_cascode == 2} {
            set y_jump $bus($link,jump)
            rect metal1 [expr {$x_right - 0.115}] $cascode_end [expr {$x_right + 0.115}] $y_jump
            via1 $x_right $y_jump
            via1 $x_drain $y_jump
            rect metal2 [expr {$x_drain - 0.15}] [expr {$y_jump - 0.15}] \
                [expr {$x_right + 0.15}] [expr {$y_jump + 0.15}]
        }

        set pad [gate_strap $type $x $l_unit 1 $y_unit $w_unit [expr {-$toward}]]
        if {$role eq "dummy"} {
            rect metal1 [expr {$x - 0.15}] $pad [expr {$x + 0.15}] $ring_unit
        } else {
            stub $x $pad $unit_channel $gate
        }
        set x_gate [lindex [fingers $x_cascode $l_cascode $nf_cascode] 0]
        set pad [gate_strap $type $x_cascode $l_cascode $nf_cascode $y_cascode $w_finger $toward]
        if {$role eq "dummy"} {
            rect metal1 [expr {$x_gate - 0.15}] $pad [expr {$x_gate + 0.15}] $ring_cascode
        } else {
            stub $x_gate $pad $cascode_channel $cascode_gate
        }
    }
}

# Ring tied to its rail where the rail's bus crosses the ring's sides, with a tap
# line across the link channel so that no diffusion lies 15 um from a tap.
proc mirror_ring {kind top bottom rail link} {
    global left right bus
    set x0 [expr {$left - 0.6}]
    set x1 [expr {$right + 0.6}]
    tap_ring $kind $x0 $bottom $x1 $top {left right bottom top}
    set levels [lsort -real [lmap name [array names bus $link,*] {set bus($name)}]]
    set y_tap [expr {([lindex $levels 0] + [lindex $levels end]) / 2.0}]
    set tap [expr {$kind eq "n" ? "mvnsd" : "mvpsd"}]
    set contact [expr {$kind eq "n" ? "mvnsc" : "mvpsc"}]
    rect $tap $x0 [expr {$y_tap - 0.185}] $x1 [expr {$y_tap + 0.185}]
    rect li $x0 [expr {$y_tap - 0.09}] $x1 [expr {$y_tap + 0.09}]
    rect $contact [expr {$x0 + 0.4}] [expr {$y_tap - 0.085}] [expr {$x1 - 0.4}] [expr {$y_tap + 0.085}]
    tie $x0 $link $rail
    tie $x1 $link $rail
    if {$kind eq "n"} {
        rect nwell [expr {$x0 - 0.6}] [expr {$bottom - 0.6}] [expr {$x1 + 0.6}] [expr {$top + 0.6}]
    }
}

# INPUT DEVICE
# A multi-finger device in its own tap ring, gate strap on top and leading up,
# drain and source strips leading down. The ring carries metal on its left side
# only, so that the strips can cross it.
proc input_ring {size deep_nwell} {
    global tap_margin dnw_margin contact_offset
    lassign $size w l nf
    set half_x [expr {$nf * ($l + 2 * $contact_offset) / 2.0 + 0.3 + $tap_margin}]
    set half_y [expr {double($w) / $nf / 2.0 + 0.5 + $tap_margin}]
    set outer [expr {$deep_nwell ? $dnw_margin + 0.55 : 0.6}]
    return [list $half_x $half_y $outer]
}

proc input_height {size deep_nwell} {
    lassign [input_ring $size $deep_nwell] half_x half_y outer
    return [expr {2 * ($half_y + $outer)}]
}

proc input_device {name type size x top nets above below {deep_nwell 0}} {
    global dnw_margin contact_offset
    lassign $size w l nf
    lassign $nets drain source gate body
    set finger_w [expr {double($w) / $nf}]
    lassign [input_ring $size $deep_nwell] half_x half_y outer
    set y [expr {$top - $outer - $half_y}]

    mos $name $type $w $l $nf $x $y
    set pad_y [gate_strap $type $x $l $nf $y $finger_w 1]
    stub $x $pad_y $above $gate

    set k 0
    foreach strip [strips $x $l $nf] {
        stub $strip [expr {$y - $finger_w / 2.0}] $below [expr {$k % 2 ? $drain : $source}]
        incr k
    }

    set x0 [expr {$x - $half_x}]
    set x1 [expr {$x + $half_x}]
    set y0 [expr {$y - $half_y}]
    set y1 [expr {$y + $half_y}]
    tap_ring [expr {$type eq "n" ? "p" : "n"}] $x0 $y0 $x1 $y1 {left}
    stub $x0 [expr {$y0 + 0.5}] $below $body

    if {$type eq "p"} {
        rect nwell [expr {$x0 - 0.6}] [expr {$y0 - 0.6}] [expr {$x1 + 0.6}] [expr {$y1 + 0.6}]
    }
    if {$deep_nwell} {
        set dx0 [expr {$x0 - $dnw_margin}]
        set dx1 [expr {$x1 + $dnw_margin}]
        set dy0 [expr {$y0 - $dnw_margin}]
        set dy1 [expr {$y1 + $dnw_margin}]
        rect dnwell $dx0 $dy0 $dx1 $dy1
        kit_draw mvdeep_nwell_draw
        # The well's tap line lies 0.03 um outside the box.
        set tap_x [expr {$dx1 + 0.03}]
        mcon [expr {$tap_x - 0.09}] [expr {$dy0 + 0.5}] [expr {$tap_x + 0.09}] [expr {$dy1 - 0.5}]
        stub $tap_x [expr {$dy0 + 0.5}] $below vdd
    }
}

# COMPENSATION RESISTOR
# Strips of equal length joined in series by metal1, an even count so that both
# ends land at the bottom, and one dummy strip at each side tied to vss.
proc strip_span {strips} {
    global res_width
    return [expr {([lindex $strips 0] + 2) * ($res_width + 0.48)}]
}

proc resistor_bottom {strips y_top} {
    return [expr {$y_top - [lindex $strips 1] - 4.3}]
}

proc resistor {name strips x y_top first last below} {
    global res_width
    lassign $strips count segment
    if {$count < 2 || $count % 2} {
        error "$name needs an even count of strips, not $count"
    }
    set pitch [expr {$res_width + 0.48}]
    set y [expr {$y_top - $segment / 2.0 - 2.1}]
    place $name sky130_fd_pr__res_high_po_0p69 $x $y \
        [list w $res_width l $segment nx [expr {$count + 2}] guard 0 wmax 0]
    set top [expr {$y + $segment / 2.0 + 1.0}]
    set bottom [expr {$y - $segment / 2.0 - 1.0}]
    for {set k 0} {$k < $count + 2} {incr k} {
        set strip_x [expr {$x + ($k - ($count + 1) / 2.0) * $pitch}]
        if {$k == 0 || $k == $count + 1} {
            rect metal1 [expr {$strip_x - 0.15}] $bottom [expr {$strip_x + 0.15}] $top
            stub $strip_x $bottom $below vss
        } elseif {$k == 1} {
            stub $strip_x $bottom $below $first
        } elseif {$k == $count} {
            stub $strip_x $bottom $below $last
        }
        if {$k >= 1 && $k < $count} {
            set end [expr {$k % 2 ? $top : $bottom}]
            rect metal1 $strip_x [expr {$end - 0.4}] [expr {$strip_x + $pitch}] [expr {$end + 0.4}]
        }
    }
}

# P HALF
set y 0.0
set ring_top $y
set p_gates [lsort -unique [list gp $p_unit_gate]]
set y [channel p_gate [expr {$y - 0.4}] $p_gates]
set y_unit [expr {$y - [lindex $p_unit 0] / 2.0 - 0.7}]
set p_finger [expr {[lindex $p_cascode 0] / double([lindex $p_cascode 2])}]
set y [channel p_link [expr {$y_unit - [lindex $p_unit 0] / 2.0 - 0.2}] {vdd vddi out ap jump}]
set y_cascode [expr {$y - $p_finger / 2.0 - 0.2}]
set y [channel p_cascode_gate [expr {$y_cascode - $p_finger / 2.0 - 0.7}] \
    [lsort -unique [list vcp $p_diode_cascode_gate]]]
set ring_bottom [expr {$y - 0.4}]
mirror p $p_unit $p_cascode $y_unit $y_cascode p_link p_gate p_cascode_gate vdd \
    [dict create unit_gate $p_unit_gate cascode_gate vcp out out diode_name MPD \
        diode_cascode_name MPCI diode_cascode_gate $p_diode_cascode_gate \
        diode_source vddi diode_gate gp diode_drain ap] \
    $ring_top $ring_bottom
mirror_ring n $ring_top $ring_bottom vdd p_link

# N HALF
set y [expr {$ring_bottom - $block_gap}]
set ring_top $y
set n_finger [expr {[lindex $n_cascode 0] / double([lindex $n_cascode 2])}]
set y [channel n_cascode_gate [expr {$y - 0.4}] [lsort -unique [list vcn $n_diode_cascode_gate]]]
set y_cascode [expr {$y - $n_finger / 2.0 - 0.7}]
set y [channel n_link [expr {$y_cascode - $n_finger / 2.0 - 0.2}] {jump out an vss}]
set y_unit [expr {$y - [lindex $n_unit 0] / 2.0 - 0.2}]
set n_gates [lsort -unique [list gn $n_unit_gate]]
set y [channel n_gate [expr {$y_unit - [lindex $n_unit 0] / 2.0 - 0.7}] $n_gates]
set ring_bottom [expr {$y - 0.4}]
mirror n $n_unit $n_cascode $y_unit $y_cascode n_link n_gate n_cascode_gate vss \
    [dict create unit_gate $n_unit_gate cascode_gate vcn out out diode_name MND \
        diode_cascode_name MNCI diode_cascode_gate $n_diode_cascode_gate \
        diode_source vss diode_gate gn diode_drain an] \
    $ring_bottom $ring_top
mirror_ring p $ring_top $ring_bottom vss n_link
set n_ring_bottom $ring_bottom

# COMPENSATION RESISTORS
set y [expr {$ring_bottom - $block_gap}]
set lower_ring_top $y
set res_top [expr {$y - 1.2}]
set rp_x [expr {$left + 0.6 + [strip_span $rp_strips] / 2.0}]
set rn_x [expr {$right - 0.6 - [strip_span $rn_strips] / 2.0}]
set y [channel resistors [expr {min([resistor_bottom $rp_strips $res_top], \
    [resistor_bottom $rn_strips $res_top])}] {ap gp an gn vgn vgp vss out}]
resistor RP $rp_strips $rp_x $res_top ap gp resistors
resistor RN $rn_strips $rn_x $res_top an gn resistors

# NEUTRALISING CAPACITOR
# Two interleaved metal2 combs, out and vgp, in the gap between the resistors
# just above their channel: fingers 0.14 um wide and 0.14 um apart. The out comb
# hangs from its bottom bar; the vgp comb from its top bar, which comes down the
# right side. Each reaches its bus below by a via and a metal1 stub. The combs
# are wiring, which the extraction measures; no device of the schematic stands
# for them (see xschem/amp.sch and doc/notes/compensation.md).
proc comb {x y fingers height a b below} {
    set pitch 0.28
    set bar 0.4
    set right [expr {$x + ($fingers - 1) * $pitch + 0.14}]
    # out: bottom bar and its fingers, every other one from the left
    rect metal2 $x $y [expr {$right - 0.28}] [expr {$y + $bar}]
    for {set k 0} {$k < $fingers} {incr k 2} {
        set fx [expr {$x + $k * $pitch}]
        rect metal2 $fx $y [expr {$fx + 0.14}] [expr {$y + $height - $bar - 0.14}]
    }
    # vgp: top bar, its fingers between, and a side bar down the right
    set top [expr {$y + $height}]
    rect metal2 $x [expr {$top - $bar}] [expr {$right + 0.44}] $top
    for {set k 1} {$k < $fingers} {incr k 2} {
        set fx [expr {$x + $k * $pitch}]
        rect metal2 $fx [expr {$y + $bar + 0.14}] [expr {$fx + 0.14}] $top
    }
    rect metal2 [expr {$right + 0.14}] [expr {$y - 0.5}] [expr {$right + 0.44}] $top
    # vias to metal1 stubs down to the buses
    set x_a [expr {$x + 0.6}]
    via1 $x_a [expr {$y + 0.2}]
    stub $x_a [expr {$y + 0.2}] $below $a
    set x_b [expr {$right + 0.29}]
    via1 $x_b [expr {$y - 0.35}]
    stub $x_b [expr {$y - 0.35}] $below $b
}

set cap_fingers 13
set cap_height 5.0
set cap_x [expr {round(($rp_x + [strip_span $rp_strips] / 2.0 + $rn_x - [strip_span $rn_strips] / 2.0) / 2.0)}]
set cap_y [expr {$bus(resistors,ap) + 0.75 + 1.0}]
comb $cap_x $cap_y $cap_fingers $cap_height out vgp resistors

# INPUT DEVICES AND REPLICAS
set n_x [expr {$left + 7.5}]
set p_x [expr {$right - 9.5}]
set row_height [expr {max([input_height $n_input 1], [input_height $p_input 0])}]
set y_row $y
set y [channel inputs [expr {$y_row - $row_height}] {ap an col vdd vgn vgp}]
input_device MNI n $n_input $n_x $y_row {ap col vgn col} resistors inputs 1
input_device MPI p $p_input $p_x $y_row {an col vgp col} resistors inputs
set y_row $y
set y [channel replicas [expr {$y_row - $row_height}] {vgn vgp repm vdd}]
input_device MNR n $n_input $n_x $y_row {vgn repm vgn repm} inputs replicas 1
input_device MPR p $p_input $p_x $y_row {vgp repm vgp repm} inputs replicas
set lower_ring_bottom [expr {$y - 0.4}]
tap_ring p [expr {$left - 0.6}] $lower_ring_bottom [expr {$right + 0.6}] $lower_ring_top {left right bottom top}
# the N mirror's ring and this one joined at both sides, which carries vss
foreach x [list [expr {$left - 0.6}] [expr {$right + 0.6}]] {
    rect metal1 [expr {$x - 0.125}] $lower_ring_top [expr {$x + 0.125}] $n_ring_bottom
}
tie [expr {$left - 0.6}] resistors vss
tie [expr {$right + 0.6}] resistors vss

# TRUNKS AND BUSES
trunks
buses

# PORTS
set index 1
foreach {net channel} {col inputs out p_link vgn inputs vgp inputs repm replicas vcp p_cascode_gate
        vcn n_cascode_gate vcpi p_cascode_gate vcni n_cascode_gate vddi p_link vdd p_link vss n_link} {
    if {[info exists bus($channel,$net)]} {
        port_label $net $channel $index
        incr index
    }
}

# OUTPUT
select top cell
set bbox [box values]
set area_width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
set area_height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
puts [format "amp: %.1f um x %.1f um, %.0f um2, fits a column pitch of %.1f um" \
    $area_width $area_height [expr {$area_width * $area_height}] $area_width]
writeall force
gds write amp.gds
quit -noprompt
