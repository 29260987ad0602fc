* Extracted array with 0.49 fF of wiring between vi and b, written for the coupling check's test
.subckt scf_caparray1 vi vo t1 t2 a b c d vss
X0 t1 vi sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X1 t2 vo sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X2 b a sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X3 c d sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X4 c d sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X5 vss vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw0 vi t1 2.1e-15
Cw1 vo t2 1.7e-15
Cw2 a b 2.757e-15
Cw6 vi b 0.49e-15
Cw3 d c 1.2e-16
Cw4 a t1 0.8e-16
Cw5 b vss 3.3e-15
.ends
