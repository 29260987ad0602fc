v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Section capacitor array, unit cap_mim_m3_1 capacitors} -620 -420 0 0 0.5 0.5 {}
T {Unit sizes and counts come from sizes/scf_caparray1.toml or sizes/scf_caparray2.toml through aloe-sizer place and apply} -620 -385 0 0 0.3 0.3 {}
T {Terminal c0 of cap_mim_m3_1 is the top plate (capm, joined by via3 to metal 4), and the netlist and Magic's extraction list it first.} -620 300 0 0 0.3 0.3 {}
T {Terminal c1 is the bottom plate (metal 3). Every top plate faces t1, t2, b or c; every bottom plate faces vi, vo, a or d.} -620 325 0 0 0.3 0.3 {}
T {CD are the grounded dummies of the ring and the spare positions, both plates on vss.} -620 350 0 0 0.3 0.3 {}
C {devices/iopin.sym} -580 -300 0 0 {name=p1 lab=vi}
C {devices/iopin.sym} -580 -270 0 0 {name=p2 lab=vo}
C {devices/iopin.sym} -580 -240 0 0 {name=p3 lab=t1}
C {devices/iopin.sym} -580 -210 0 0 {name=p4 lab=t2}
C {devices/iopin.sym} -580 -180 0 0 {name=p5 lab=a}
C {devices/iopin.sym} -580 -150 0 0 {name=p6 lab=b}
C {devices/iopin.sym} -580 -120 0 0 {name=p7 lab=c}
C {devices/iopin.sym} -580 -90 0 0 {name=p8 lab=d}
C {devices/iopin.sym} -580 -60 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 0 0 0 {name=C1[49:0] model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -30 0 1 {name=l1 lab=t1}
C {devices/lab_pin.sym} -300 30 0 1 {name=l2 lab=vi}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 0 0 0 {name=C2[49:0] model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -150 -30 0 1 {name=l3 lab=t2}
C {devices/lab_pin.sym} -150 30 0 1 {name=l4 lab=vo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CR1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l5 lab=b}
C {devices/lab_pin.sym} 0 30 0 1 {name=l6 lab=a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 0 0 0 {name=CR2[1:0] model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 -30 0 1 {name=l7 lab=c}
C {devices/lab_pin.sym} 150 30 0 1 {name=l8 lab=d}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CD[61:0] model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 300 30 0 1 {name=l10 lab=vss}
