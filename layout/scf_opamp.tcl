# scf_opamp layout

source [file join [file dirname [file normalize [info script]]] lib.tcl]
start_cell scf_opamp

# Read and check the sizes
read_sizes
set transistors {M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 M12 M13 M14 M15 M16 M17 M18 M19 M20 M21 M22 M23 M24 M25 M26 M27 M28 M29 M30}
set capacitors {C1 C2 C3}
check_sizes [concat $transistors $capacitors] {M5 M7 M16}
check_ranges $transistors $capacitors

# The vcm-side store is drawn as the mirror image of the out-side store, so each twin needs the sizes of its partner
foreach {first second} {M17 M18 M19 M20 M21 M22 M23 M24 M29 M30 C2 C3} {
    foreach key {w l} {
        if {[snap_um $size($first.$key)] != [snap_um $size($second.$key)]} {
            fail "$second.$key is $size($second.$key) um, but the stores are mirror images and $first.$key is $size($first.$key) um"
        }
    }
}

# Repeat a unit as fingers, sources outermost
proc repeat_unit {name kind width length drain gate source count} {
    set gates {}
    set strips [list $source]
    for {set finger 0} {$finger < $count} {incr finger} {
        lappend gates $gate
        lappend strips [expr {$finger % 2 ? $source : $drain}]
    }
    add_device $name $kind $width $length $gates $strips
}

# Split a pair into halves, with its nets and whether the halves are alike
proc pair_halves {a b common} {
    global size
    set half_a [unit_width $a $size($a.w) 2]
    set half_b [unit_width $b $size($b.w) 2]
    lassign [dict get $common $a] drain_a gate_a source
    lassign [dict get $common $b] drain_b gate_b
    set alike [expr {$half_a == $half_b && [snap_um $size($a.l)] == [snap_um $size($b.l)]}]
    return [list $half_a $half_b $drain_a $gate_a $source $drain_b $gate_b $alike]
}

# Add the halves of an unlike pair as four separate devices in ABBA order
proc add_split_pair {a b kind halves} {
    global size
    lassign $halves half_a half_b drain_a gate_a source drain_b gate_b
    add_device ${a}a $kind $half_a $size($a.l) [list $gate_a] [list $drain_a $source]
    add_device ${b}a $kind $half_b $size($b.l) [list $gate_b] [list $source $drain_b]
    add_device ${b}b $kind $half_b $size($b.l) [list $gate_b] [list $drain_b $source]
    add_device ${a}b $kind $half_a $size($a.l) [list $gate_a] [list $source $drain_a]
    return [list ${a}a ${b}a ${b}b ${a}b]
}

# Interdigitate a pair as ABBA fingers in one diffusion, or as four separate
# devices in the same order when the halves differ
proc add_abba {a b kind common} {
    global size
    set halves [pair_halves $a $b $common]
    lassign $halves half_a half_b drain_a gate_a source drain_b gate_b alike
    if {$alike} {
        add_device $a$b $kind $half_a $size($a.l) [list $gate_a $gate_b $gate_b $gate_a] \
            [list $drain_a $source $drain_b $source $drain_a]
        return [list $a$b]
    }
    return [add_split_pair $a $b $kind $halves]
}

# Cross a pair over two rows, A B below B A, as one two-finger device in each
# row, or as four separate devices when the halves differ.  Return the two rows.
proc add_quad {a b kind common} {
    global size
    set halves [pair_halves $a $b $common]
    lassign $halves half_a half_b drain_a gate_a source drain_b gate_b alike
    if {$alike} {
        add_device $a${b}_0 $kind $half_a $size($a.l) [list $gate_a $gate_b] [list $drain_a $source $drain_b]
        add_device $a${b}_1 $kind $half_a $size($a.l) [list $gate_b $gate_a] [list $drain_b $source $drain_a]
        return [list [list $a${b}_0] [list $a${b}_1]]
    }
    set split [add_split_pair $a $b $kind $halves]
    return [list [lrange $split 0 1] [lrange $split 2 3]]
}

# Add a single-finger device of one unit
proc add_single {name kind gate strips} {
    global size
    add_device $name $kind [unit_width $name $size($name.w) 1] $size($name.l) [list $gate] $strips
}

set input_pair [add_abba M1 M2 nfet {M1 {d1 inn tail} M2 {o1 inp}}]
set mirror [add_abba M3 M4 pfet {M3 {d1 d1 vdd} M4 {o1 d1}}]
set nulling_pair [add_quad M14 M15 nfet {M14 {d1 store_out null_tail} M15 {o1 store_cm}}]

foreach {name kind drain gate source} {
    M8 nfet ibias ibias vss
    M9 nfet ibias pd vss
    M13 nfet pdb pd vss
    M10 pfet o1 pdb vdd
    M11 pfet d1 pdb vdd
    M12 pfet pdb pd vdd
} {
    add_single $name $kind $gate [list $drain $source]
}

# Split sinks and tails in two groups
foreach {name drain} {M5 tail M7 out M16 null_tail} {
    set width [unit_width $name $size($name.w) 1]
    set left [expr {($size($name.count) + 1) / 2}]
    set groups($name) {}
    foreach {group count} [list ${name}_0 $left ${name}_1 [expr {$size($name.count) - $left}]] {
        if {$count > 0} {
            repeat_unit $group nfet $width $size($name.l) $drain ibias vss $count
            lappend groups($name) $group
        }
    }
}

# Split the driver into mirror-height fingers
set mirror_half [expr {max($size(M3.w), $size(M4.w)) / 2.0}]
set driver_fingers [expr {max(1, int(ceil($size(M6.w) / $mirror_half - 1e-6)))}]
repeat_unit M6 pfet [unit_width M6 $size(M6.w) $driver_fingers] $size(M6.l) out o1 vdd $driver_fingers

# Order the rows from the bottom, the nulling pair lowest, next to its stores
set rows [list \
    {*}$nulling_pair \
    $groups(M16) \
    [concat M9 [lindex $groups(M7) 0] M8 [lrange $groups(M7) 1 end]] \
    [concat M13 [lindex $groups(M5) 0] $input_pair [lrange $groups(M5) 1 end]] \
    [concat M12 M10 $mirror M11 M6]]
set input_row [expr {[llength $nulling_pair] + 2}]

# Set the spaces of the nulling blocks in internal units
set cap_clearance [expr {[iu 1.34] + 10}]
set wire_end [iu 0.3]
set block_space [iu 3.0]
set bus_space [iu 0.5]
set plate_reach [iu 1.0]

# Draw the clock inverters as a block, every net taken down to the bus below it
proc draw_clock_drivers {name} {
    global trunk_x wire_end
    start_placement $name
    add_single M26 nfet az {azb vss}
    add_single M28 nfet aze {vss azeb}
    add_single M25 pfet az {azb vdd}
    add_single M27 pfet aze {vdd azeb}
    set rows {{M26 M28} {M25 M27}}
    generate_rows $rows
    place_rows $rows
    collect_pins $rows
    set exported {az aze azb azeb vdd vss}
    spread_trunks [choose_trunks $exported]
    assign_tracks
    stack_channels
    place_devices $rows
    tie_end_strips $rows
    draw_tracks
    foreach net $exported {
        draw_trunk $net [expr {-$wire_end}]
        dict set exports $net $trunk_x($net)
    }
    paint_vias
    return [dict create exports $exports end [expr {-$wire_end}]]
}

# Draw the out-side store as a block: the storage pfet alone in the row next to the
# capacitor, so that no other net shares its channel with z, the other switches
# in two rows beyond it, and every net but z and m taken up to the far edge.
# The local nets are named for the out side (f is out there and vcm on the
# vcm side, c is vcm).  The block is placed upside down and the vcm-side store
# is its mirror image.
proc draw_store {name axis_space} {
    global size trunk_x cap_clearance wire_end trunk_half
    start_placement $name
    add_single M29 pfet az {z z}
    add_single M17 pfet azeb {z m}
    add_single M21 pfet azb {m f}
    add_single M23 nfet azb {c m}
    add_single M19 nfet az {m f}
    set rows {{M29 M17} {M23 M19} M21}
    generate_rows $rows
    place_rows $rows
    collect_pins $rows
    add_ring_pin vdd 0 gate
    add_ring_pin vss 1 gate
    add_ring_pin vdd 2 gate
    set exported {f c az azb azeb vdd vss}
    spread_trunks [choose_trunks [concat z $exported]]
    assign_tracks
    set top [stack_channels]
    place_devices $rows
    draw_tracks
    draw_trunk z [expr {-$wire_end}]
    draw_trunk m
    foreach net $exported {
        draw_trunk $net $top
        dict set exports $net $trunk_x($net)
    }
    lassign [cell_box $name] switch_x1 switch_y1 switch_x2 switch_y2

    # Place the capacitor below, its bottom-plate column at the mirror axis
    set cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w [snap_um $size(C2.w)] l [snap_um $size(C2.l)] nx 1 ny 1]
    lassign [cell_box $cap_cell] cap_x1 cap_y1 cap_x2 cap_y2
    lassign [cell_layer_box $cap_cell mimcap] mim_x1 mim_y1 mim_x2 mim_y2
    lassign [cell_layer_box $cap_cell metal4 [list [expr {$mim_x2 + 10}] $cap_y1 $cap_x2 $cap_y2]] \
        column_x1 column_y1 column_x2 column_y2
    set axis [expr {$switch_x2 + $axis_space}]
    set cap_x [expr {$axis - $cap_x2}]
    set cap_y [expr {-$wire_end - $trunk_half - $cap_clearance - $mim_y2}]
    place_cell $cap_cell C2 $cap_x $cap_y

    # Join z to the top plate
    set mim [list [expr {$cap_x + $mim_x1}] [expr {$cap_y + $mim_y1}] [expr {$cap_x + $mim_x2}] [expr {$cap_y + $mim_y2}]]
    if {$trunk_x(z) < [lindex $mim 0] + [iu 0.5] || $trunk_x(z) > [lindex $mim 2] - [iu 0.5]} {
        fail "the storage switch lies outside its capacitor; the capacitor is too narrow for the store"
    }
    top_plate_strap $trunk_x(z) [expr {-$wire_end}] [lindex $mim 3]
    paint_vias
    return [dict create exports $exports top $top end [expr {-$wire_end}] axis $axis \
        mim $mim \
        column [list [expr {$cap_x + $column_x1}] [expr {$cap_y + $column_y1}] \
            [expr {$cap_x + $column_x2}] [expr {$cap_y + $column_y2}]]]
}

if {[catch {
    # Draw the clock inverters and the store, spaced to leave the inverters room between the stores
    set drivers [draw_clock_drivers ${cell}_clocks]
    lassign [cell_box ${cell}_clocks] clocks_x1 clocks_y1 clocks_x2 clocks_y2
    set store [draw_store ${cell}_store [expr {$block_space + ($clocks_x2 - $clocks_x1) / 2}]]
    set axis [dict get $store axis]

    # Generate and place the devices, and choose the trunks
    start_placement
    generate_rows $rows
    place_rows $rows
    collect_pins $rows

    # Hold the first strip track over the input pair's gates for a vcm shield, which keeps
    # the mirror row's tracks, out among them, away from inn
    set shield_channel [expr {$input_row + 1}]
    add_shield_pin vcm $shield_channel sd [expr {$row_left($shield_channel) - $track_reach}]
    set trunk_nets [choose_trunks {o1 out store_out store_cm vdd vss vcm}]

    # Place the stores upside down below the rows, their plates level and their columns touching
    set store_box [cell_box ${cell}_store]
    lassign [dict get $store mim] mim_x1 mim_y1 mim_x2 mim_y2
    set plate_top [expr {-$wire_end - $trunk_half - $cap_clearance}]
    set store_y [expr {$plate_top - [lindex $store_box 3] + $mim_y1}]
    set za_store [place_block ${cell}_store store_za [expr {[lindex $store_box 0] - $axis}] $store_y upsidedown]
    set zb_store [place_block ${cell}_store store_zb [expr {$axis - [lindex $store_box 2]}] $store_y {sideways upsidedown}]
    set plate_bottom [block_y $za_store $mim_y2]
    lassign [dict get $store column] column_x1 column_y1 column_x2 column_y2
    rect metal4 [block_x $za_store $column_x1] [block_y $za_store $column_y2] \
        [block_x $zb_store $column_x1] [block_y $za_store $column_y1]

    # Place the inverters between the stores, level with their far edge and away from the plates
    set store_bottom [block_y $za_store [lindex $store_box 3]]
    set clocks [place_block ${cell}_clocks clocks [expr {-($clocks_x2 - $clocks_x1) / 2}] $store_bottom]

    # Generate the capacitor
    set cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w [snap_um $size(C1.w)] l [snap_um $size(C1.l)] nx 1 ny 1]
    lassign [cellname list property $cap_cell FIXED_BBOX] cap_x1 cap_y1 cap_x2 cap_y2
    set cap_centre [expr {($cap_x1 + $cap_x2) / 2}]

    # Fix out between the stores, store_out and store_cm over the middle of their plates, the
    # supplies outside and vcm inside vdd
    set margin [expr {$trunk_half + [iu 0.4]}]
    set out_x [expr {max($cap_x1 + $margin, min($cap_x2 - $margin, 0))}]
    set store_x [expr {-[block_x $za_store [expr {($mim_x1 + $mim_x2) / 2}]]}]
    set supply_x [expr {-[block_x $za_store $mim_x1] - [iu 0.5]}]
    set vcm_x [expr {$supply_x - $trunk_pitch}]
    place_trunks $trunk_nets [list out $out_x store_out [expr {-$store_x}] store_cm $store_x \
        vss [expr {-$supply_x}] vdd $supply_x vcm $vcm_x] [expr {3 * $trunk_pitch}]

    # Move out's trunk east of the input pair, under the capacitor's edge.  The mirror axis
    # stays reserved for out's leg from the sinks down to the stores.
    lassign [cell_layer_box $cap_cell metal3] plate_x1 plate_y1 plate_x2 plate_y2
    set riser_x [expr {$plate_x2 - $margin}]
    set pair_right [tcl::mathfunc::max {*}[lmap name $input_pair {
        lassign [dict get $fet($name) outline] x1 y1 x2 y2
        expr {[dict get $fet($name) left] + $x2 - $x1}
    }]]
    if {$riser_x - $trunk_half < $pair_right + [iu 1.0]} {
        fail "the Miller capacitor is too narrow to take out's trunk east of the input pair"
    }
    foreach net $trunk_nets {
        if {$net ne "out" && abs($trunk_x($net) - $riser_x) < $trunk_pitch} {
            fail "the trunk of $net lies in the way of out's trunk"
        }
    }
    set trunk_x(out) $riser_x

    # Route the channels and place the devices
    assign_tracks
    set channels_top [stack_channels]
    drop_shield_pins
    place_devices $rows
    tie_end_strips $rows
    draw_tracks

    # Place the capacitor as low as the 1.34 um from its MIM to foreign metal3 allows
    set cap_inset [iu 0.2]
    set highest $channels_top
    foreach net $trunk_nets {
        if {$net ne "out"} {
            set highest [expr {max($highest, [tcl::mathfunc::max {*}$net_tracks($net)] + $trunk_half)}]
        }
    }
    set cap_bottom [expr {max($channels_top + [iu 0.5], $highest + $cap_clearance - $cap_inset)}]
    set mim_bottom [expr {$cap_bottom + $cap_inset}]
    set_box $cap_x1 $cap_bottom $cap_x1 $cap_bottom
    select cell [getcell $cap_cell]
    identify C1
    select clear

    # Draw the metal3 trunks: out up to the bottom plate and o1 to the top plate's via,
    # vss down into the store plates, and the others down to the wire ends above them
    set top_plate_via [expr {$mim_bottom - $cap_clearance - $trunk_half}]
    set reach [dict create out [expr {$cap_bottom + [iu 1.0]}] o1 $top_plate_via \
        store_out [expr {-$wire_end}] store_cm [expr {-$wire_end}] vdd [expr {-$wire_end}] \
        vcm [expr {-$wire_end}] vss [expr {$plate_top - $plate_reach}]]
    foreach net $trunk_nets {
        draw_trunk $net [expr {[dict exists $reach $net] ? [dict get $reach $net] : {}}]
    }

    # Join o1 to the top plate
    set x $trunk_x(o1)
    rect metal4 [expr {min($x, $cap_centre) - $trunk_half}] [expr {$top_plate_via - $trunk_half}] \
        [expr {max($x, $cap_centre) + $trunk_half}] [expr {$top_plate_via + $trunk_half}]
    rect metal4 [expr {$cap_centre - $trunk_half}] [expr {$top_plate_via - $trunk_half}] \
        [expr {$cap_centre + $trunk_half}] [expr {$mim_bottom + [iu 1.5]}]
    lappend vias [list via3 $x $top_plate_via $via3_half]

    # Join store_out and store_cm to their top plates
    foreach net {store_out store_cm} {
        top_plate_strap $trunk_x($net) [expr {-$wire_end}] $plate_top
    }

    # Take out from the sinks' track down the mirror axis, on metal3 past the lower rows,
    # on metal2 between the plates and on metal4 over the inverters, so that both stores
    # see it alike
    set sink_key {}
    foreach key [array names track_y *,out] {
        if {$sink_key eq "" || $track_y($key) < $track_y($sink_key)} {
            set sink_key $key
        }
    }
    lassign $span($sink_key) sink_x1 sink_x2
    if {$out_x < $sink_x1 || $out_x > $sink_x2} {
        fail "the sinks' out track does not cross the mirror axis"
    }
    set sink_y $track_y($sink_key)
    rect metal3 [expr {$out_x - $trunk_half}] [expr {-$wire_end - $trunk_half}] \
        [expr {$out_x + $trunk_half}] [expr {$sink_y + $trunk_half}]
    lappend vias [list via2 $out_x $sink_y $via2_half]
    set switch_end [block_y $za_store [dict get $store end]]
    set out_turn [expr {$plate_bottom - [iu 0.2] - [iu 0.4] - $trunk_half}]
    metal2_path [list $out_x [expr {-$wire_end}] $out_x $out_turn]
    rect metal3 [expr {$out_x - $trunk_half}] [expr {$out_turn - $trunk_half - [iu 0.3]}] \
        [expr {$out_x + $trunk_half}] [expr {$out_turn + $trunk_half}]
    lappend vias [list via2 $out_x [expr {-$wire_end}] $via2_half] [list via2 $out_x $out_turn $via2_half] \
        [list via3 $out_x $out_turn $via3_half]

    # Take vdd and vcm under the store_cm plate to the level of the switch ends
    foreach x [list $supply_x $vcm_x] {
        metal2_path [list $x [expr {-$wire_end}] $x $switch_end]
        lappend vias [list via2 $x [expr {-$wire_end}] $via2_half] [list via2 $x $switch_end $via2_half]
    }

    # Join the blocks on a bus below them
    set store_end [block_y $za_store [dict get $store top]]
    set drops {}
    foreach block [list $za_store $zb_store] {
        dict for {net x} [dict get $store exports] {
            if {$net eq "f"} {
                set bus_net [expr {$block eq $za_store ? "out" : "vcm"}]
            } else {
                set bus_net [expr {$net eq "c" ? "vcm" : $net}]
            }
            lappend drops [list $bus_net [block_x $block $x] $store_end]
        }
    }
    dict for {net x} [dict get $drivers exports] {
        lappend drops [list $net [block_x $clocks $x] [block_y $clocks [dict get $drivers end]]]
    }
    lappend drops [list vss [expr {-$supply_x}] [expr {$plate_bottom + $plate_reach}]] [list vdd $supply_x $switch_end] \
        [list vcm $vcm_x $switch_end] [list out $out_x {}]
    set bus [draw_bus {vss vdd vcm azeb azb az aze out} [expr {$store_bottom - $bus_space}] $drops]
    set out_line [lindex [dict get $bus out] 0]
    rect metal4 [expr {$out_x - $trunk_half}] [expr {$out_line - $trunk_half}] \
        [expr {$out_x + $trunk_half}] [expr {$out_turn + $trunk_half}]
    lappend vias [list via3 $out_x $out_line $via3_half]
    paint_vias

    # Label the ports in order
    set index 1
    foreach net {vdd vss inp inn out ibias pd} {
        label_net $net $index
        incr index
    }
    foreach net {vcm az aze} {
        lassign [dict get $bus $net] y x1 x2
        label_port $net metal2 $index $x1 [expr {$y - $track_width / 2}] $x2 [expr {$y + $track_width / 2}]
        incr index
    }

    # Flatten the devices into scf_opamp, which then stands alone and extracts flat
    flatten_into_cell
} message]} {
    fail "layout failed: $message\n$::errorInfo"
}

save_cell
