# scf_opamp layout

source [file join [file dirname [file normalize [info script]]] lib.tcl]
start_cell scf_opamp

# Read and check the sizes
read_sizes
set transistors {M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 M12 M13}
check_sizes [concat $transistors C1] {M5 M7}
check_ranges $transistors C1

# Record a device: one ringed cell of nf fingers, with the gate net of each finger
# and the net of each diffusion strip from the left
proc add_device {name kind width length gates strips} {
    global fet
    set fet($name) [dict create kind $kind w $width l [snap_um $length] \
        nf [llength $gates] gates $gates strips $strips]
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

# Generate one cell for each distinct device.  Ring sides are shared by
# neighbours, so only the left side and the right side of the last device in a
# row carry contacts; two contact rows would crowd each other.
proc device_cell {name right_contacts} {
    global fet
    return [fet_cell [dict get $fet($name) kind] [dict get $fet($name) w] [dict get $fet($name) l] \
        [dict get $fet($name) nf] $right_contacts]
}

# Set route dimensions in internal units
set track_width 56
set track_pitch 84
set track_space 28
set via1_half 26
set via2_half 28
set via3_half 32
set via_reach 32
set track_reach 40
set trunk_half 40
set trunk_pitch 170
set channel_margin 50
set subchannel_gap 16
set ring_diff_half [iu 0.145]
set ring_li_half [iu 0.085]
set well_overlap [iu 0.475]

if {[catch {
    # Start a cell for the placed devices
    units internal
    snap internal
    cellname create scf_opamp_placed
    load scf_opamp_placed
    set_box 0 0 0 0

    # Generate the devices
    foreach row $rows {
        set last [lindex $row end]
        foreach name $row {
            set fet($name) [dict merge $fet($name) [device_cell $name [expr {$name eq $last}]]]
        }
    }

    # Place rows side by side, centred on x = 0.  Neighbours overlap their rings
    # by 50 nm less than fully, so the shared side is wide enough to keep the MV
    # n implants of the two devices 0.7 um apart.
    set ring_shift 10
    set row_count [llength $rows]
    for {set r 0} {$r < $row_count} {incr r} {
        set row [lindex $rows $r]
        set row_width [expr {-$ring_shift}]
        foreach name $row {
            lassign [dict get $fet($name) outline] x1 y1 x2 y2
            incr row_width [expr {$x2 - $x1 + $ring_shift}]
        }
        set x [expr {-$row_width / 2}]
        set row_left($r) $x
        set row_right($r) [expr {$x + $row_width}]
        set row_height($r) 0
        foreach name $row {
            lassign [dict get $fet($name) outline] x1 y1 x2 y2
            dict set fet($name) row $r
            dict set fet($name) left $x
            dict set fet($name) dx [expr {$x - $x1}]
            dict set fet($name) dy [expr {-$y1}]
            set row_height($r) [expr {max($row_height($r), $y2 - $y1)}]
            incr x [expr {$x2 - $x1 + $ring_shift}]
        }
        set row_kind($r) [dict get $fet([lindex $row 0]) kind]
    }

    # Collect pins, strips below and gates above their row
    set pins {}
    foreach name [concat {*}$rows] {
        set d $fet($name)
        set r [dict get $d row]
        set dx [dict get $d dx]
        foreach net [dict get $d strips] x [dict get $d strip_x] {
            lappend pins [list $net $r sd [expr {$dx + $x}] $name]
        }
        foreach net [dict get $d gates] x [dict get $d gate_x] {
            lappend pins [list $net [expr {$r + 1}] gate [expr {$dx + $x}] $name]
        }
    }
    set fingers 0
    foreach name [concat {*}$rows] {
        incr fingers [dict get $fet($name) nf]
    }
    puts "scf_opamp: $fingers transistors in [llength [concat {*}$rows]] rings on $row_count rows"

    # Choose the nets that need a trunk
    foreach pin $pins {
        lassign $pin net channel part x
        set place($net,$channel,$part) 1
        lappend net_x($net) $x
    }
    set trunk_nets {}
    foreach net [lsort [array names net_x]] {
        if {[llength [array names place $net,*]] > 1 || $net in {o1 out}} {
            lappend trunk_nets $net
        }
    }

    # Generate the capacitor
    set cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w [snap_um $size(C1.w)] l [snap_um $size(C1.l)] nx 1 ny 1]
    lassign [cellname list property $cap_cell FIXED_BBOX] cap_x1 cap_y1 cap_x2 cap_y2
    set cap_centre [expr {($cap_x1 + $cap_x2) / 2}]

    # Spread the trunks, out under the bottom plate
    foreach net $trunk_nets {
        set wanted($net) [expr {round([tcl::mathop::+ {*}$net_x($net)] / double([llength $net_x($net)]))}]
    }
    set margin [expr {$trunk_half + [iu 0.4]}]
    set trunk_x(out) [expr {max($cap_x1 + $margin, min($cap_x2 - $margin, $wanted(out)))}]
    set left_side {}
    set right_side {}
    foreach net $trunk_nets {
        if {$net eq "out"} {
            continue
        } elseif {$wanted($net) < $trunk_x(out)} {
            lappend left_side [list $net $wanted($net)]
        } else {
            lappend right_side [list $net $wanted($net)]
        }
    }
    set previous $trunk_x(out)
    foreach item [lsort -integer -decreasing -index 1 $left_side] {
        lassign $item net x
        set trunk_x($net) [expr {min($x, $previous - $trunk_pitch)}]
        set previous $trunk_x($net)
    }
    set previous $trunk_x(out)
    foreach item [lsort -integer -index 1 $right_side] {
        lassign $item net x
        set trunk_x($net) [expr {max($x, $previous + $trunk_pitch)}]
        set previous $trunk_x($net)
    }

    # Span the tracks
    foreach pin $pins {
        lassign $pin net channel part x
        lappend span_x($channel,$part,$net) $x
        if {[info exists trunk_x($net)]} {
            lappend span_x($channel,$part,$net) $trunk_x($net)
        }
    }
    foreach key [array names span_x] {
        set span($key) [list [expr {[tcl::mathfunc::min {*}$span_x($key)] - $track_reach}] \
            [expr {[tcl::mathfunc::max {*}$span_x($key)] + $track_reach}]]
    }

    # Assign tracks by the left-edge method
    set track_total 0
    for {set channel 0} {$channel <= $row_count} {incr channel} {
        foreach part {gate sd} {
            set items {}
            foreach key [array names span $channel,$part,*] {
                lappend items [list [lindex [split $key ,] 2] {*}$span($key)]
            }
            set ends {}
            foreach item [lsort -integer -index 1 $items] {
                lassign $item net a b
                set chosen [llength $ends]
                for {set t 0} {$t < [llength $ends]} {incr t} {
                    if {[lindex $ends $t] + $track_space <= $a} {
                        set chosen $t
                        break
                    }
                }
                if {$chosen == [llength $ends]} {
                    lappend ends $b
                } else {
                    lset ends $chosen $b
                }
                set track($channel,$part,$net) $chosen
            }
            set track_count($channel,$part) [llength $ends]
            incr track_total [llength $ends]
        }
    }
    puts "scf_opamp: [llength $trunk_nets] trunks, $track_total tracks in [expr {$row_count + 1}] channels"

    # Stack channels and rows, gate tracks below strip tracks in each channel.
    # The gap between the two sets keeps their metal1 stubs apart.
    set y 0
    for {set channel 0} {$channel <= $row_count} {incr channel} {
        set gates $track_count($channel,gate)
        set strips $track_count($channel,sd)
        set first [expr {$y + $channel_margin + $track_width / 2}]
        set track_base($channel,gate) $first
        set track_base($channel,sd) [expr {$first + $gates * $track_pitch + ($gates > 0 ? $subchannel_gap : 0)}]
        set height [expr {2 * $channel_margin + ($gates + $strips) * $track_pitch - $track_space \
            + ($gates > 0 && $strips > 0 ? $subchannel_gap : 0)}]

        # Keep the n-well of a p-channel row 0.5 um clear of the taps below
        if {$channel > 0 && $channel < $row_count && $row_kind($channel) eq "pfet"} {
            set height [expr {max($height, $well_overlap - $ring_diff_half + [iu 0.5])}]
        }
        incr y $height
        if {$channel < $row_count} {
            set row_y($channel) [expr {$y + $ring_diff_half}]
            incr y [expr {$row_height($channel) + 2 * $ring_diff_half}]
        }
    }
    set channels_top $y
    foreach key [array names track] {
        lassign [split $key ,] channel part net
        set track_y($key) [expr {$track_base($channel,$part) + $track($key) * $track_pitch}]
        lappend net_tracks($net) $track_y($key)
    }

    # Place the devices
    foreach name [concat {*}$rows] {
        set d $fet($name)
        set y $row_y([dict get $d row])
        set_box [dict get $d left] $y [dict get $d left] $y
        select cell [getcell [dict get $d cell]]
        identify $name
        select clear
        dict set fet($name) dy [expr {$y + [dict get $d dy]}]
    }

    # Fill the well over each p-channel row, so that rings of unequal height leave no notch
    for {set r 0} {$r < $row_count} {incr r} {
        if {$row_kind($r) eq "pfet"} {
            rect nwell [expr {$row_left($r) - $well_overlap}] [expr {$row_y($r) - $well_overlap}] \
                [expr {$row_right($r) + $well_overlap}] [expr {$row_y($r) + $row_height($r) + $well_overlap}]
        }
    }

    # Tie end supply strips to the ring
    foreach name [concat {*}$rows] {
        set d $fet($name)
        lassign [dict get $d outline] x1 y1 x2 y2
        lassign [dict get $d strip_rows] low high
        set dx [dict get $d dx]
        set dy [dict get $d dy]
        if {[lindex [dict get $d strips] 0] in {vss vdd}} {
            rect locali [expr {$dx + $x1 - $ring_li_half}] [expr {$dy + $low}] \
                [expr {$dx + [lindex [dict get $d strip_x] 0]}] [expr {$dy + $high}]
        }
        if {[lindex [dict get $d strips] end] in {vss vdd}} {
            rect locali [expr {$dx + [lindex [dict get $d strip_x] end]}] [expr {$dy + $low}] \
                [expr {$dx + $x2 + $ring_li_half}] [expr {$dy + $high}]
        }
    }

    # Draw the metal1 stubs
    set vias {}
    foreach pin $pins {
        lassign $pin net channel part x name
        set d $fet($name)
        set ty $track_y($channel,$part,$net)
        if {$part eq "sd"} {
            set start [expr {[dict get $d dy] + [dict get $d strip_y]}]
            rect metal1 [expr {$x - $via1_half}] [expr {$ty - $via_reach}] [expr {$x + $via1_half}] $start
        } else {
            set start [expr {[dict get $d dy] + [dict get $d poly_y]}]
            rect metal1 [expr {$x - $via1_half}] $start [expr {$x + $via1_half}] [expr {$ty + $via_reach}]
        }
        lappend vias [list via1 $x $ty $via1_half]
    }

    # Draw the metal2 tracks
    foreach key [array names track] {
        lassign $span($key) a b
        rect metal2 $a [expr {$track_y($key) - $track_width / 2}] $b [expr {$track_y($key) + $track_width / 2}]
    }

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

    # Draw the metal3 trunks
    set top_plate_via [expr {$mim_bottom - $cap_clearance - $trunk_half}]
    foreach net $trunk_nets {
        set x $trunk_x($net)
        set low [tcl::mathfunc::min {*}$net_tracks($net)]
        set high [tcl::mathfunc::max {*}$net_tracks($net)]
        if {$net eq "out"} {
            set high [expr {$cap_bottom + [iu 1.0]}]
        } elseif {$net eq "o1"} {
            set low [expr {min($low, $top_plate_via)}]
            set high [expr {max($high, $top_plate_via)}]
        }
        rect metal3 [expr {$x - $trunk_half}] [expr {$low - $trunk_half}] \
            [expr {$x + $trunk_half}] [expr {$high + $trunk_half}]
        foreach ty $net_tracks($net) {
            lappend vias [list via2 $x $ty $via2_half]
        }
    }

    # Join o1 to the top plate
    set x $trunk_x(o1)
    rect metal4 [expr {min($x, $cap_centre) - $trunk_half}] [expr {$top_plate_via - $trunk_half}] \
        [expr {max($x, $cap_centre) + $trunk_half}] [expr {$top_plate_via + $trunk_half}]
    rect metal4 [expr {$cap_centre - $trunk_half}] [expr {$top_plate_via - $trunk_half}] \
        [expr {$cap_centre + $trunk_half}] [expr {$mim_bottom + [iu 1.5]}]
    lappend vias [list via3 $x $top_plate_via $via3_half]

    # Paint the vias last, so that no wire paints over them
    foreach via $vias {
        lassign $via layer x y half
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }

    # Label the ports in order
    set index 1
    foreach net {vdd vss inp inn out ibias pd} {
        if {[info exists trunk_x($net)]} {
            set x $trunk_x($net)
            set y [tcl::mathfunc::min {*}$net_tracks($net)]
            label_port $net metal3 $index [expr {$x - $trunk_half}] [expr {$y - $trunk_half}] \
                [expr {$x + $trunk_half}] [expr {$y + $trunk_half}]
        } else {
            set key [lindex [array names track *,$net] 0]
            lassign $span($key) a b
            label_port $net metal2 $index $a [expr {$track_y($key) - $track_width / 2}] \
                $b [expr {$track_y($key) + $track_width / 2}]
        }
        incr index
    }

    # Flatten the devices into scf_opamp, which then stands alone and extracts flat
    flatten_into_cell
} message]} {
    fail "layout failed: $message\n$::errorInfo"
}

save_cell
