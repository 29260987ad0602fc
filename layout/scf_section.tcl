# scf_section layout

source [file join [file dirname [file normalize [info script]]] lib.tcl]
start_cell scf_section1
set array scf_caparray[string range $cell [string length scf_section] end]
foreach made [list $array scf_opamp scf_tgate scf_xswitch scf_xswitch_s2 scf_xswitch_hold scf_xswitch_top] {
    if {![file readable $made.mag]} {
        fail "cannot read $made.mag in [pwd]; build the cells first"
    }
}

# Switches of the driven side, south of the array, as {name cell a b on onb}
set south_switches {
    S1 scf_tgate vi a p1 p1b
    S3 scf_tgate a vcm p2 p2b
    S6 scf_tgate d vo p1 p1b
    S8 scf_tgate d vcm p2 p2b
}

# Switches of the x side, north of the array, as {name cell x y onb on}
set north_switches {
    S2 scf_xswitch_s2 x b p1eb p1e
    S5 scf_xswitch_s2 x c p1eb p1e
    T1 scf_xswitch_top x t1 joinb join
    T2 scf_xswitch_top x t2 joinb join
    H scf_xswitch_hold x vcm holdb hold
    S4 scf_xswitch b vcm p2b {}
    S7 scf_xswitch c vcm p2b {}
    V1 scf_xswitch t1 vcm preb {}
    V2 scf_xswitch t2 vcm preb {}
}

# Bus lines, from the line nearest the array outwards
set north_signals {t1 t2 b c x vcm}
set north_controls {p1e p1eb p2b join joinb preb hold holdb vdd}
set south_signals {vi a d vo vcm}
set south_controls {p1 p1b p2 p2b vdd vss ibias pd az aze}

# Spaces in internal units
set bus_gap [iu 1.0]
set row_gap [iu 1.2]
set switch_pitch_extra [iu 1.0]
set keep_clear [iu 1.2]
set gap_pitch [iu 1.0]
set metal4_half [iu 0.2]
set stub [iu 0.5]
set minimum_metal3 [iu 0.62]
set via4_side 236
set metal5_half 160

# Read the port rectangles of a drawn cell from its file, as net -> {layer x1 y1 x2 y2}
proc cell_pins {made} {
    set pins [dict create]
    set handle [open $made.mag]
    foreach line [split [read $handle] \n] {
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x1 y1 x2 y2 net]} {
            dict set pins $net [list $layer $x1 $y1 $x2 $y2]
        }
    }
    close $handle
    return $pins
}

# Map a pin of a placed block to the section: its layer and its rectangle
proc placed_pin {block pins net} {
    if {![dict exists $pins $net]} {
        fail "a placed cell has no pin $net"
    }
    lassign [dict get $pins $net] layer x1 y1 x2 y2
    set xa [block_x $block $x1]
    set xb [block_x $block $x2]
    set ya [block_y $block $y1]
    set yb [block_y $block $y2]
    return [list $layer [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
}

# Take a metal2 pin out of its cell past the edge at edge_y, with a via2 there, and return the via's point
proc metal2_exit {pin x edge_y} {
    global stub vias via2_half track_width track_reach
    lassign $pin layer x1 y1 x2 y2
    if {$layer ne "metal2"} {
        fail "a switch pin is on $layer, not metal2"
    }
    set half [expr {$track_width / 2}]
    if {$edge_y < $y1} {
        set y [expr {$edge_y - $stub}]
        rect metal2 [expr {$x - $half}] [expr {$y - $track_reach}] [expr {$x + $half}] $y2
    } else {
        set y [expr {$edge_y + $stub}]
        rect metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] [expr {$y + $track_reach}]
    }
    lappend vias [list via2 $x $y $via2_half]
    return [list $x $y]
}

# Join a metal1 ring strip to metal3 beside its cell: via1, metal2 west to x, via2
proc ring_exit {pin x} {
    global vias via1_half via2_half track_width track_reach
    lassign $pin layer x1 y1 x2 y2
    set ring_x [expr {($x1 + $x2) / 2}]
    set y [expr {($y1 + $y2) / 2}]
    set half [expr {$track_width / 2}]
    rect metal2 [expr {$x - $track_reach}] [expr {$y - $half}] [expr {$ring_x + $track_reach}] [expr {$y + $half}]
    lappend vias [list via1 $ring_x $y $via1_half] [list via2 $x $y $via2_half]
    return [list $x $y]
}

# Refuse metal3 drops of different nets that would touch
proc check_drops {drops} {
    global trunk_half
    set space [iu 0.3]
    foreach first $drops {
        foreach second $drops {
            lassign $first net_a xa ya la
            lassign $second net_b xb yb lb
            if {$net_a eq $net_b || abs($xa - $xb) >= 2 * $trunk_half + $space} {
                continue
            }
            if {min(max($ya, $la), max($yb, $lb)) + $trunk_half + $space > max(min($ya, $la), min($yb, $lb)) - $trunk_half} {
                fail "the drops of $net_a and $net_b at x [expr {$xa / 200.0}] and [expr {$xb / 200.0}] um would touch"
            }
        }
    }
}

# A bus whose lines are placed from the array outwards: north lines go up from
# start, south lines go down.  Return net -> line y.
proc bus_lines {nets start direction} {
    global track_pitch
    set lines [dict create]
    set index 0
    foreach net $nets {
        dict set lines $net [expr {$start + $direction * $index * $track_pitch}]
        incr index
    }
    return $lines
}

# Draw the metal3 drops and the metal2 lines of a bus; each drop is {net x y}
proc draw_lines {lines drops} {
    global vias via2_half trunk_half track_width track_reach minimum_metal3
    set checked {}
    foreach drop $drops {
        lassign $drop net x y
        set ly [dict get $lines $net]
        lappend checked [list $net $x $y $ly]
        lappend ends($net) $x
        set low [expr {min($y, $ly) - $trunk_half}]
        set high [expr {max(max($y, $ly) + $trunk_half, $low + $minimum_metal3)}]
        rect metal3 [expr {$x - $trunk_half}] $low [expr {$x + $trunk_half}] $high
        lappend vias [list via2 $x $ly $via2_half]
    }
    check_drops $checked
    dict for {net ly} $lines {
        if {![info exists ends($net)]} {
            fail "bus line $net has no drop"
        }
        set x1 [expr {[tcl::mathfunc::min {*}$ends($net)] - $track_reach}]
        set x2 [expr {[tcl::mathfunc::max {*}$ends($net)] + $track_reach}]
        rect metal2 $x1 [expr {$ly - $track_width / 2}] $x2 [expr {$ly + $track_width / 2}]
        dict set extent $net [list $x1 $x2]
    }
    return $extent
}

# Stack a via3 on a metal3 point and return the metal4 pad's point
proc via3_at {x y} {
    global vias via3_half metal4_half
    rect metal4 [expr {$x - $metal4_half}] [expr {$y - $metal4_half}] [expr {$x + $metal4_half}] [expr {$y + $metal4_half}]
    lappend vias [list via3 $x $y $via3_half]
}

if {[catch {
    start_placement $cell
    foreach made [list $array scf_opamp scf_tgate scf_xswitch scf_xswitch_s2 scf_xswitch_hold scf_xswitch_top] {
        set pins($made) [cell_pins $made]
        set box($made) [cell_box $made]
    }

    # Place the array at the origin and the op-amp east of it, past a gap for the metal4 risers
    lassign $box($array) ax1 ay1 ax2 ay2
    set placed_array [place_block $array xarray 0 0]
    set risers {p2b vdd vcm pd ibias x}
    set gap_x0 [expr {$ax2 - $ax1 + [iu 1.5]}]
    foreach net $risers {
        set riser_x($net) [expr {$gap_x0 + [lsearch $risers $net] * $gap_pitch}]
    }
    set opamp_x [expr {$riser_x(x) + [iu 1.5]}]
    set placed_opamp [place_block scf_opamp xamp $opamp_x 0]
    set array_top [expr {$ay2 - $ay1}]

    # Bring the op-amp's inner ports to metal4 and west to their risers: inn above inp,
    # both taken from a free point of their metal2 tracks
    set taps [dict create inn {16.3 66.2 metal2} inp {19.0 65.0 metal2} ibias {15.01 51.5 metal3} pd {5.5 58.0 metal3}]
    set riser_of [dict create inn x inp vcm ibias ibias pd pd]
    dict for {net tap} $taps {
        lassign $tap tap_x tap_y layer
        lassign [placed_pin $placed_opamp $pins(scf_opamp) $net] pin_layer px1 py1 px2 py2
        if {$pin_layer ne $layer} {
            fail "the op-amp's $net is on $pin_layer, not $layer"
        }
        set x [expr {$opamp_x + [iu $tap_x]}]
        set y [iu $tap_y]
        if {$x < $px1 || $x > $px2} {
            fail "the tap of $net at x $tap_x um lies off its pin"
        }
        if {$layer eq "metal2"} {
            set pin_y [expr {($py1 + $py2) / 2}]
            lappend vias [list via2 $x $pin_y $via2_half]
            rect metal3 [expr {$x - $trunk_half}] [expr {$pin_y - $trunk_half}] [expr {$x + $trunk_half}] [expr {$y + $trunk_half}]
        }
        via3_at $x $y
        set riser [dict get $riser_of $net]
        rect metal4 $riser_x($riser) [expr {$y - $metal4_half}] $x [expr {$y + $metal4_half}]
        set riser_y($riser) $y
    }

    # Lay out the north buses and the x-side switches above the array
    set north_start [expr {$array_top + $bus_gap}]
    set north_lines [bus_lines $north_signals $north_start 1]
    set row_y [expr {$north_start + [llength $north_signals] * $track_pitch + $row_gap}]
    set drops {}
    set control_drops {}

    # Drop the array's x-side pins through metal5, metal4 and metal3 to their lines
    set keep_out {}
    foreach net {t1 t2 b c} {
        lassign [placed_pin $placed_array $pins($array) $net] layer x1 y1 x2 y2
        if {$layer ne "metal5"} {
            fail "the array's $net is on $layer, not metal5"
        }
        set x [expr {($x1 + $x2) / 2}]
        set y [expr {$y2 + [iu 1.2]}]
        rect metal5 [expr {$x - $metal5_half}] $y1 [expr {$x + $metal5_half}] [expr {$y + $metal5_half}]
        rect metal4 [expr {$x - $via4_side / 2}] [expr {$y - $via4_side / 2}] [expr {$x + $via4_side / 2}] [expr {$y + $via4_side / 2}]
        lappend vias [list via4 $x $y [expr {$via4_side / 2}]]
        set via_x [expr {$x + $via4_side / 2 - $metal4_half}]
        set via_y [expr {$y + $via4_side / 2 + [iu 0.6]}]
        rect metal4 [expr {$via_x - $metal4_half}] $y [expr {$via_x + $metal4_half}] [expr {$via_y + $metal4_half}]
        via3_at $via_x $via_y
        lappend drops [list $net $via_x $via_y]
        lappend keep_out $via_x
    }

    # Place the switches in a row, each clear of the array's drops, with its vdd exit to its west
    set x [iu 2.0]
    foreach {name made x_net y_net onb_net on_net} $north_switches {
        lassign $box($made) bx1 by1 bx2 by2
        set width [expr {[iu 1.6] + $bx2 - $bx1}]
        foreach point [lsort -integer $keep_out] {
            if {$point + $keep_clear > $x && $point - $keep_clear < $x + $width} {
                set x [expr {$point + $keep_clear}]
            }
        }
        set block [place_block $made x$name [expr {$x + [iu 1.6]}] $row_y]
        set bottom [block_y $block $by1]
        set top [block_y $block $by2]
        foreach {pin net} [list x $x_net y $y_net] {
            set rectangle [placed_pin $block $pins($made) $pin]
            lassign $rectangle layer x1 y1 x2 y2
            set centre [expr {$pin eq "x" && $made ne "scf_xswitch" ? $x1 + [iu 0.2] : ($x1 + $x2) / 2}]
            lappend drops [list $net {*}[metal2_exit $rectangle $centre $bottom]]
        }
        foreach {pin net} [list onb $onb_net on $on_net] {
            if {$net eq ""} {
                continue
            }
            set rectangle [placed_pin $block $pins($made) $pin]
            lassign $rectangle layer x1 y1 x2 y2
            lappend control_drops [list $net {*}[metal2_exit $rectangle [expr {($x1 + $x2) / 2}] $top]]
        }
        lappend control_drops [list vdd {*}[ring_exit [placed_pin $block $pins($made) vdd] $x]]
        set x [expr {[block_x $block $bx2] + $switch_pitch_extra}]
    }
    if {$x > $gap_x0} {
        fail "the row of x-side switches reaches [expr {$x / 200.0}] um, past the array's [expr {$gap_x0 / 200.0}] um"
    }
    set north_top [expr {$row_y + [tcl::mathfunc::max {*}[lmap made {scf_xswitch scf_xswitch_s2 scf_xswitch_hold} {lindex $box($made) 3}]]}]
    set control_start [expr {$north_top + $stub + $row_gap}]
    set north_control_lines [bus_lines $north_controls $control_start 1]

    # Lay out the south buses and the driven-side switches below the array
    set south_start [expr {-$bus_gap}]
    set south_lines [bus_lines $south_signals $south_start -1]
    set row_top [expr {$south_start - ([llength $south_signals] - 1) * $track_pitch - $row_gap - $stub}]
    lassign $box(scf_tgate) tx1 ty1 tx2 ty2
    set row_bottom [expr {$row_top - ($ty2 - $ty1)}]
    set south_control_lines [bus_lines $south_controls [expr {$row_bottom - $stub - $row_gap}] -1]
    set south_drops {}
    set south_control_drops {}

    # Drop the array's driven-side pins and its ring
    foreach net {vi vo a d vss} {
        lassign [placed_pin $placed_array $pins($array) $net] layer x1 y1 x2 y2
        if {$layer ne "metal3"} {
            fail "the array's $net is on $layer, not metal3"
        }
        set drop [list $net [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
        if {$net eq "vss"} {
            lappend south_control_drops $drop
        } else {
            lappend south_drops $drop
        }
    }

    # Place the transmission gates upside down, a and b facing the signal lines; on leaves east on metal2
    set x [expr {[iu 5.03] + $keep_clear}]
    foreach {name made a_net b_net on_net onb_net} $south_switches {
        set block [place_block $made x$name [expr {$x + [iu 2.0]}] $row_bottom upsidedown]
        foreach {pin net} [list a $a_net b $b_net] {
            lassign [placed_pin $block $pins($made) $pin] layer x1 y1 x2 y2
            lappend south_drops [list $net [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
        }
        lassign [placed_pin $block $pins($made) onb] layer x1 y1 x2 y2
        lappend south_control_drops [list $onb_net {*}[metal2_exit [list $layer $x1 $y1 $x2 $y2] [expr {($x1 + $x2) / 2}] $row_bottom]]
        lassign [placed_pin $block $pins($made) on] layer x1 y1 x2 y2
        set right [block_x $block $tx2]
        set exit_x [expr {$right + [iu 0.6]}]
        set y [expr {($y1 + $y2) / 2}]
        rect metal2 $x1 [expr {$y - $track_width / 2}] [expr {$exit_x + $track_reach}] [expr {$y + $track_width / 2}]
        lappend vias [list via2 $exit_x $y $via2_half]
        lappend south_control_drops [list $on_net $exit_x $y]
        lappend south_control_drops [list vdd {*}[ring_exit [placed_pin $block $pins($made) vdd] [expr {$x + [iu 1.2]}]]]
        lappend south_control_drops [list vss {*}[ring_exit [placed_pin $block $pins($made) vss] [expr {$x + [iu 0.4]}]]]
        set x [expr {$exit_x + [iu 1.0]}]
    }
    if {$x > $gap_x0} {
        fail "the row of transmission gates reaches [expr {$x / 200.0}] um, past the array's [expr {$gap_x0 / 200.0}] um"
    }

    # Drop the op-amp's bus lines at their vias
    foreach {net tap_x tap_y signal} {out 17.56 0.20 1 vcm 29.69 2.30 1 aze 19.26 0.62 0 az 26.29 1.04 0 vss 30.54 3.14 0 vdd 34.42 2.72 0} {
        set drop [list [expr {$net eq "out" ? "vo" : $net}] [expr {$opamp_x + [iu $tap_x]}] [iu $tap_y]]
        if {$signal} {
            lappend south_drops $drop
        } else {
            lappend south_control_drops $drop
        }
    }

    # Run the metal4 risers between the buses, each to a via3 on its line
    foreach {riser low_lines low_net high_lines high_net} {
        x {} {} north_lines x
        vcm south_lines vcm north_lines vcm
        vdd south_control_lines vdd north_control_lines vdd
        p2b south_control_lines p2b north_control_lines p2b
        pd south_control_lines pd {} {}
        ibias south_control_lines ibias {} {}
    } {
        set low [expr {$low_lines eq "" ? $riser_y($riser) : [dict get [set $low_lines] $low_net]}]
        set high [expr {$high_lines eq "" ? $riser_y($riser) : [dict get [set $high_lines] $high_net]}]
        rect metal4 [expr {$riser_x($riser) - $metal4_half}] [expr {$low - $metal4_half}] \
            [expr {$riser_x($riser) + $metal4_half}] [expr {$high + $metal4_half}]
        foreach {lines net y} [list $low_lines $low_net $low $high_lines $high_net $high] {
            if {$lines eq ""} {
                continue
            }
            via3_at $riser_x($riser) $y
            set drop [list $net $riser_x($riser) $y]
            switch $lines {
                north_lines {lappend drops $drop}
                north_control_lines {lappend control_drops $drop}
                south_lines {lappend south_drops $drop}
                south_control_lines {lappend south_control_drops $drop}
            }
        }
    }

    # Draw the four buses
    set extents [dict create]
    foreach {lines line_drops} {north_lines drops north_control_lines control_drops south_lines south_drops
            south_control_lines south_control_drops} {
        set extents [dict merge $extents [draw_lines [set $lines] [set $line_drops]]]
        foreach net [dict keys [set $lines]] {
            dict set line_of $net [dict get [set $lines] $net]
        }
    }
    paint_vias

    # Label the ports on their lines, those of both buses on the south ones
    foreach {lines} {south_lines south_control_lines} {
        dict for {net y} [set $lines] {
            dict set line_of $net $y
        }
    }
    set index 1
    foreach net {vdd vss vcm vi vo ibias pd p1 p1b p2 p2b p1e p1eb join joinb preb hold holdb az aze} {
        lassign [dict get $extents $net] x1 x2
        set y [dict get $line_of $net]
        label_port $net metal2 $index $x1 [expr {$y - $track_width / 2}] [expr {$x1 + [iu 0.4]}] [expr {$y + $track_width / 2}]
        incr index
    }
} message]} {
    fail "layout failed: $message\n$::errorInfo"
}

save_cell
