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

save_cell
