* MIM unit and xhigh_po resistor of the corner model test
.subckt passives_pair top head tail vss
xcap top vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xres head tail vss sky130_fd_pr__res_xhigh_po_0p35 l=5
.ends
