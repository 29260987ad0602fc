* Extracted section 1 reduced to what the preset's prediction reads, written for its tests
.subckt scf_section1 vdd vss vcm vi vo ibias pd p1 p1b p2 p2b p1e p1eb join joinb preb hold holdb az aze
X0 b a sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X1 c d sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X2 c d sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X3 t1 vi sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X4 t2 vo sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X5 xamp_o1 x xamp_tail vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=2
C0 x vcm 8.3e-15
C1 x vss 8.3e-15
C2 b vss 4.9e-15
C3 c vss 10.7e-15
C4 a b 2.8e-15
C5 c d 5.5e-15
C6 x xamp_o1 0.77e-15
C7 t2 x 1.2e-15
C8 vi t2 41.8e-15
C9 az x 0.3e-15
.ends
