# Dummied x-side switch layout, for scf_xswitch_s2, scf_xswitch_hold and scf_xswitch_top

source [file join [file dirname [file normalize [info script]]] lib.tcl]
start_cell scf_xswitch_s2

# Read and check the sizes
read_sizes
check_sizes {MP MD}
check_ranges {MP MD} {}

# Draw the switch and its dummy in one row, x strips next to each other
add_device MP pfet [unit_width MP $size(MP.w) 1] $size(MP.l) {onb} {y x}
add_device MD pfet [unit_width MD $size(MD.w) 1] $size(MD.l) {on} {x x}
if {[catch {draw_device_rows {{MP MD}} {x y onb on vdd}} message]} {
    fail "layout failed: $message\n$::errorInfo"
}

# Gate trims, as {gate foot}: a metal2 finger from the gate's track down over an x
# strip to foot um above the cell's bottom.  The dummy's gate lies between two x
# strips and the switch's between x and y, so their wiring sees x and y unequally.
# The finger makes the two gates' capacitance to the summing node equal, which is
# enough where y is t1, t2 (T1, T2) or vcm (H).
set gate_trims {
    scf_xswitch_top {onb 2.58}
    scf_xswitch_hold {onb 2.98}
}

# Node trims, as {onb foot over x, on foot over y} in um above the cell's bottom.
# In S2 and S5 y is b or c. What p1eb puts on b at its fall reaches the loop, but
# what it puts there at its rise is emptied into vcm in p2, so the two gates must
# match on x and on y separately and not only in total.
set node_trims {
    scf_xswitch_s2 {2.39 2.175}
}

# Draw the finger over the switch's x strip or the dummy's outer one
if {[dict exists $gate_trims $cell]} {
    lassign [dict get $gate_trims $cell] gate foot
    lassign [label_box x] px1 py1 px2 py2
    lassign [label_box $gate] gx1 gy1 gx2 gy2
    set strip [expr {$gate eq "onb" ? $px1 + $track_reach : $px2 - $track_reach}]
    set half [expr {$track_width / 2}]
    set bottom [iu $foot]
    if {$bottom < $py2 + $track_space} {
        fail "the $gate trim reaches the x pin"
    }
    rect metal2 [expr {$strip - $half}] $bottom [expr {$strip + $half}] $gy2
    rect metal2 [expr {min($gx1, $strip - $half)}] $gy1 [expr {max($gx2, $strip + $half)}] $gy2
}

# Draw the node trims: onb reaches the switch's x strip through a metal1 bridge from
# its gate contact, under a metal2 run of on that crosses to the y strip.  The bridge
# covers the contact's metal1 from its bottom, because a bridge just above the
# contact leaves a metal1 notch narrower than 0.14 um.
if {[dict exists $node_trims $cell]} {
    lassign [dict get $node_trims $cell] onb_foot on_foot
    lassign [label_box x] px1 py1 px2 py2
    lassign [label_box y] yx1 yy1 yx2 yy2
    lassign [label_box onb] bx1 by1 bx2 by2
    lassign [label_box on] ox1 oy1 ox2 oy2
    set half [expr {$track_width / 2}]
    set x_strip [expr {$px1 + $track_reach}]
    set y_strip [expr {$yx1 + $track_reach}]
    set onb_stub [expr {($bx1 + $bx2) / 2}]
    set on_stub [expr {($ox1 + $ox2) / 2}]
    set run_y [expr {$by1 - $track_space - $half}]
    set contact_y1 [lindex [select_box metal1 [expr {$onb_stub - $via1_half}] 0 [expr {$onb_stub + $via1_half}] $by1] 1]
    set bridge_y [expr {$contact_y1 + $via1_half}]
    set onb_bottom [iu $onb_foot]
    set on_bottom [iu $on_foot]
    if {$onb_bottom < $py2 + $track_space} {
        fail "the onb trim reaches the x pin"
    }
    if {$on_bottom < $yy2 + $track_space} {
        fail "the on trim reaches the y pin"
    }
    if {$onb_bottom > $bridge_y - $track_reach || $on_bottom > $run_y - $half} {
        fail "a node trim's foot lies above its run"
    }
    if {$bridge_y + $track_reach + $track_space > $run_y - $half} {
        fail "the onb trim reaches the run of on"
    }

    # onb bridge, via and finger over x
    rect metal1 [expr {$onb_stub - $via1_half}] [expr {$bridge_y - $via1_half}] \
        [expr {$x_strip + $via_reach}] [expr {$bridge_y + $via1_half}]
    rect metal2 [expr {$x_strip - $half}] $onb_bottom [expr {$x_strip + $half}] [expr {$bridge_y + $track_reach}]
    rect via1 [expr {$x_strip - $via1_half}] [expr {$bridge_y - $via1_half}] \
        [expr {$x_strip + $via1_half}] [expr {$bridge_y + $via1_half}]

    # on drop, run and finger over y
    rect metal2 [expr {$on_stub - $half}] [expr {$run_y - $half}] [expr {$on_stub + $half}] $oy2
    rect metal2 [expr {$y_strip - $half}] [expr {$run_y - $half}] [expr {$on_stub + $half}] [expr {$run_y + $half}]
    rect metal2 [expr {$y_strip - $half}] $on_bottom [expr {$y_strip + $half}] [expr {$run_y + $half}]
}

save_cell
