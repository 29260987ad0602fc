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

# Switches of the x side, two for each top plate of the array, as {plate dummied
# onb on single onb}: the dummied switch joins the plate to x, the single one to vcm
set plate_switches {
    t1 {T1 scf_xswitch_top joinb join} {V1 preb}
    c {S5 scf_xswitch_s2 p1eb p1e} {S7 p2b}
    b {S2 scf_xswitch_s2 p1eb p1e} {S4 p2b}
    t2 {T2 scf_xswitch_top joinb join} {V2 preb}
}
set hold_switch {H scf_xswitch_hold holdb hold}

# Bus lines, from the line nearest the array outwards, each complement beside its phase
set north_controls {p1e p1eb join joinb hold holdb p2b p2 preb vdd}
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
set exit_room [iu 1.6]
set shield_pitch [iu 1.4]
set shield_clear [iu 0.45]

# Foot of the p2 trim over S4 and S7, in um above the switch cell's bottom
set p2_trim_foot 1.32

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

# Return the centre x of a pin in its cell
proc pin_centre {pins net} {
    if {![dict exists $pins $net]} {
        fail "a switch cell has no pin $net"
    }
    lassign [dict get $pins $net] layer x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2}]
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

    # Place the array at the origin and the op-amp east of it, past a gap for the
    # metal4 risers and the column of x
    lassign $box($array) ax1 ay1 ax2 ay2
    set placed_array [place_block $array xarray 0 0]
    set array_top [expr {$ay2 - $ay1}]
    set gap_x0 [expr {$ax2 - $ax1 + [iu 1.5]}]
    set gap_risers {vcm pd ibias}
    foreach net $gap_risers {
        set riser_x($net) [expr {$gap_x0 + [lsearch $gap_risers $net] * $gap_pitch}]
    }
    set column_x [expr {$riser_x(ibias) + [iu 3.0]}]
    set opamp_x [expr {$column_x + [iu 2.5]}]
    set placed_opamp [place_block scf_opamp xamp $opamp_x 0]

    # Run vdd, p2b and p2 up the west side of the array, so that they never pass x
    set riser_x(vdd) [iu -2.0]
    set riser_x(p2b) [iu -3.0]
    set riser_x(p2) [iu -4.0]

    # Bring the op-amp's inp, ibias and pd to metal4 at free points of their tracks
    set taps [dict create inp {20.0 65.4 metal2} ibias {15.01 51.5 metal3} pd {5.5 58.0 metal3}]
    set riser_of [dict create inp vcm ibias ibias pd pd]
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

    # Find where x leaves the op-amp: a stack of vias on the track of inn
    lassign [placed_pin $placed_opamp $pins(scf_opamp) inn] layer px1 py1 px2 py2
    if {$layer ne "metal2"} {
        fail "the op-amp's inn is on $layer, not metal2"
    }
    set tap_x [expr {$opamp_x + [iu 19.26]}]
    set exit_y [expr {($py1 + $py2) / 2}]
    if {$tap_x < $px1 || $tap_x > $px2} {
        fail "the tap of inn lies off its pin"
    }

    # Wall the tap's metal3 off from the op-amp's out on vcm: the stub of inp to
    # the east, carried down past the tap, and a line to the west tied to the plate
    set inp_x [expr {$opamp_x + [iu [lindex [dict get $taps inp] 0]]}]
    rect metal3 [expr {$inp_x - $trunk_half}] [expr {$exit_y - [iu 0.5]}] [expr {$inp_x + $trunk_half}] [expr {$exit_y + [iu 0.5]}]
    set wall_x [expr {2 * $tap_x - $inp_x}]
    rect metal3 [expr {$wall_x - $trunk_half}] [expr {$exit_y - [iu 1.55]}] [expr {$wall_x + $trunk_half}] [expr {$exit_y + [iu 0.55]}]
    via3_at $wall_x [expr {$exit_y - [iu 1.3]}]

    # Set the heights north of the array: the plate pins' vias, the jogs that join
    # them to their switches, the shield lines on vcm around the trunk of x, and the row
    set stack_y [expr {$array_top + [iu 1.2]}]
    set jog_y [expr {$array_top + [iu 2.4]}]
    set guard3_y [expr {$jog_y - $shield_pitch}]
    set guard2_y [expr {$jog_y + $shield_pitch}]
    set trunk_y [expr {$guard2_y + $shield_pitch}]
    set guard1_y [expr {$trunk_y + $shield_pitch}]
    set row_y [expr {$guard1_y + $stub}]

    # Find each plate pin and the via that takes it down from metal5
    set plates {}
    foreach {plate dummied single} $plate_switches {
        lassign [placed_pin $placed_array $pins($array) $plate] layer x1 y1 x2 y2
        if {$layer ne "metal5"} {
            fail "the array's $plate is on $layer, not metal5"
        }
        set pin_x [expr {($x1 + $x2) / 2}]
        set pin_bottom($plate) $y1
        lappend plates [list $plate $pin_x]
        set switches_of($plate) [list $dummied $single]
    }
    set plates [lsort -integer -index 1 $plates]

    # Put each plate's via on the east side of its pin, or on the west side when the
    # next plate is near, because the jog of a plate whose switches are pushed east
    # would otherwise meet the via of the next one
    set near_plates [iu 5.0]
    foreach entry $plates next [lrange $plates 1 end] {
        lassign $entry plate pin_x
        set side 1
        if {$next ne "" && [lindex $next 1] - $pin_x < $near_plates} {
            set side -1
        }
        set via_x($plate) [expr {$pin_x + $side * ($via4_side / 2 - $metal4_half)}]
    }

    # Place the two switches of each plate around its via, the single one to the west
    lassign $box(scf_xswitch) sx1 sy1 sx2 sy2
    set single_width [expr {$sx2 - $sx1}]
    set single_pin [expr {[pin_centre $pins(scf_xswitch) x] - $sx1}]
    set row_items {}
    set previous_right {}
    foreach entry $plates {
        lassign $entry plate pin_x
        lassign $switches_of($plate) dummied_switch single_switch
        lassign $dummied_switch dummied_name made onb_net on_net
        lassign $single_switch single_name single_onb
        lassign $box($made) dx1 dy1 dx2 dy2
        set dummied_offset [expr {$exit_room + $single_width + $switch_pitch_extra + $exit_room}]
        set dummied_pin [expr {$dummied_offset + [pin_centre $pins($made) y] - $dx1}]
        set left [expr {$via_x($plate) - ($exit_room + $single_pin + $dummied_pin) / 2}]
        if {$previous_right ne ""} {
            set left [expr {max($left, $previous_right + $switch_pitch_extra)}]
        }
        lappend row_items [list $single_name scf_xswitch $plate vcm $single_onb {} $left]
        lappend row_items [list $dummied_name $made x $plate $onb_net $on_net [expr {$left + $dummied_offset - $exit_room}]]
        set previous_right [expr {$left + $dummied_offset + $dx2 - $dx1}]
    }

    # Put the hold in the easternmost space of the row that takes it
    lassign $hold_switch hold_name hold_made hold_onb hold_on
    lassign $box($hold_made) hx1 hy1 hx2 hy2
    set hold_width [expr {$exit_room + $hx2 - $hx1}]
    set hold_left {}
    for {set index [expr {[llength $row_items] - 1}]} {$index >= 1} {incr index -2} {
        set end [expr {$index == [llength $row_items] - 1 ? $gap_x0 : [lindex $row_items [expr {$index + 1}] end] - $switch_pitch_extra}]
        lassign [lindex $row_items $index] name made
        lassign $box($made) bx1 by1 bx2 by2
        set start [expr {[lindex $row_items $index end] + $exit_room + $bx2 - $bx1 + $switch_pitch_extra}]
        if {$end - $start >= $hold_width} {
            set hold_left [expr {$end - $hold_width}]
            break
        }
    }
    if {$hold_left eq ""} {
        fail "the row of x-side switches has no space for the hold"
    }
    lappend row_items [list $hold_name $hold_made x vcm $hold_onb $hold_on $hold_left]

    # Draw each switch: signal pins down to their lines, controls up to theirs and
    # the vdd ring out to the west
    set x_drops {}
    set control_drops {}
    foreach item $row_items {
        lassign $item name made x_net y_net onb_net on_net left
        set block [place_block $made x$name [expr {$left + $exit_room}] $row_y]
        set top [block_y $block [lindex $box($made) 3]]
        if {[block_x $block [lindex $box($made) 2]] > $gap_x0} {
            fail "switch $name reaches past the array's [expr {$gap_x0 / 200.0}] um"
        }
        foreach {pin net} [list x $x_net y $y_net] {
            set rectangle [placed_pin $block $pins($made) $pin]
            lassign $rectangle layer x1 y1 x2 y2
            set centre [expr {$pin eq "x" && $made ne "scf_xswitch" ? $x1 + [iu 0.2] : ($x1 + $x2) / 2}]
            switch $net {
                x {
                    set target $trunk_y
                    lappend x_drops $centre
                }
                vcm {
                    set target $guard1_y
                }
                default {
                    set target $jog_y
                    lappend jog_ends($net) $centre
                }
            }
            metal2_exit $rectangle $centre [expr {$target + $stub}]
        }
        foreach {pin net} [list onb $onb_net on $on_net] {
            if {$net eq ""} {
                continue
            }
            set rectangle [placed_pin $block $pins($made) $pin]
            lassign $rectangle layer x1 y1 x2 y2
            lappend control_drops [list $net {*}[metal2_exit $rectangle [expr {($x1 + $x2) / 2}] $top]]
        }
        lappend control_drops [list vdd {*}[ring_exit [placed_pin $block $pins($made) vdd] $left]]

        # Trim p2b with p2 over S4 and S7, which have no dummy: a metal3 drop of p2 west
        # of the gate's and a plate over the x strip that matches the gate's wiring to b
        # or c, so the two edges at the end of p2 leave no net charge on the plate
        if {$made eq "scf_xswitch" && $onb_net eq "p2b"} {
            lassign [placed_pin $block $pins($made) onb] layer gx1 gy1 gx2 gy2
            set gate_x [expr {($gx1 + $gx2) / 2}]
            set trim_x [expr {$gate_x - 2 * $trunk_half - [iu 0.3]}]
            set trim_bottom [expr {[block_y $block [lindex $box($made) 1]] + [iu $p2_trim_foot]}]
            lappend control_drops [list p2 $trim_x $trim_bottom]
            rect metal3 [expr {$trim_x - $trunk_half}] [expr {$trim_bottom - $trunk_half}] $gx1 $top
        }
    }
    set north_top [expr {$row_y + [tcl::mathfunc::max {*}[lmap made {scf_xswitch scf_xswitch_s2 scf_xswitch_hold} {lindex $box($made) 3}]]}]
    set control_start [expr {$north_top + $stub + $row_gap}]
    set north_control_lines [bus_lines $north_controls $control_start 1]

    # Screen the control lines from the row's x strips: a metal2 line on vcm between
    # them and metal1 on vcm under the lines, joined to the shield east of the row
    set screen_y [expr {$north_top + [iu 1.0]}]
    set screen_west [expr {[lindex $row_items 0 end] - [iu 0.5]}]
    set screen_top [expr {[dict get $north_control_lines vdd] + $track_width / 2}]
    rect metal2 $screen_west [expr {$screen_y - $track_width / 2}] [expr {$column_x + $shield_pitch + $track_reach}] [expr {$screen_y + $track_width / 2}]
    rect metal1 $screen_west [expr {$north_top + [iu 0.3]}] [expr {$column_x + $shield_pitch + $track_reach}] $screen_top
    rect metal3 [expr {$column_x + $shield_pitch - $trunk_half}] $guard1_y [expr {$column_x + $shield_pitch + $trunk_half}] [expr {$screen_y + $trunk_half}]
    lappend vias [list via2 [expr {$column_x + $shield_pitch}] $screen_y $via2_half]
    for {set x [expr {$screen_west + [iu 1.0]}]} {$x < $column_x} {incr x [iu 8.0]} {
        lappend vias [list via1 $x $screen_y $via1_half]
    }

    # Find each plate's jog and the hole that its vias need in the metal4 over the row
    set holes {}
    set jog_extent {}
    foreach entry $plates {
        lassign $entry plate pin_x
        set x $via_x($plate)
        lappend holes [list [expr {$pin_x - $via4_side / 2 - $shield_clear}] [expr {$stack_y - $via4_side / 2 - $shield_clear}] \
            [expr {$pin_x + $via4_side / 2 + $shield_clear}] [expr {$jog_y + $metal4_half + $shield_clear}]]
        set ends [concat $jog_ends($plate) $x]
        set jog($plate) [list [expr {[tcl::mathfunc::min {*}$ends] - $track_reach}] [expr {[tcl::mathfunc::max {*}$ends] + $track_reach}]]
        lappend jog_extent {*}$jog($plate)
    }
    set west_x [expr {min([tcl::mathfunc::min {*}$jog_extent], [tcl::mathfunc::min {*}$x_drops] - $track_reach) - [iu 0.8]}]
    if {$west_x < $riser_x(vdd) + [iu 2.0]} {
        fail "the shield of x reaches the risers west of the array"
    }

    # Cover x, b and c with metal4 on vcm: over the row's lines, down the column and
    # under the metal5 run over the op-amp, with holes for the vias of x and the plates
    set ceiling_west [expr {$west_x - [iu 0.5]}]
    set column_half [iu 1.8]
    set plate_west [expr {$riser_x(vcm) - $metal4_half}]
    set plate_east [expr {$opamp_x + [iu 19.5]}]
    set plate_half [expr {5 * $metal5_half}]
    set hole_half [expr {$via4_side / 2 + $shield_clear}]
    foreach point [list $column_x $tap_x] {
        lappend holes [list [expr {$point - $hole_half}] [expr {$exit_y - $hole_half}] [expr {$point + $hole_half}] [expr {$exit_y + $hole_half}]]
    }
    rect metal4 $ceiling_west [expr {$array_top + [iu 0.5]}] [expr {$column_x + $column_half}] $row_y
    rect metal4 [expr {$column_x - $column_half}] [expr {$exit_y - $plate_half}] [expr {$column_x + $column_half}] $row_y
    holed_plane metal4 $plate_west [expr {$exit_y - $plate_half}] $plate_east [expr {$exit_y + $plate_half}] $holes

    # Lay metal1 on vcm under the row's lines and the column
    rect metal1 $ceiling_west [expr {$array_top + [iu 0.5]}] [expr {$column_x + $column_half}] [expr {$row_y - [iu 0.3]}]
    rect metal1 [expr {$column_x - $column_half}] [expr {$exit_y - $shield_pitch - [iu 0.5]}] \
        [expr {$column_x + $column_half}] [expr {$array_top + [iu 0.5]}]

    # Draw the shield lines on vcm beside x, b and c: three under the row, one on
    # each side of the column and one across its foot, closed by a wall to the west
    set east_x [expr {$column_x + $shield_pitch}]
    set inner_x [expr {$column_x - $shield_pitch}]
    set foot_y [expr {$exit_y - $shield_pitch}]
    foreach {y east} [list $guard1_y $east_x $guard2_y $inner_x $guard3_y $inner_x] {
        rect metal3 [expr {$west_x - $trunk_half}] [expr {$y - $trunk_half}] [expr {$east + $trunk_half}] [expr {$y + $trunk_half}]
    }
    rect metal3 [expr {$west_x - $trunk_half}] [expr {$guard3_y - $trunk_half}] [expr {$west_x + $trunk_half}] [expr {$guard1_y + $trunk_half}]
    foreach {x top} [list $inner_x $guard2_y $east_x $guard1_y] {
        rect metal3 [expr {$x - $trunk_half}] [expr {$foot_y - $trunk_half}] [expr {$x + $trunk_half}] [expr {$top + $trunk_half}]
    }
    rect metal3 [expr {$inner_x - $trunk_half}] [expr {$foot_y - $trunk_half}] [expr {$east_x + $trunk_half}] [expr {$foot_y + $trunk_half}]

    # Tie the shield's layers together
    for {set x [expr {$west_x + [iu 2.0]}]} {$x < $inner_x - [iu 1.0]} {incr x [iu 8.0]} {
        foreach y [list $guard1_y $guard2_y] {
            via_stack $x $y metal3 metal4
        }
    }
    foreach y [list $guard3_y $guard1_y] {
        via_stack $west_x $y metal1 metal3
        via_stack $west_x $y metal3 metal4
    }
    via_stack $inner_x $guard3_y metal1 metal3
    for {set y [expr {$exit_y + $hole_half + [iu 0.5]}]} {$y < $guard2_y - [iu 0.5]} {incr y [iu 5.0]} {
        foreach x [list $inner_x $east_x] {
            via_stack $x $y metal1 metal3
            via_stack $x $y metal3 metal4
        }
    }

    # Run metal5 lines on vcm beside the metal5 of x
    set side_offset [expr {4 * $metal5_half}]
    foreach side {-1 1} {
        set y [expr {$exit_y + $side * $side_offset}]
        rect metal5 [expr {$column_x - $metal5_half}] [expr {$y - $metal5_half}] [expr {$tap_x + $metal5_half}] [expr {$y + $metal5_half}]
        foreach x [list $column_x $tap_x] {
            lappend vias [list via4 $x $y [expr {$via4_side / 2}]]
        }
    }

    # Drop the plate pins through metal5, metal4 and metal3 to their jogs
    foreach entry $plates {
        lassign $entry plate pin_x
        set x $via_x($plate)
        rect metal5 [expr {$pin_x - $metal5_half}] $pin_bottom($plate) [expr {$pin_x + $metal5_half}] [expr {$stack_y + $metal5_half}]
        rect metal4 [expr {$pin_x - $via4_side / 2}] [expr {$stack_y - $via4_side / 2}] [expr {$pin_x + $via4_side / 2}] [expr {$stack_y + $via4_side / 2}]
        lappend vias [list via4 $pin_x $stack_y [expr {$via4_side / 2}]]
        rect metal4 [expr {$x - $metal4_half}] $stack_y [expr {$x + $metal4_half}] [expr {$jog_y + $metal4_half}]
        via3_at $x $jog_y
        lassign $jog($plate) x1 x2
        rect metal3 $x1 [expr {$jog_y - $trunk_half}] $x2 [expr {$jog_y + $trunk_half}]
    }

    # Draw the trunk of x under the row, down the column and over the op-amp to inn
    rect metal3 [expr {[tcl::mathfunc::min {*}$x_drops] - $track_reach}] [expr {$trunk_y - $trunk_half}] \
        [expr {$column_x + $trunk_half}] [expr {$trunk_y + $trunk_half}]
    rect metal3 [expr {$column_x - $trunk_half}] [expr {$exit_y - $trunk_half}] [expr {$column_x + $trunk_half}] [expr {$trunk_y + $trunk_half}]
    via_stack $column_x $exit_y metal3 metal5
    rect metal5 [expr {$column_x - $metal5_half}] [expr {$exit_y - $metal5_half}] [expr {$tap_x + $metal5_half}] [expr {$exit_y + $metal5_half}]
    via_stack $tap_x $exit_y metal2 metal5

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

    # Run the metal4 risers, each to a via3 on its line; vcm ends in the plate
    foreach {riser low_lines low_net high_lines high_net} {
        vdd south_control_lines vdd north_control_lines vdd
        p2b south_control_lines p2b north_control_lines p2b
        p2 south_control_lines p2 north_control_lines p2
        vcm south_lines vcm {} {}
        pd south_control_lines pd {} {}
        ibias south_control_lines ibias {} {}
    } {
        set low [dict get [set $low_lines] $low_net]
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
                north_control_lines {lappend control_drops $drop}
                south_lines {lappend south_drops $drop}
                south_control_lines {lappend south_control_drops $drop}
            }
        }
    }

    # Draw the three buses
    set extents [dict create]
    foreach {lines line_drops} {north_control_lines control_drops south_lines south_drops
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
