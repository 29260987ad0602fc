# scf_opamp layout

source [file join [file dirname [file normalize [info script]]] lib.tcl]
start_cell scf_opamp

# Read and check the sizes
read_sizes
set transistors {M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 M12 M13}
check_sizes [concat $transistors C1] {M5 M7}
check_ranges $transistors C1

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

# Interdigitate a pair as ABBA fingers in one diffusion, or as four separate
# devices in the same order when the halves differ
proc add_abba {a b kind common} {
    global size
    set half_a [unit_width $a $size($a.w) 2]
    set half_b [unit_width $b $size($b.w) 2]
    lassign [dict get $common $a] drain_a gate_a source
    lassign [dict get $common $b] drain_b gate_b
    if {$half_a == $half_b && [snap_um $size($a.l)] == [snap_um $size($b.l)]} {
        add_device $a$b $kind $half_a $size($a.l) [list $gate_a $gate_b $gate_b $gate_a] \
            [list $drain_a $source $drain_b $source $drain_a]
        return [list $a$b]
    }
    add_device ${a}a $kind $half_a $size($a.l) [list $gate_a] [list $drain_a $source]
    add_device ${b}a $kind $half_b $size($b.l) [list $gate_b] [list $source $drain_b]
    add_device ${b}b $kind $half_b $size($b.l) [list $gate_b] [list $drain_b $source]
    add_device ${a}b $kind $half_a $size($a.l) [list $gate_a] [list $source $drain_a]
    return [list ${a}a ${b}a ${b}b ${a}b]
}
set input_pair [add_abba M1 M2 nfet {M1 {d1 inn tail} M2 {o1 inp}}]
set mirror [add_abba M3 M4 pfet {M3 {d1 d1 vdd} M4 {o1 d1}}]

foreach {name kind drain gate source} {
    M8 nfet ibias ibias vss
    M9 nfet ibias pd vss
    M13 nfet pdb pd vss
    M10 pfet o1 pdb vdd
    M11 pfet d1 pdb vdd
    M12 pfet pdb pd vdd
} {
    add_device $name $kind [unit_width $name $size($name.w) 1] $size($name.l) \
        [list $gate] [list $drain $source]
}

# Split sinks and tails in two groups
foreach {name drain} {M5 tail M7 out} {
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

# Order the rows from the bottom
set rows [list \
    [concat M9 [lindex $groups(M7) 0] M8 [lrange $groups(M7) 1 end]] \
    [concat M13 [lindex $groups(M5) 0] $input_pair [lrange $groups(M5) 1 end]] \
    [concat M12 M10 $mirror M11 M6]]

if {[catch {
    # Generate and place the devices, and choose the trunks
    start_placement
    generate_rows $rows
    place_rows $rows
    collect_pins $rows
    set trunk_nets [choose_trunks {o1 out}]

    # Generate the capacitor
    set cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w [snap_um $size(C1.w)] l [snap_um $size(C1.l)] nx 1 ny 1]
    lassign [cellname list property $cap_cell FIXED_BBOX] cap_x1 cap_y1 cap_x2 cap_y2
    set cap_centre [expr {($cap_x1 + $cap_x2) / 2}]

    # Spread the trunks around out, which runs under the bottom plate
    set margin [expr {$trunk_half + [iu 0.4]}]
    spread_trunks $trunk_nets out [expr {max($cap_x1 + $margin, min($cap_x2 - $margin, [wanted_x out]))}]

    # Route the channels and place the devices
    assign_tracks
    set channels_top [stack_channels]
    place_devices $rows
    tie_end_strips $rows
    draw_tracks

    # Place the capacitor as low as the 1.34 um from its MIM to foreign metal3 allows
    set cap_clearance [expr {[iu 1.34] + 10}]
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

    # Draw the metal3 trunks, out up to the bottom plate and o1 to the top plate's via
    set top_plate_via [expr {$mim_bottom - $cap_clearance - $trunk_half}]
    set reach [dict create out [expr {$cap_bottom + [iu 1.0]}] o1 $top_plate_via]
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
    paint_vias

    # Label the ports in order
    set index 1
    foreach net {vdd vss inp inn out ibias pd} {
        label_net $net $index
        incr index
    }

    # Flatten the devices into scf_opamp, which then stands alone and extracts flat
    flatten_into_cell
} message]} {
    fail "layout failed: $message\n$::errorInfo"
}

save_cell
