# scf_tgate layout

source [file join [file dirname [file normalize [info script]]] lib.tcl]
start_cell scf_tgate

# Read and check the sizes
read_sizes
check_sizes {MN MP}
check_ranges {MN MP} {}

# Draw the nfet row below the pfet row, both between a and b
add_device MN nfet [unit_width MN $size(MN.w) 1] $size(MN.l) {on} {a b}
add_device MP pfet [unit_width MP $size(MP.w) 1] $size(MP.l) {onb} {a b}
if {[catch {draw_device_rows {MN MP} {a b on onb vdd vss}} message]} {
    fail "layout failed: $message\n$::errorInfo"
}

save_cell
