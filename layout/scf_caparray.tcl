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

# Plates of each capacitor, top plate first
array set plates {C1 {x vi} C2 {x vo} CR1 {b a} CR2 {c d} CD {vss vss}}

# Metal2 tracks under each row, as offsets from the unit's centre. The centre row
# carries a and d too; no other row has them.
set track_pitch [iu 1.0]
array set track_offset [list vss $track_pitch vi [expr {-$track_pitch}] vo 0]
array set band_offset [list a [expr {-2 * $track_pitch}] vi [expr {-$track_pitch}] vo 0 vss $track_pitch d [expr {2 * $track_pitch}]]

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
set strap_pitch [iu 2.0]
set bridge_half [iu 0.5]
set edge_margin [iu 2.0]
set band_space [iu 1.4]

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
            set offsets [array get band_offset]
        } else {
            set offsets [array get track_offset]
        }
        foreach {net offset} $offsets {
            set east($net) {}
        }
        for {set column 0} {$column < $last_column} {incr column} {
            set net [lindex $plates($device($row,$column)) 1]
            if {![dict exists $offsets $net]} {
                fail "$device($row,$column) in row $row has no track for $net"
            }
            set x [expr {$column * $pitch_x + $via2_x}]
            lappend vias [list via2 $x [expr {$y + [dict get $offsets $net]}] $via2_side]
            set east($net) $x
        }
        foreach {net offset} $offsets {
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

    # Join the top plates on x: straps between stacked units, and across the
    # gaps between rows except next to the centre row, where they would run
    # beside the bottom plates of the switched units
    for {set row 1} {$row < $last_row - 1} {incr row} {
        for {set column 1} {$column < $last_column} {incr column} {
            if {[lindex $plates($device($row,$column)) 0] eq "x" && [lindex $plates($device([expr {$row + 1}],$column)) 0] eq "x"} {
                set x [expr {$column * $pitch_x}]
                rect metal4 [expr {$x + $top_x1}] [expr {$row_y($row) + $top_y2 - 10}] \
                    [expr {$x + $top_x2}] [expr {$row_y([expr {$row + 1}]) + $top_y1 + 10}]
            }
        }
    }
    set strap_x1 [expr {$pitch_x + $top_x1}]
    set strap_x2 [expr {($last_column - 1) * $pitch_x + $top_x2}]
    for {set row 0} {$row < $last_row} {incr row} {
        if {$row == $band || $row + 1 == $band} {
            continue
        }
        set y1 [expr {$row_y($row) + $strip_y2 + $metal4_space}]
        set y2 [expr {$row_y([expr {$row + 1}]) + $strip_y1 - $metal4_space}]
        rect metal4 $strap_x1 $y1 $strap_x2 $y2
        for {set column 1} {$column < $last_column} {incr column} {
            set x [expr {$column * $pitch_x}]
            if {$row > 0 && [lindex $plates($device($row,$column)) 0] eq "x"} {
                rect metal4 [expr {$x + $top_x1}] [expr {$row_y($row) + $top_y2 - 10}] [expr {$x + $top_x2}] $y2
            }
            if {$row + 1 < $last_row && [lindex $plates($device([expr {$row + 1}],$column)) 0] eq "x"} {
                rect metal4 [expr {$x + $top_x1}] $y1 [expr {$x + $top_x2}] [expr {$row_y([expr {$row + 1}]) + $top_y1 + 10}]
            }
        }
    }

    # Cover the bottom plates that face the centre row with their own top plates
    for {set column 1} {$column < $last_column} {incr column} {
        if {[lindex $plates($device($band,$column)) 0] eq "x"} {
            continue
        }
        set x [expr {$column * $pitch_x}]
        set above [expr {$band + 1}]
        set below [expr {$band - 1}]
        if {[lindex $plates($device($above,$column)) 0] eq "x"} {
            rect metal4 [expr {$x + $top_x1}] [expr {$row_y($above) + $m3_y1 - 20}] \
                [expr {$x + $top_x2}] [expr {$row_y($above) + $top_y1 + 10}]
        }
        if {[lindex $plates($device($below,$column)) 0] eq "x"} {
            rect metal4 [expr {$x + $top_x1}] [expr {$row_y($below) + $top_y2 - 10}] \
                [expr {$x + $top_x2}] [expr {$row_y($below) + $m3_y2 + 20}]
        }
    }

    # Group the switched units of the centre row into runs of one net. Each run
    # takes its top plate north on one metal5 wire, from its column nearest the
    # centre; x goes north from the free column nearest the centre.
    set middle [expr {$columns / 2}]
    set columns_of(b) {}
    set columns_of(c) {}
    set runs {}
    set previous ""
    for {set column 1} {$column < $last_column} {incr column} {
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
        lappend columns_of($net) [lindex [lsort -integer -index 0 $nearest] 0 1]
    }
    set free {}
    for {set column 1} {$column < $last_column} {incr column} {
        if {$column ni [concat $columns_of(b) $columns_of(c)]} {
            lappend free $column
        }
    }
    set nearest {}
    foreach column $free {
        lappend nearest [list [expr {abs($column - $middle)}] $column]
    }
    set columns_of(x) [list [lindex [lsort -integer -index 0 $nearest] 0 1]]
    foreach net {b c x} {
        if {[llength $columns_of($net)] == 0 || [lindex $columns_of($net) 0] eq ""} {
            fail "no column of the array can take $net out to the north"
        }
    }

    # A via4 can't stand on the MIM contact under a top plate. A switched unit's
    # plate reaches its via4 through a metal4 tab just north of it, joined across
    # its run above the bottom plates' via3 columns. The via4 of x stand on the
    # strap between the top row and the ring, one in each free column, so that
    # every piece of the metal5 plane below is on x.
    set tab_via [expr {$top_y2 + 20 + $via4_side / 2}]
    if {$tab_via + $via4_side / 2 > $pitch_y + $band_space + $top_y1 - $metal4_space} {
        fail "no room for a via4 between a top plate of the centre row and the row above"
    }
    if {$tab_via + $via4_side / 2 - $strip_y2 - $metal4_space < [iu 0.3]} {
        fail "no room for metal4 across a run between the via3 columns and the row above"
    }
    set gap_via [expr {($top_y2 + $pitch_y + $top_y1) / 2}]
    if {$pitch_y + $top_y1 - $top_y2 < $via4_side + 2 * $metal4_space} {
        fail "no room for a via4 between the top row and the ring"
    }
    foreach run $runs {
        lassign $run net members
        set y1 [expr {$row_y($band) + $top_y2 - 10}]
        set y2 [expr {$row_y($band) + $tab_via + $via4_side / 2}]
        foreach column $members {
            set x [expr {$column * $pitch_x + $top_x}]
            rect metal4 [expr {$x - $via4_side / 2}] $y1 [expr {$x + $via4_side / 2}] $y2
            if {$column in $columns_of($net)} {
                set start($column) [expr {$row_y($band) + $tab_via}]
                lappend vias [list via4 $x $start($column) $via4_side]
            }
        }
        rect metal4 [expr {[lindex $members 0] * $pitch_x + $top_x - $via4_side / 2}] \
            [expr {$row_y($band) + $strip_y2 + $metal4_space}] \
            [expr {[lindex $members end] * $pitch_x + $top_x + $via4_side / 2}] $y2
    }
    foreach column $free {
        set start($column) [expr {$row_y([expr {$last_row - 1}]) + $gap_via}]
        lappend vias [list via4 [expr {$column * $pitch_x + $top_x}] $start($column) $via4_side]
    }

    # Cover the north half with metal5 on x, slotted for b and c, so that the edges
    # of their wires see x beside them and not the bottom plates below. The plane
    # starts over the middle of the row above the centre row: nearer, it adds more
    # to a and d on x, which act as CR, than it takes from b and c on vi and vo.
    set plane_y1 $row_y([expr {$band + 1}])
    set plane_y2 [expr {$row_y($last_row) + $m3_y2}]
    rect metal5 $m3_x1 $plane_y1 [expr {$last_column * $pitch_x + $m3_x2}] $plane_y2
    foreach column [concat $columns_of(b) $columns_of(c)] {
        set x [expr {$column * $pitch_x + $top_x}]
        set_box [expr {$x - $metal5_width / 2 - $metal5_space}] [expr {$plane_y1 - 10}] \
            [expr {$x + $metal5_width / 2 + $metal5_space}] [expr {$plane_y2 + 10}]
        erase metal5
    }

    # Take b, c and x up on metal5 beyond the ring, join the columns of b and of
    # c on metal4 there, and carry one column of each on to the north edge
    set join_y [expr {$tap_y2 + $edge_margin}]
    set join(b) $join_y
    set join(c) [expr {$join_y + $strap_pitch}]
    set north [expr {$join(c) + $strap_pitch + $edge_margin}]
    foreach net {b c x} {
        set port_column($net) [lindex [lsort -integer $columns_of($net)] 0]
        set xs {}
        foreach column $columns_of($net) {
            set x [expr {$column * $pitch_x + $top_x}]
            lappend xs $x
            set end [expr {$column == $port_column($net) ? $north : $join($net) + $metal5_width / 2}]
            rect metal5 [expr {$x - $metal5_width / 2}] [expr {$start($column) - $metal5_width / 2}] \
                [expr {$x + $metal5_width / 2}] $end
        }
        if {[llength $xs] > 1} {
            foreach x $xs {
                lappend vias [list via4 $x $join($net) $via4_side]
            }
            rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - $via4_side / 2}] [expr {$join($net) - $via4_side / 2}] \
                [expr {[tcl::mathfunc::max {*}$xs] + $via4_side / 2}] [expr {$join($net) + $via4_side / 2}]
        }
    }

    # Paint the vias last, so that no wire paints over them
    foreach via $vias {
        lassign $via layer x y side
        contact $layer $x $y $side
    }

    # Label the ports in order: the driven plates at the trunks' south ends, x, b
    # and c at the north ends of their metal5, and vss on the ring
    set index 1
    foreach net {vi vo x a b c d vss} {
        if {$net in {vi vo a d}} {
            label_port $net metal3 $index [expr {$trunk_x($net) - $trunk_width / 2}] $south \
                [expr {$trunk_x($net) + $trunk_width / 2}] [expr {$south + $trunk_width}]
        } elseif {$net in {x b c}} {
            set x [expr {$port_column($net) * $pitch_x + $top_x}]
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
