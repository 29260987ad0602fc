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
