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
# The finger makes the two gates' capacitance to the summing node equal: y counts
# in S2 and S5 (b and c) but not in T1, T2 (t1, t2) or H (vcm).
set gate_trims {
    scf_xswitch_s2 {on 2.29}
    scf_xswitch_top {onb 2.58}
    scf_xswitch_hold {onb 2.98}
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

save_cell
