# Shared routines of the layout generators

# Name the cell from CELL, which the Makefile sets, or from the generator's default
proc start_cell {default} {
    global cell
    set cell [expr {[info exists ::env(CELL)] && $::env(CELL) ne "" ? $::env(CELL) : $default}]
}

proc fail {message} {
    global cell
    puts stderr "$cell: $message"
    exit 1
}

# Read the sizes that aloe-sizer apply wrote for the cell
proc read_sizes {} {
    global cell size
    set sizes_file ${cell}_sizes.tcl
    if {![file readable $sizes_file]} {
        fail "cannot read $sizes_file in [pwd]; run aloe-sizer apply first"
    }
    if {[catch {uplevel #0 [list source $sizes_file]} message]} {
        fail "cannot source $sizes_file: $message"
    }
    puts "$cell: read sizes from [file normalize $sizes_file]"
}

# Check that each device has a positive w and l, and each repeated one a count
proc check_sizes {devices {repeated {}}} {
    global size
    set missing {}
    foreach name $devices {
        foreach key {w l} {
            if {![info exists size($name.$key)]} {
                lappend missing $name.$key
            } elseif {![string is double -strict $size($name.$key)] || $size($name.$key) <= 0} {
                fail "$name.$key is not a positive number: $size($name.$key)"
            }
        }
    }
    foreach name $repeated {
        if {![info exists size($name.count)]} {
            lappend missing $name.count
        } elseif {![string is integer -strict $size($name.count)] || $size($name.count) < 1} {
            fail "$name.count is not a positive integer: $size($name.count)"
        }
    }
    if {[llength $missing] > 0} {
        fail "the sizes lack [join $missing {, }]"
    }
}

# Check transistor lengths and MIM sides against the kit's ranges
proc check_ranges {transistors mims} {
    global size
    foreach name $transistors {
        if {$size($name.l) < 0.5} {
            fail "$name.l is $size($name.l) um, below the 0.5 um of a g5v0d10v5 device"
        }
    }
    foreach name $mims {
        foreach key {w l} {
            if {$size($name.$key) < 2.0 || $size($name.$key) > 30.0} {
                fail "$name.$key is $size($name.$key) um, outside the 2 to 30 um of one MIM unit"
            }
        }
    }
}

# Convert to the 10 nm size grid and 5 nm internal units
proc snap_um {value} {
    return [expr {round($value * 100.0) / 100.0}]
}
proc iu {value} {
    return [expr {int(round($value * 200.0))}]
}
proc set_box {x1 y1 x2 y2} {
    box values ${x1}i ${y1}i ${x2}i ${y2}i
}
proc rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

# Split a width into equal units
proc unit_width {name total parts} {
    set width [snap_um [expr {double($total) / $parts}]]
    if {$width < 0.42} {
        fail "$name needs units of $width um to make $total um in $parts, below 0.42 um"
    }
    return $width
}

# Generate a ringed g5v0d10v5 transistor of nf fingers once for each set of
# values, gates contacted on top only, and measure it
proc fet_cell {kind width length fingers right_contacts} {
    global fet_cells
    set key $kind/$width/$length/$fingers/$right_contacts
    if {![info exists fet_cells($key)]} {
        set made [magic::gencell_makecell \
            sky130::sky130_fd_pr__${kind}_g5v0d10v5 \
            w $width l $length nf $fingers m 1 guard 1 topc 1 botc 0 \
            glc 1 grc $right_contacts gtc 0 gbc 0 \
            full_metal 1 viasrc 100 viadrn 100 viagate 100]
        set fet_cells($key) [dict create cell $made \
            outline [cellname list property $made FIXED_BBOX] \
            {*}[measure_device $made $kind $length $fingers]]
    }
    return $fet_cells($key)
}

# Select one layer in a box and return its bounding box
proc select_box {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    select clear
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

# Measure the gate centres, diffusion strip centres and contact rows of a transistor cell
proc measure_device {made kind length fingers} {
    set contact_type mv[string index $kind 0]dc
    pushstack $made
    select top cell
    lassign [select bbox] x1 y1 x2 y2
    lassign [select_box mv$kind $x1 $y1 $x2 $y2] gate_x1 gate_y1 gate_x2 gate_y2
    lassign [select_box $contact_type $x1 $y1 $x2 $y2] strip_x1 strip_y1 strip_x2 strip_y2
    lassign [select_box $contact_type $x1 $y1 $gate_x1 $y2] first_x1 first_y1 first_x2 first_y2
    lassign [select_box pc $x1 $y1 $x2 $y2] poly_x1 poly_y1 poly_x2 poly_y2
    popstack
    set contact [expr {$first_x2 - $first_x1}]
    set pitch [expr {($strip_x2 - $strip_x1 - $contact) / $fingers}]
    set gate_x {}
    for {set finger 0} {$finger < $fingers} {incr finger} {
        lappend gate_x [expr {$gate_x1 + [iu $length] / 2 + $finger * $pitch}]
    }
    set strip_x {}
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        lappend strip_x [expr {$strip_x1 + $contact / 2 + $strip * $pitch}]
    }
    return [list gate_x $gate_x strip_x $strip_x strip_rows [list $strip_y1 $strip_y2] \
        strip_y [expr {($strip_y1 + $strip_y2) / 2}] poly_y [expr {($poly_y1 + $poly_y2) / 2}]]
}

# Label a port on a rectangle of metal, numbered in the order of the ports
proc label_port {net layer index x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    label $net c $layer
    port make $index
}

# Move the corner to the origin, flatten the placed cell into the cell, and report its size
proc flatten_into_cell {} {
    global cell
    select top cell
    set_box {*}[select bbox]
    select area
    move to 0i 0i
    flatten $cell
    load $cell
    select top cell
    lassign [select bbox] x1 y1 x2 y2
    select clear
    puts [format "%s: %.2f um by %.2f um, %.0f um2" $cell [expr {($x2 - $x1) / 200.0}] \
        [expr {($y2 - $y1) / 200.0}] [expr {($x2 - $x1) * ($y2 - $y1) / 40000.0}]]
}

# Write the cell and leave Magic
proc save_cell {} {
    global cell
    save $cell
    puts "$cell: wrote [file normalize $cell.mag]"
    quit -noprompt
}

# Device rows and channel routing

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

# Neighbours in a row overlap their rings by 50 nm less than fully, so the
# shared side is wide enough to keep the MV n implants of the two devices 0.7 um apart.
set ring_shift 10

# Start the cell that holds the placed devices until they are flattened, or a
# block of the cell under another name
proc start_placement {{name ""}} {
    global cell vias
    if {$name eq ""} {
        set name ${cell}_placed
    }
    units internal
    snap internal
    cellname create $name
    load $name
    set_box 0 0 0 0
    set vias {}
}

# Record a device: one ringed cell of nf fingers, with the gate net of each finger
# and the net of each diffusion strip from the left
proc add_device {name kind width length gates strips} {
    global fet
    set fet($name) [dict create kind $kind w $width l [snap_um $length] \
        nf [llength $gates] gates $gates strips $strips]
}

# Generate one cell for each distinct device.  Ring sides are shared by
# neighbours, so only the left side and the right side of the last device in a
# row carry contacts; two contact rows would crowd each other.
proc generate_rows {rows} {
    global fet
    foreach row $rows {
        set last [lindex $row end]
        foreach name $row {
            set d $fet($name)
            set fet($name) [dict merge $d [fet_cell [dict get $d kind] [dict get $d w] [dict get $d l] \
                [dict get $d nf] [expr {$name eq $last}]]]
        }
    }
}

# Place rows side by side, centred on x = 0, and record each row's extent and kind
proc place_rows {rows} {
    global fet ring_shift row_left row_right row_height row_kind row_count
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
}

# Collect pins, strips in the channel below their row and gates in the one above
proc collect_pins {rows} {
    global cell fet pins row_count
    set pins {}
    set fingers 0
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
        incr fingers [dict get $d nf]
    }
    puts "$cell: $fingers transistors in [llength [concat {*}$rows]] rings on $row_count rows"
}

# Tie the tap ring of a row to a routed net, from the left side of the ring to a
# track in the channel below the row (sd) or above it (gate)
proc add_ring_pin {net r part} {
    global pins row_left
    set channel [expr {$part eq "sd" ? $r : $r + 1}]
    lappend pins [list $net $channel $part $row_left($r) ring:$r]
}

# Choose the nets that need a metal3 trunk: those with pins in more than one
# channel or part, and those named in always
proc choose_trunks {{always {}}} {
    global pins net_x
    array unset net_x
    foreach pin $pins {
        lassign $pin net channel part x
        set place($net,$channel,$part) 1
        lappend net_x($net) $x
    }
    set trunk_nets {}
    foreach net [lsort [array names net_x]] {
        if {[llength [array names place $net,*]] > 1 || $net in $always} {
            lappend trunk_nets $net
        }
    }
    return $trunk_nets
}

# Mean x of a net's pins, where its trunk would like to be
proc wanted_x {net} {
    global net_x
    return [expr {round([tcl::mathop::+ {*}$net_x($net)] / double([llength $net_x($net)]))}]
}

# Spread the trunks a pitch apart, near their pins.  An anchor net keeps the
# given x, and the others move away from it on either side.
proc spread_trunks {nets {anchor {}} {anchor_x 0}} {
    global trunk_x trunk_pitch
    array unset trunk_x
    if {$anchor eq ""} {
        set items {}
        foreach net $nets {
            lappend items [list $net [wanted_x $net]]
        }
        set previous {}
        foreach item [lsort -integer -index 1 $items] {
            lassign $item net x
            set trunk_x($net) [expr {$previous eq "" ? $x : max($x, $previous + $trunk_pitch)}]
            set previous $trunk_x($net)
        }
        return
    }
    set trunk_x($anchor) $anchor_x
    set left_side {}
    set right_side {}
    foreach net $nets {
        if {$net eq $anchor} {
            continue
        } elseif {[wanted_x $net] < $anchor_x} {
            lappend left_side [list $net [wanted_x $net]]
        } else {
            lappend right_side [list $net [wanted_x $net]]
        }
    }
    set previous $anchor_x
    foreach item [lsort -integer -decreasing -index 1 $left_side] {
        lassign $item net x
        set trunk_x($net) [expr {min($x, $previous - $trunk_pitch)}]
        set previous $trunk_x($net)
    }
    set previous $anchor_x
    foreach item [lsort -integer -index 1 $right_side] {
        lassign $item net x
        set trunk_x($net) [expr {max($x, $previous + $trunk_pitch)}]
        set previous $trunk_x($net)
    }
}

# Place trunks near their pins, with some nets at a fixed x.  Every trunk keeps a
# pitch from the others, and from a fixed one at least its clearance.
proc place_trunks {nets fixed {clearance 0}} {
    global trunk_x trunk_pitch
    array unset trunk_x
    set taken {}
    foreach {net x} $fixed {
        set trunk_x($net) $x
        lappend taken [list $x [expr {max($trunk_pitch, $clearance)}]]
    }
    set items {}
    foreach net $nets {
        if {![info exists trunk_x($net)]} {
            lappend items [list $net [wanted_x $net]]
        }
    }
    foreach item [lsort -integer -index 1 $items] {
        lassign $item net wanted
        set candidates [list $wanted]
        foreach place $taken {
            lassign $place x need
            lappend candidates [expr {$x - $need}] [expr {$x + $need}]
        }
        set best {}
        foreach x $candidates {
            set free 1
            foreach place $taken {
                lassign $place other need
                if {abs($x - $other) < $need} {
                    set free 0
                    break
                }
            }
            if {$free && ($best eq "" || abs($x - $wanted) < abs($best - $wanted))} {
                set best $x
            }
        }
        set trunk_x($net) $best
        lappend taken [list $best $trunk_pitch]
    }
}

# Span each net's tracks over its pins and trunk, and assign tracks by the left-edge method
proc assign_tracks {} {
    global cell pins trunk_x span track track_count row_count track_reach track_space
    array unset span
    array unset track
    array unset track_count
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
    puts "$cell: [array size trunk_x] trunks, $track_total tracks in [expr {$row_count + 1}] channels"
}

# Stack channels and rows from the bottom, gate tracks below strip tracks in
# each channel.  The gap between the two sets keeps their metal1 stubs apart.
# Return the top of the last channel.
proc stack_channels {} {
    global track track_count track_y net_tracks row_y row_kind row_height row_count
    global channel_margin track_width track_pitch track_space subchannel_gap ring_diff_half well_overlap
    array unset track_y
    array unset net_tracks
    set y 0
    for {set channel 0} {$channel <= $row_count} {incr channel} {
        set gates $track_count($channel,gate)
        set strips $track_count($channel,sd)
        set first [expr {$y + $channel_margin + $track_width / 2}]
        set base($channel,gate) $first
        set base($channel,sd) [expr {$first + $gates * $track_pitch + ($gates > 0 ? $subchannel_gap : 0)}]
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
    foreach key [array names track] {
        lassign [split $key ,] channel part net
        set track_y($key) [expr {$base($channel,$part) + $track($key) * $track_pitch}]
        lappend net_tracks($net) $track_y($key)
    }
    return $y
}

# Place the devices and fill the well over each p-channel row, so that rings
# of unequal height leave no notch
proc place_devices {rows} {
    global fet row_y row_left row_right row_height row_kind row_count well_overlap
    foreach name [concat {*}$rows] {
        set d $fet($name)
        set y $row_y([dict get $d row])
        set_box [dict get $d left] $y [dict get $d left] $y
        select cell [getcell [dict get $d cell]]
        identify $name
        select clear
        dict set fet($name) dy [expr {$y + [dict get $d dy]}]
    }
    for {set r 0} {$r < $row_count} {incr r} {
        if {$row_kind($r) eq "pfet"} {
            rect nwell [expr {$row_left($r) - $well_overlap}] [expr {$row_y($r) - $well_overlap}] \
                [expr {$row_right($r) + $well_overlap}] [expr {$row_y($r) + $row_height($r) + $well_overlap}]
        }
    }
}

# Tie supply strips at the ends of a device to its ring
proc tie_end_strips {rows {supplies {vss vdd}}} {
    global fet ring_li_half
    foreach name [concat {*}$rows] {
        set d $fet($name)
        lassign [dict get $d outline] x1 y1 x2 y2
        lassign [dict get $d strip_rows] low high
        set dx [dict get $d dx]
        set dy [dict get $d dy]
        if {[lindex [dict get $d strips] 0] in $supplies} {
            rect locali [expr {$dx + $x1 - $ring_li_half}] [expr {$dy + $low}] \
                [expr {$dx + [lindex [dict get $d strip_x] 0]}] [expr {$dy + $high}]
        }
        if {[lindex [dict get $d strips] end] in $supplies} {
            rect locali [expr {$dx + [lindex [dict get $d strip_x] end]}] [expr {$dy + $low}] \
                [expr {$dx + $x2 + $ring_li_half}] [expr {$dy + $high}]
        }
    }
}

# Draw a metal1 strap with contacts over the middle half of the left side of a row's
# ring, and return its lower and upper ends
proc ring_strap {r} {
    global row_left row_y row_height
    set x $row_left($r)
    set low [expr {$row_y($r) + $row_height($r) / 4}]
    set high [expr {$row_y($r) + 3 * $row_height($r) / 4}]
    rect metal1 [expr {$x - [iu 0.145]}] [expr {$low - [iu 0.06]}] [expr {$x + [iu 0.145]}] [expr {$high + [iu 0.06]}]
    rect viali [expr {$x - [iu 0.085]}] $low [expr {$x + [iu 0.085]}] $high
    return [list $low $high]
}

# Draw metal1 stubs from strips down and from gates up to their metal2 tracks, and the tracks
proc draw_tracks {} {
    global fet pins track track_y span vias via1_half via_reach track_width
    foreach pin $pins {
        lassign $pin net channel part x name
        set ty $track_y($channel,$part,$net)
        if {[string match ring:* $name]} {
            lassign [ring_strap [string range $name 5 end]] low high
            if {$part eq "sd"} {
                rect metal1 [expr {$x - $via1_half}] [expr {$ty - $via_reach}] [expr {$x + $via1_half}] $low
            } else {
                rect metal1 [expr {$x - $via1_half}] $high [expr {$x + $via1_half}] [expr {$ty + $via_reach}]
            }
            lappend vias [list via1 $x $ty $via1_half]
            continue
        }
        set d $fet($name)
        if {$part eq "sd"} {
            set start [expr {[dict get $d dy] + [dict get $d strip_y]}]
            rect metal1 [expr {$x - $via1_half}] [expr {$ty - $via_reach}] [expr {$x + $via1_half}] $start
        } else {
            set start [expr {[dict get $d dy] + [dict get $d poly_y]}]
            rect metal1 [expr {$x - $via1_half}] $start [expr {$x + $via1_half}] [expr {$ty + $via_reach}]
        }
        lappend vias [list via1 $x $ty $via1_half]
    }
    foreach key [array names track] {
        lassign $span($key) a b
        rect metal2 $a [expr {$track_y($key) - $track_width / 2}] $b [expr {$track_y($key) + $track_width / 2}]
    }
}

# Draw a net's metal3 trunk over its tracks and any further heights in reach
proc draw_trunk {net {reach {}}} {
    global trunk_x net_tracks vias trunk_half via2_half
    set x $trunk_x($net)
    set low [tcl::mathfunc::min {*}$net_tracks($net) {*}$reach]
    set high [tcl::mathfunc::max {*}$net_tracks($net) {*}$reach]
    rect metal3 [expr {$x - $trunk_half}] [expr {$low - $trunk_half}] \
        [expr {$x + $trunk_half}] [expr {$high + $trunk_half}]
    foreach ty $net_tracks($net) {
        lappend vias [list via2 $x $ty $via2_half]
    }
}

# Paint the vias last, so that no wire paints over them
proc paint_vias {} {
    global vias
    foreach via $vias {
        lassign $via layer x y half
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Label a routed net as a port, on its trunk at the lowest track or else on a metal2 track
proc label_net {net index} {
    global trunk_x net_tracks track track_y span trunk_half track_width
    if {[info exists trunk_x($net)]} {
        set x $trunk_x($net)
        set y [tcl::mathfunc::min {*}$net_tracks($net)]
        label_port $net metal3 $index [expr {$x - $trunk_half}] [expr {$y - $trunk_half}] \
            [expr {$x + $trunk_half}] [expr {$y + $trunk_half}]
        return
    }
    set keys [array names track *,$net]
    if {[llength $keys] == 0} {
        fail "net $net has no track or trunk to label"
    }
    set key [lindex $keys 0]
    lassign $span($key) a b
    label_port $net metal2 $index $a [expr {$track_y($key) - $track_width / 2}] \
        $b [expr {$track_y($key) + $track_width / 2}]
}

# Label the tap ring of a row as a port, on a metal1 strap over the left side of its ring
proc label_ring {net index r} {
    global row_left
    set x $row_left($r)
    lassign [ring_strap $r] low high
    label_port $net metal1 $index [expr {$x - [iu 0.145]}] $low [expr {$x + [iu 0.145]}] $high
}

# Draw a cell of device rows whose supplies are only their tap rings: pfet
# rings are vdd and nfet rings vss.  Every other port is routed to metal.
proc draw_device_rows {rows ports} {
    global row_kind row_count pins
    start_placement
    generate_rows $rows
    place_rows $rows
    collect_pins $rows
    set trunks [choose_trunks]
    spread_trunks $trunks
    assign_tracks
    stack_channels
    place_devices $rows
    draw_tracks
    foreach net $trunks {
        draw_trunk $net
    }
    paint_vias

    # Label the ports in order
    set routed {}
    foreach pin $pins {
        lappend routed [lindex $pin 0]
    }
    set index 1
    foreach net $ports {
        if {$net in $routed} {
            label_net $net $index
        } else {
            if {$net ni {vdd vss}} {
                fail "port $net has no pin"
            }
            set ring_kind [expr {$net eq "vdd" ? "pfet" : "nfet"}]
            set found 0
            for {set r 0} {$r < $row_count && !$found} {incr r} {
                if {$row_kind($r) eq $ring_kind} {
                    label_ring $net $index $r
                    set found 1
                }
            }
            if {!$found} {
                fail "port $net has no pin and no $ring_kind ring"
            }
        }
        incr index
    }
    flatten_into_cell
}

# Placing generated cells, contacts and substrate taps

# Place a generated cell with its origin at x, y and give the instance a name
proc place_cell {made name x y} {
    lassign [cellname list property $made FIXED_BBOX] x1 y1
    set_box [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x1}] [expr {$y + $y1}]
    select cell [getcell $made]
    identify $name
    select clear
}

# Return the bounding box of one layer of a generated cell, within an area of it or in all of it
proc cell_layer_box {made layer {area {}}} {
    pushstack $made
    if {$area eq ""} {
        select top cell
        set area [select bbox]
    }
    set found [select_box $layer {*}$area]
    popstack
    if {[llength $found] != 4} {
        fail "$made has no $layer in [join $area { }]"
    }
    return $found
}

# Paint a square contact of a given side centred on a point
proc contact {layer x y side} {
    set half [expr {$side / 2}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw a substrate tap ring with local interconnect and metal1 on the centre line of a box.
# The contacts stop 0.3 um short of each corner, as in the kit's guard rings.
proc tap_ring {x1 y1 x2 y2} {
    set half [iu 0.085]
    set metal_half [iu 0.15]
    set inset [iu 0.3]
    foreach {a b c d} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        foreach layer {psd li} {
            rect $layer [expr {$a - $half}] [expr {$b - $half}] [expr {$c + $half}] [expr {$d + $half}]
        }
        rect metal1 [expr {$a - $metal_half}] [expr {$b - $metal_half}] [expr {$c + $metal_half}] [expr {$d + $metal_half}]
        if {$b == $d} {
            set contacts [list [expr {$a + $inset}] [expr {$b - $half}] [expr {$c - $inset}] [expr {$d + $half}]]
        } else {
            set contacts [list [expr {$a - $half}] [expr {$b + $inset}] [expr {$c + $half}] [expr {$d - $inset}]]
        }
        rect psc {*}$contacts
        rect mcon {*}$contacts
    }
}

# Blocks, buses and capacitor plates

# Return the bounding box of a drawn cell
proc cell_box {made} {
    if {[cellname list self] eq $made} {
        select top cell
        set found [select bbox]
        select clear
        return $found
    }
    pushstack $made
    select top cell
    set found [select bbox]
    select clear
    popstack
    return $found
}

# Place a drawn block with its lower-left corner at x, y, flipped sideways and
# upsidedown as asked, and return what block_point needs to map its points
proc place_block {made name x y {flips {}}} {
    lassign [cell_box $made] x1 y1 x2 y2
    set_box $x $y $x $y
    select cell [getcell $made]
    identify $name
    foreach flip $flips {
        $flip
    }
    select clear
    return [dict create x $x y $y x1 $x1 y1 $y1 x2 $x2 y2 $y2 \
        sideways [expr {"sideways" in $flips}] upsidedown [expr {"upsidedown" in $flips}]]
}

# Map a point of a placed block to the cell that holds it
proc block_point {block x y} {
    return [list [block_x $block $x] [block_y $block $y]]
}
proc block_x {block value} {
    set left [dict get $block x]
    if {[dict get $block sideways]} {
        return [expr {$left + [dict get $block x2] - $value}]
    }
    return [expr {$left + $value - [dict get $block x1]}]
}
proc block_y {block value} {
    set bottom [dict get $block y]
    if {[dict get $block upsidedown]} {
        return [expr {$bottom + [dict get $block y2] - $value}]
    }
    return [expr {$bottom + $value - [dict get $block y1]}]
}

# Paint a plane of one layer with a vertical slot of the given width centred on each x
proc slotted_plane {layer x1 y1 x2 y2 slots width} {
    rect $layer $x1 $y1 $x2 $y2
    foreach x $slots {
        set_box [expr {$x - $width / 2}] [expr {$y1 - 10}] [expr {$x + $width / 2}] [expr {$y2 + 10}]
        erase $layer
    }
}

# Draw metal2 bus lines a track pitch apart downwards from top, one for each net
# in order, and drop a metal3 wire to its line from each point {net x y}, or
# only a via and a pad of the minimum metal3 area where y is empty.  Return the
# height and ends of each line.
proc draw_bus {nets top drops} {
    global vias track_pitch track_width track_reach trunk_half via2_half
    set line_y [dict create]
    set index 0
    foreach net $nets {
        dict set line_y $net [expr {$top - $index * $track_pitch}]
        incr index
    }
    foreach drop $drops {
        lassign $drop net x y
        set ly [dict get $line_y $net]
        if {$y eq ""} {
            set y [expr {$ly + [iu 0.3]}]
        }
        lappend ends($net) $x
        rect metal3 [expr {$x - $trunk_half}] [expr {min($y, $ly) - $trunk_half}] \
            [expr {$x + $trunk_half}] [expr {max($y, $ly) + $trunk_half}]
        lappend vias [list via2 $x $ly $via2_half]
    }
    set lines [dict create]
    foreach net $nets {
        if {![info exists ends($net)]} {
            fail "bus line $net has no drop"
        }
        set ly [dict get $line_y $net]
        set x1 [expr {[tcl::mathfunc::min {*}$ends($net)] - $track_reach}]
        set x2 [expr {[tcl::mathfunc::max {*}$ends($net)] + $track_reach}]
        rect metal2 $x1 [expr {$ly - $track_width / 2}] $x2 [expr {$ly + $track_width / 2}]
        dict set lines $net [list $ly $x1 $x2]
    }
    return $lines
}

# Join a metal3 wire ending at x, via_y to the top plate of a MIM whose edge is at
# edge_y: a via3 and a metal4 strap that reaches 1.5 um past the edge
proc top_plate_strap {x via_y edge_y} {
    global vias trunk_half via3_half
    set inside [expr {$edge_y > $via_y ? $edge_y + [iu 1.5] : $edge_y - [iu 1.5]}]
    rect metal4 [expr {$x - $trunk_half}] [expr {min($via_y, $inside) - $trunk_half}] \
        [expr {$x + $trunk_half}] [expr {max($via_y, $inside) + $trunk_half}]
    lappend vias [list via3 $x $via_y $via3_half]
}

# Draw a metal2 path through points {x y ...}, each segment horizontal or vertical.
# Its ends reach past the points as track ends do, for the vias there.
proc metal2_path {points} {
    global track_width track_reach
    set half [expr {$track_width / 2}]
    set last [expr {[llength $points] - 2}]
    for {set k 2} {$k <= $last} {incr k 2} {
        lassign [lrange $points [expr {$k - 2}] [expr {$k + 1}]] x y nx ny
        set start [expr {$k == 2 ? $track_reach : $half}]
        set end [expr {$k == $last ? $track_reach : $half}]
        if {$x == $nx} {
            set low [expr {$y < $ny ? $y - $start : $ny - $end}]
            set high [expr {$y < $ny ? $ny + $end : $y + $start}]
            rect metal2 [expr {$x - $half}] $low [expr {$x + $half}] $high
        } else {
            set low [expr {$x < $nx ? $x - $start : $nx - $end}]
            set high [expr {$x < $nx ? $nx + $end : $x + $start}]
            rect metal2 $low [expr {$y - $half}] $high [expr {$y + $half}]
        }
    }
}

# Via stacks and shield planes

# Stack the vias from one metal up to another at a point, with a pad on every
# metal above the first.  The first metal is the caller's, so a via may land on
# a minimum-width track.  Pads of metal3 and metal4 are upright, 0.4 um by 0.62 um,
# to hold the minimum area on a narrow footprint.
proc via_stack {x y from to} {
    global vias
    set metals {metal1 metal2 metal3 metal4 metal5}
    set cuts {via1 via2 via3 via4}
    set cut_halves {26 28 32 118}
    set pad_halves {{34 34} {40 40} {40 62} {40 62} {160 160}}
    set low [lsearch $metals $from]
    set high [lsearch $metals $to]
    if {$low < 0 || $high <= $low} {
        fail "no via stack from $from to $to"
    }
    for {set level $low} {$level < $high} {incr level} {
        lassign [lindex $pad_halves [expr {$level + 1}]] half_x half_y
        rect [lindex $metals [expr {$level + 1}]] [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
        lappend vias [list [lindex $cuts $level] $x $y [lindex $cut_halves $level]]
    }
}

# Paint a plane of one layer over a box and cut rectangular holes {x1 y1 x2 y2}
# in it.  Paint what goes into a hole after the plane.
proc holed_plane {layer x1 y1 x2 y2 holes} {
    rect $layer $x1 $y1 $x2 $y2
    foreach hole $holes {
        set_box {*}$hole
        erase $layer
    }
}

# Shield tracks

# Give a shield net the first track of a channel part, from x to the net's trunk.  The
# pin at x must lie left of every other pin and trunk of the part, because the
# left-edge assignment gives the leftmost span the first track.  Add the pin after
# collect_pins and before choose_trunks, and take it out with drop_shield_pins.
proc add_shield_pin {net channel part x} {
    global pins
    lappend pins [list $net $channel $part $x shield]
}

# Check that every shield holds the first track of its part, and take the shield pins
# out before draw_tracks, which then draws the shield as a plain track
proc drop_shield_pins {} {
    global pins track
    set kept {}
    foreach pin $pins {
        lassign $pin net channel part x name
        if {$name ne "shield"} {
            lappend kept $pin
        } elseif {$track($channel,$part,$net) != 0} {
            fail "the shield $net in channel $channel took track $track($channel,$part,$net), not the first one"
        }
    }
    set pins $kept
}

# Pin boxes of a drawn cell

# Return the box of a port's label in the cell being drawn
proc label_box {net} {
    set_box 0 0 0 0
    findlabel $net
    return [box values]
}
