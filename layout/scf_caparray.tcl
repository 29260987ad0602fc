# scf_caparray layout

source [file join [file dirname [file normalize [info script]]] lib.tcl]
start_cell scf_caparray1

# Read and check the sizes and the map
read_sizes
set capacitors {C1 C2 CR1 CR2 CD}
check_sizes $capacitors $capacitors
check_ranges {} $capacitors
foreach name $capacitors {
    foreach key {w l} {
        if {[snap_um $size($name.$key)] != [snap_um $size(C1.$key)]} {
            fail "$name.$key is $size($name.$key) um, but every unit of the array has the $size(C1.$key) um of C1"
        }
    }
}
if {![info exists placement] || ![array exists device_of]} {
    fail "the sizes give no placement map"
}
set rows [llength $placement]
set columns [string length [lindex $placement 0]]
foreach name $capacitors {
    set placed($name) 0
}
for {set row 0} {$row < $rows} {incr row} {
    set text [lindex $placement [expr {$rows - 1 - $row}]]
    if {[string length $text] != $columns} {
        fail "row [expr {$rows - $row}] of the map has [string length $text] positions, not $columns"
    }
    for {set column 0} {$column < $columns} {incr column} {
        set mark [string index $text $column]
        if {![info exists device_of($mark)]} {
            fail "the map holds an unknown letter $mark"
        }
        set device($row,$column) $device_of($mark)
        incr placed($device_of($mark))
    }
}
foreach name $capacitors {
    if {$placed($name) != $size($name.count)} {
        fail "the map holds $placed($name) units of $name, but its count is $size($name.count)"
    }
}
set band [expr {$rows / 2}]
set middle [expr {$columns / 2}]

# Plates of each capacitor, top plate first
array set plates {C1 {t1 vi} C2 {t2 vo} CR1 {b a} CR2 {c d} CD {vss vss}}

# Group the switched units of the centre row into runs of one net, each joined
# at its column nearest the middle
set runs {}
set previous ""
for {set column 1} {$column < $columns - 1} {incr column} {
    set net [lindex $plates($device($band,$column)) 0]
    if {$net ni {b c}} {
        set previous ""
        continue
    }
    if {$net eq $previous} {
        lset runs end 1 [concat [lindex $runs end 1] $column]
    } else {
        lappend runs [list $net [list $column]]
    }
    set previous $net
}
foreach run $runs {
    lassign $run net members
    set nearest {}
    foreach column $members {
        lappend nearest [list [expr {abs($column - $middle)}] $column]
    }
    set joint($members) [lindex [lsort -integer -index 0 $nearest] 0 1]
}

# Take b and c north over the middle column, which must hold only dummies off
# the centre row. A run on the middle column reaches its wire directly; the
# other runs of a net join on a metal4 lane north of the centre row, the lane
# of b nearest the row.
for {set row 0} {$row < $rows} {incr row} {
    if {$row != $band && $device($row,$middle) ne "CD"} {
        fail "row $row of the middle column holds $device($row,$middle), but the wires of b and c need dummies under them"
    }
}
set lanes {}
foreach net {b c} {
    set lane_runs($net) {}
    set direct($net) 0
    foreach run $runs {
        lassign $run name members
        if {$name ne $net} {
            continue
        }
        if {$middle in $members} {
            set direct($net) 1
        } else {
            lappend lane_runs($net) $run
        }
    }
    if {!$direct($net) && [llength $lane_runs($net)] == 0} {
        fail "no unit of the centre row has its top plate on $net"
    }
    if {[llength $lane_runs($net)] > 0} {
        lappend lanes $net
    }
}

# Metal2 tracks under each row, as pairs of a net and its offset from the unit's
# centre. A plate drops to the first track of its net. vi and vo keep within
# 0.5 um of the centre line, between two tracks of vss: in the extraction a track
# 1 um off the centre line couples about 2 aF a row to the wires of b and c above
# the middle column, and one at 0.5 um does not. The centre row carries a and d
# between two tracks of vss, which hide them from the straps of t1 and t2 and from
# the lanes of b and c; no other row has them.
set track_pitch [iu 1.0]
set south_tracks [list vss $track_pitch vi [expr {$track_pitch / 2}] vo [expr {-$track_pitch / 2}] vss [expr {-$track_pitch}]]
set north_tracks [list vss [expr {-$track_pitch}] vi [expr {-$track_pitch / 2}] vo [expr {$track_pitch / 2}] vss $track_pitch]
set band_tracks [list vss [expr {-2 * $track_pitch}] a [expr {-$track_pitch}] d $track_pitch vss [expr {2 * $track_pitch}]]

# Set route dimensions in internal units
set capm_to_metal3 [iu 1.34]
set metal4_space [iu 0.4]
set via2_side 56
set via4_side 236
set track_width 56
set track_reach 40
set trunk_width [iu 0.5]
set trunk_pitch [iu 1.0]
set metal5_width 320
set metal5_space 320
set bridge_half [iu 0.5]
set edge_margin [iu 2.0]
set least_band_space [iu 2.4]
set lane_gap [iu 2.0]

if {[catch {
    units internal
    snap internal
    cellname create ${cell}_placed
    load ${cell}_placed
    set_box 0 0 0 0

    # Generate the unit and measure its plates. The bottom plate's metal3 reaches
    # east past the MIM to the kit's via3 column, whose metal4 strip is on the
    # bottom plate's net.
    set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w [snap_um $size(C1.w)] l [snap_um $size(C1.l)] nx 1 ny 1]
    lassign [cell_layer_box $unit mimcap] cap_x1 cap_y1 cap_x2 cap_y2
    lassign [cell_layer_box $unit metal3] m3_x1 m3_y1 m3_x2 m3_y2
    lassign [cell_layer_box $unit metal4 [list $cap_x1 $cap_y1 $cap_x2 $cap_y2]] top_x1 top_y1 top_x2 top_y2
    lassign [cell_layer_box $unit metal4 [list $cap_x2 $m3_y1 $m3_x2 $m3_y2]] strip_x1 strip_y1 strip_x2 strip_y2
    lassign [cell_layer_box $unit via3 [list $cap_x2 $m3_y1 $m3_x2 $m3_y2]] cut_x1 cut_y1 cut_x2 cut_y2
    set top_x [expr {($top_x1 + $top_x2) / 2}]

    # Space the units so that no metal3 of a neighbour comes within 1.34 um of a MIM,
    # on a 0.1 um grid
    set pitch_x [expr {int(ceil(($m3_x2 - $cap_x1 + $capm_to_metal3 + 10) / 20.0)) * 20}]
    set pitch_y [expr {int(ceil(($m3_y2 - $cap_y1 + $capm_to_metal3 + 10) / 20.0)) * 20}]
    puts [format "%s: %d by %d positions at %.2f um by %.2f um" $cell $columns $rows \
        [expr {$pitch_x / 200.0}] [expr {$pitch_y / 200.0}]]

    # Leave room north of the centre row for the tabs of the switched units, the
    # lanes and the strap, whose via4 overhangs it
    set tab_via [expr {$top_y2 + 20 + $via4_side / 2}]
    set tab_top [expr {$tab_via + $via4_side / 2}]
    set lane_pitch [expr {$via4_side + $metal4_space}]
    set lanes_top [expr {$tab_top + ([llength $lanes] > 0 ? $lane_gap : 0) + [llength $lanes] * $lane_pitch}]
    set strap_width [expr {$pitch_y - $strip_y2 + $strip_y1 - 2 * $metal4_space}]
    set overhang [expr {max(0, ($via4_side - $strap_width) / 2)}]
    set needed [expr {$lanes_top + 2 * $metal4_space + $overhang + $strap_width + 20 - $m3_y1 - $pitch_y}]
    set band_space [expr {max($least_band_space, int(ceil($needed / 20.0)) * 20)}]

    # Move the rows beside the centre row out by the same distance on both sides,
    # which keeps every centroid in place
    for {set row 0} {$row < $rows} {incr row} {
        set row_y($row) [expr {$row * $pitch_y + ($row > $band ? $band_space : $row < $band ? -$band_space : 0)}]
    }

    # Drop the bottom plate's via2 between the MIM and the via3 column
    set via2_x [expr {($cap_x2 + $cut_x1) / 2}]
    if {$via2_x - $via2_side / 2 - $cap_x2 < [iu 0.1] || $cut_x1 - $via2_x - $via2_side / 2 < [iu 0.1]} {
        fail "no room for a via2 between the MIM and the via3 column"
    }

    # Place the units
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            place_cell $unit $device($row,$column)_${row}_$column [expr {$column * $pitch_x}] $row_y($row)
        }
    }

    # Tie each dummy's top plate to its bottom plate
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {$device($row,$column) eq "CD"} {
                set x [expr {$column * $pitch_x}]
                set y $row_y($row)
                rect metal4 [expr {$x + $top_x2 - 20}] [expr {$y - $bridge_half}] [expr {$x + $strip_x1 + 20}] [expr {$y + $bridge_half}]
            }
        }
    }

    # Cover the dummies of the centre row and each row's dummies around the
    # middle column, with the column gaps beside them, in metal4 on vss. This
    # hides the metal2 tracks there from the wires, lanes and plates of b and c.
    for {set row 1} {$row < $rows - 1} {incr row} {
        set shielded {}
        if {$row == $band} {
            for {set column 1} {$column < $columns - 1} {incr column} {
                if {$device($row,$column) eq "CD"} {
                    lappend shielded $column
                }
            }
        } else {
            for {set column $middle} {$column > 0 && $device($row,$column) eq "CD"} {incr column -1} {
                lappend shielded $column
            }
            for {set column [expr {$middle + 1}]} {$column < $columns - 1 && $device($row,$column) eq "CD"} {incr column} {
                lappend shielded $column
            }
        }
        foreach column $shielded {
            rect metal4 [expr {$column * $pitch_x - $pitch_x + $strip_x2 + $metal4_space}] [expr {$row_y($row) + $strip_y1}] \
                [expr {($column + 1) * $pitch_x + $top_x1 - $metal4_space}] [expr {$row_y($row) + $strip_y2}]
        }
    }

    # Join the ring's bottom plates into one metal3 ring
    set last_row [expr {$rows - 1}]
    set last_column [expr {$columns - 1}]
    foreach row [list 0 $last_row] {
        for {set column 0} {$column < $last_column} {incr column} {
            rect metal3 [expr {$column * $pitch_x + $m3_x2 - 10}] [expr {$row_y($row) + $m3_y1}] \
                [expr {($column + 1) * $pitch_x + $m3_x1 + 10}] [expr {$row_y($row) + $m3_y2}]
        }
    }
    foreach column [list 0 $last_column] {
        for {set row 0} {$row < $last_row} {incr row} {
            rect metal3 [expr {$column * $pitch_x + $m3_x1}] [expr {$row_y($row) + $m3_y2 - 10}] \
                [expr {$column * $pitch_x + $m3_x2}] [expr {$row_y([expr {$row + 1}]) + $m3_y1 + 10}]
        }
    }

    # Drop each bottom plate onto its row's track, the west ring unit's too
    set trunk_east [expr {$cap_x1 - $capm_to_metal3 - 10}]
    set tap_x [expr {$m3_x1 - [iu 0.6]}]
    set nets {vi vo a d}
    for {set index 0} {$index < [llength $nets]} {incr index} {
        set trunk_x([lindex $nets $index]) [expr {$trunk_east - $trunk_width / 2 - $index * $trunk_pitch}]
    }
    set vias {}
    for {set row 1} {$row < $last_row} {incr row} {
        set y $row_y($row)
        if {$row == $band} {
            set tracks $band_tracks
        } elseif {$row > $band} {
            set tracks $north_tracks
        } else {
            set tracks $south_tracks
        }
        array unset first_offset
        foreach {net offset} $tracks {
            set east($net) {}
            if {![info exists first_offset($net)]} {
                set first_offset($net) $offset
            }
        }
        for {set column 0} {$column < $last_column} {incr column} {
            set net [lindex $plates($device($row,$column)) 1]
            if {![info exists first_offset($net)]} {
                fail "$device($row,$column) in row $row has no track for $net"
            }
            set x [expr {$column * $pitch_x + $via2_x}]
            lappend vias [list via2 $x [expr {$y + $first_offset($net)}] $via2_side]
            set east($net) $x
        }
        foreach {net offset} $tracks {
            if {$east($net) eq ""} {
                continue
            }
            set west [expr {$net eq "vss" ? $tap_x : $trunk_x($net)}]
            set track_y [expr {$y + $offset}]
            rect metal2 [expr {$west - $via2_side / 2 - $track_reach}] [expr {$track_y - $track_width / 2}] \
                [expr {$east($net) + $via2_side / 2 + $track_reach}] [expr {$track_y + $track_width / 2}]
            if {$net eq "vss"} {
                lappend vias [list via1 $tap_x $track_y 52]
            } else {
                lappend vias [list via2 $trunk_x($net) $track_y $via2_side]
                lappend track_ys($net) $track_y
            }
        }
    }

    # Run the metal3 trunks of the driven plates down the west side to the south edge
    set south [expr {$row_y(0) + $m3_y1 - $edge_margin}]
    foreach net $nets {
        set top [tcl::mathfunc::max {*}$track_ys($net)]
        rect metal3 [expr {$trunk_x($net) - $trunk_width / 2}] $south \
            [expr {$trunk_x($net) + $trunk_width / 2}] [expr {$top + $trunk_width / 2}]
    }

    # Tap the substrate around the ring
    set tap_y1 [expr {$row_y(0) + $m3_y1 - [iu 0.6]}]
    set tap_x2 [expr {$last_column * $pitch_x + $m3_x2 + [iu 0.6]}]
    set tap_y2 [expr {$row_y($last_row) + $m3_y2 + [iu 0.6]}]
    tap_ring $tap_x $tap_y1 $tap_x2 $tap_y2

    # Give each gap between rows one top-plate net, t1 and t2 in turn outwards
    # from the centre row, so that every row has a gap of each net beside it
    for {set gap 0} {$gap < $last_row} {incr gap} {
        if {$gap < $band} {
            set owner($gap) [lindex {t1 t2} [expr {($band - 1 - $gap) % 2}]]
        } else {
            set owner($gap) [lindex {t2 t1} [expr {($gap - $band) % 2}]]
        }
    }

    # Place the straps in the gaps. Beside the centre row each strap keeps to the
    # outer row, clear of its covers and away from the switched units.
    set strap_x1 [expr {$pitch_x + $top_x1}]
    set strap_x2 [expr {($last_column - 1) * $pitch_x + $top_x2}]
    for {set gap 0} {$gap < $last_row} {incr gap} {
        set above [expr {$gap + 1}]
        if {$gap == $band - 1} {
            set strap_y1($gap) [expr {$row_y($gap) + $m3_y2 + 20 + $metal4_space}]
            set strap_y2($gap) [expr {$strap_y1($gap) + $strap_width}]
        } elseif {$gap == $band} {
            set strap_y2($gap) [expr {$row_y($above) + $m3_y1 - 20 - $metal4_space}]
            set strap_y1($gap) [expr {$strap_y2($gap) - $strap_width}]
        } else {
            set strap_y1($gap) [expr {$row_y($gap) + $strip_y2 + $metal4_space}]
            set strap_y2($gap) [expr {$row_y($above) + $strip_y1 - $metal4_space}]
        }
        rect metal4 $strap_x1 $strap_y1($gap) $strap_x2 $strap_y2($gap)
    }

    # Take t1 up the first column inside the ring and t2 up the last, mirror
    # images of each other about the centre
    set columns_of(t1) 1
    set columns_of(t2) [expr {$last_column - 1}]

    # Join each top plate to the strap of its net on a tab across one gap, and
    # cover the edge of its bottom plate on the other gap with its own metal4,
    # clear of the via4 that a tab across the gap may carry. Under the wires of t1
    # and t2 the covers are left out, so that the straps there can take a via4 in
    # the middle of the gap.
    set pad_reach [expr {$tab_via + $via4_side / 2}]
    for {set row 1} {$row < $last_row} {incr row} {
        for {set column 1} {$column < $last_column} {incr column} {
            set net [lindex $plates($device($row,$column)) 0]
            if {$net ni {t1 t2}} {
                continue
            }
            set x [expr {$column * $pitch_x}]
            set below [expr {$row - 1}]
            set y $row_y($row)
            if {$owner($row) eq $net} {
                set member($row,$column) $row
                rect metal4 [expr {$x + $top_x1}] [expr {$y + $top_y2 - 10}] [expr {$x + $top_x2}] $strap_y2($row)
                set cover [list [expr {max($y + $m3_y1 - 20, $strap_y2($below) + $metal4_space, $row_y($below) + $pad_reach + $metal4_space)}] \
                    [expr {$y + $top_y1 + 10}]]
            } elseif {$owner($below) eq $net} {
                set member($below,$column) $row
                rect metal4 [expr {$x + $top_x1}] $strap_y1($below) [expr {$x + $top_x2}] [expr {$y + $top_y1 + 10}]
                set cover [list [expr {$y + $top_y2 - 10}] \
                    [expr {min($y + $m3_y2 + 20, $strap_y1($row) - $metal4_space, $row_y([expr {$row + 1}]) - $pad_reach - $metal4_space)}]]
            } else {
                fail "$device($row,$column) in row $row has no strap of $net beside it"
            }
            if {$column ni [list $columns_of(t1) $columns_of(t2)]} {
                rect metal4 [expr {$x + $top_x1}] [lindex $cover 0] [expr {$x + $top_x2}] [lindex $cover 1]
            }
        }
    }

    # Keep the wires of t1 and t2 off the centre row's switched units and two
    # columns from the middle. A plane piece between two wires would have no via
    # to its net.
    foreach net {t1 t2} {
        set column $columns_of($net)
        if {[lindex $plates($device($band,$column)) 0] in {b c}} {
            fail "column $column of the centre row holds a switched unit, and $net can't cross it"
        }
        if {abs($middle - $column) < 2} {
            fail "the wires of b and c in column $middle would run beside the wire of $net in column $column"
        }
    }

    # Place the wires of b and c a metal5 pitch apart over the middle column
    set middle_x [expr {$middle * $pitch_x}]
    set riser_offset [expr {($metal5_width + $metal5_space) / 2}]
    set riser_x(b) [expr {$middle_x + $riser_offset}]
    set riser_x(c) [expr {$middle_x - $riser_offset}]

    # A via4 can't stand on the MIM contact under a top plate. A switched unit's
    # plate reaches metal5 through a metal4 tab just north of it, joined across
    # its run above the bottom plates' via3 columns. The via4 of t1 and t2 stand
    # on the straps, in the middle of the gaps.
    if {$row_y($band) + $lanes_top + $metal4_space + $overhang > $strap_y1($band)} {
        fail "no room for the tabs and lanes of b and c between the centre row and the strap above"
    }
    if {$tab_top - $strip_y2 - $metal4_space < [iu 0.3]} {
        fail "no room for metal4 across a run between the via3 columns and the row above"
    }
    if {$pitch_y + $top_y1 - $top_y2 < $via4_side + 2 * $metal4_space} {
        fail "no room for a via4 on a strap between two rows"
    }
    foreach run $runs {
        lassign $run net members
        set y1 [expr {$row_y($band) + $top_y2 - 10}]
        set y2 [expr {$row_y($band) + $tab_top}]
        set xs {}
        foreach column $members {
            set x [expr {$column == $middle ? $riser_x($net) : $column * $pitch_x + $top_x}]
            lappend xs $x
            rect metal4 [expr {$x - $via4_side / 2}] $y1 [expr {$x + $via4_side / 2}] $y2
            if {$column == $middle} {
                set riser_start($net) [expr {$row_y($band) + $tab_via}]
                lappend vias [list via4 $x $riser_start($net) $via4_side]
            }
        }
        rect metal4 [expr {[lindex $members 0] * $pitch_x + $top_x1}] [expr {$row_y($band) + $strip_y2 + $metal4_space}] \
            [expr {[lindex $members end] * $pitch_x + $strip_x2}] $y2
    }

    # Join the runs off the middle column on their lanes, 2 um north of the tabs.
    # Nearer, a lane couples to the bottom plates of the other capacitor below it
    # (a to c). A tab that rises to its lane must not cross a lane below it.
    for {set index 0} {$index < [llength $lanes]} {incr index} {
        set net [lindex $lanes $index]
        set y1 [expr {$row_y($band) + $tab_top + $lane_gap + $metal4_space + $index * $lane_pitch}]
        set y2 [expr {$y1 + $via4_side}]
        set xs [list $riser_x($net)]
        foreach run $lane_runs($net) {
            set x [expr {$joint([lindex $run 1]) * $pitch_x + $top_x}]
            foreach lower [lrange $lanes 0 [expr {$index - 1}]] {
                if {$x + $via4_side / 2 + $metal4_space > $lane_x1($lower) && $x - $via4_side / 2 - $metal4_space < $lane_x2($lower)} {
                    fail "a tab of $net in column $joint([lindex $run 1]) would cross the lane of $lower"
                }
            }
            lappend xs $x
            rect metal4 [expr {$x - $via4_side / 2}] [expr {$row_y($band) + $tab_top - 10}] [expr {$x + $via4_side / 2}] $y2
        }
        set lane_x1($net) [expr {[tcl::mathfunc::min {*}$xs] - $via4_side / 2}]
        set lane_x2($net) [expr {[tcl::mathfunc::max {*}$xs] + $via4_side / 2}]
        rect metal4 $lane_x1($net) $y1 $lane_x2($net) $y2
        set y [expr {($y1 + $y2) / 2}]
        lappend vias [list via4 $riser_x($net) $y $via4_side]
        if {![info exists riser_start($net)]} {
            set riser_start($net) $y
        }
    }

    # Cover the south half with metal5 on t1 and the north half with metal5 on t2,
    # each up to the wire of the other net, so that t1 and t2 see alike wiring.
    # The north plane has one slot for both wires of b and c. It stops over the
    # middle of the row above the centre row: nearer, it adds more to a and d on
    # t2, which act as CR, than it takes from b and c on vi and vo.
    set slot [expr {$metal5_width + 2 * $metal5_space}]
    set riser_slot [expr {2 * ($riser_offset + $metal5_width / 2 + $metal5_space)}]
    set west_edge [expr {$pitch_x + $m3_x1}]
    set east_edge [expr {($last_column - 1) * $pitch_x + $m3_x2}]
    set t1_x [expr {$columns_of(t1) * $pitch_x + $top_x}]
    set t2_x [expr {$columns_of(t2) * $pitch_x + $top_x}]
    set plane(t1) [list $west_edge [expr {$row_y(0) + $m3_y1}] [expr {$t2_x - $slot / 2}] $row_y([expr {$band - 1}])]
    set plane(t2) [list [expr {$t1_x + $slot / 2}] $row_y([expr {$band + 1}]) $east_edge [expr {$row_y($last_row) + $m3_y2}]]
    set slots(t1) {}
    set slots(t2) [list $middle_x]
    foreach net {t1 t2} {
        slotted_plane metal5 {*}$plane($net) $slots($net) $riser_slot
    }

    # Stand a via4 on each strap wherever metal5 of its net lies above: on the
    # wire of its net in the middle of the gap, and under the plane of its half on
    # each tab, clear of the cover across the gap
    for {set gap 0} {$gap < $last_row} {incr gap} {
        set net $owner($gap)
        lassign $plane($net) x1 y1 x2 y2
        for {set column 1} {$column < $last_column} {incr column} {
            set x [expr {$column * $pitch_x + $top_x}]
            if {$column == $columns_of($net)} {
                set y [expr {($strap_y1($gap) + $strap_y2($gap)) / 2}]
                lappend vias [list via4 $x $y $via4_side]
                if {![info exists start($column)] || $y < $start($column)} {
                    set start($column) $y
                }
                continue
            }
            if {![info exists member($gap,$column)]} {
                continue
            }
            if {$member($gap,$column) == $gap} {
                set y [expr {$row_y($gap) + $tab_via}]
            } else {
                set y [expr {$row_y($member($gap,$column)) - $tab_via}]
            }
            set on_plane [expr {$y > $y1 && $y < $y2 && $x - $slot / 2 >= $x1 && $x + $slot / 2 <= $x2}]
            foreach slot_x $slots($net) {
                if {abs($x - $slot_x) < ($riser_slot + $slot) / 2} {
                    set on_plane 0
                }
            }
            if {$on_plane} {
                lappend vias [list via4 $x $y $via4_side]
            }
        }
    }

    # Take b, c, t1 and t2 up on metal5 to the north edge, each from its lowest via
    set north [expr {$tap_y2 + $edge_margin}]
    foreach net {t1 t2} {
        set column $columns_of($net)
        set port_x($net) [expr {$column * $pitch_x + $top_x}]
        set riser_start($net) $start($column)
    }
    foreach net {b c} {
        set port_x($net) $riser_x($net)
    }
    foreach net {b c t1 t2} {
        rect metal5 [expr {$port_x($net) - $metal5_width / 2}] [expr {$riser_start($net) - $metal5_width / 2}] \
            [expr {$port_x($net) + $metal5_width / 2}] $north
    }

    # Paint the vias last, so that no wire paints over them
    foreach via $vias {
        lassign $via layer x y side
        contact $layer $x $y $side
    }

    # Label the ports in order: the driven plates at the trunks' south ends, t1,
    # t2, b and c at the north ends of their metal5, and vss on the ring
    set index 1
    foreach net {vi vo t1 t2 a b c d vss} {
        if {$net in {vi vo a d}} {
            label_port $net metal3 $index [expr {$trunk_x($net) - $trunk_width / 2}] $south \
                [expr {$trunk_x($net) + $trunk_width / 2}] [expr {$south + $trunk_width}]
        } elseif {$net in {t1 t2 b c}} {
            set x $port_x($net)
            label_port $net metal5 $index [expr {$x - $metal5_width / 2}] [expr {$north - $metal5_width}] \
                [expr {$x + $metal5_width / 2}] $north
        } else {
            label_port $net metal3 $index $m3_x1 [expr {$row_y(0) + $m3_y1}] [expr {$m3_x1 + $trunk_width}] \
                [expr {$row_y(0) + $m3_y1 + $trunk_width}]
        }
        incr index
    }

    # Flatten the units into the cell, which then stands alone and extracts flat
    flatten_into_cell
} message]} {
    fail "layout failed: $message\n$::errorInfo"
}

save_cell
