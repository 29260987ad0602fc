# scf_xswitch layout

source [file join [file dirname [file normalize [info script]]] lib.tcl]
start_cell scf_xswitch

# Read and check the sizes
read_sizes
check_sizes {MP}
check_ranges {MP} {}

# Draw the pfet in its ring, which is the n-well tap at vdd
add_device MP pfet [unit_width MP $size(MP.w) 1] $size(MP.l) {onb} {x y}
if {[catch {draw_device_rows {MP} {x y onb vdd}} message]} {
    fail "layout failed: $message\n$::errorInfo"
}

save_cell
