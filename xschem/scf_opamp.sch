v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller op-amp, 3.3 V devices} -620 -420 0 0 0.5 0.5 {}
T {Sizes come from sizes/scf_opamp.toml through aloe-sizer apply} -620 -385 0 0 0.3 0.3 {}
T {Power-down: pd high clamps ibias to vss and o1, d1 to vdd} -620 360 0 0 0.3 0.3 {}
T {Every nfet is at L = 1 um or more} -620 385 0 0 0.3 0.3 {}
C {devices/iopin.sym} -580 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -580 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -580 -230 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -580 -200 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -540 -170 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -580 -140 0 0 {name=p6 lab=ibias}
C {devices/ipin.sym} -580 -110 0 0 {name=p7 lab=pd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 0 0 0 {name=M1
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -30 0 1 {name=l1 lab=d1}
C {devices/lab_pin.sym} -120 0 0 0 {name=l2 lab=inn}
C {devices/lab_pin.sym} -80 30 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} -80 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 0 0 0 {name=M2
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l5 lab=o1}
C {devices/lab_pin.sym} 80 0 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 120 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 120 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -200 0 0 {name=M3
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -230 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -120 -200 0 0 {name=l10 lab=d1}
C {devices/lab_pin.sym} -80 -170 0 1 {name=l11 lab=d1}
C {devices/lab_pin.sym} -80 -200 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -200 0 0 {name=M4
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l14 lab=d1}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l15 lab=o1}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M5[1:0]
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 -200 0 0 {name=M6
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 470 -230 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 430 -200 0 0 {name=l22 lab=o1}
C {devices/lab_pin.sym} 470 -170 0 1 {name=l23 lab=out}
C {devices/lab_pin.sym} 470 -200 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 450 200 0 0 {name=M7[3:0]
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 470 170 0 1 {name=l25 lab=out}
C {devices/lab_pin.sym} 430 200 0 0 {name=l26 lab=ibias}
C {devices/lab_pin.sym} 470 230 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 470 200 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -150 200 0 0 {name=M8
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -130 170 0 1 {name=l29 lab=ibias}
C {devices/lab_pin.sym} -170 200 0 0 {name=l30 lab=ibias}
C {devices/lab_pin.sym} -130 230 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} -130 200 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 200 0 0 {name=M9
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -280 170 0 1 {name=l33 lab=ibias}
C {devices/lab_pin.sym} -320 200 0 0 {name=l34 lab=pd}
C {devices/lab_pin.sym} -280 230 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} -280 200 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -200 0 0 {name=M10
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -230 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 260 -200 0 0 {name=l38 lab=pdb}
C {devices/lab_pin.sym} 300 -170 0 1 {name=l39 lab=o1}
C {devices/lab_pin.sym} 300 -200 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -280 -200 0 0 {name=M11
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -260 -230 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} -300 -200 0 0 {name=l42 lab=pdb}
C {devices/lab_pin.sym} -260 -170 0 1 {name=l43 lab=d1}
C {devices/lab_pin.sym} -260 -200 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -450 -20 0 0 {name=M12
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -430 -50 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} -470 -20 0 0 {name=l46 lab=pd}
C {devices/lab_pin.sym} -430 10 0 1 {name=l47 lab=pdb}
C {devices/lab_pin.sym} -430 -20 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -450 80 0 0 {name=M13
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -430 50 0 1 {name=l49 lab=pdb}
C {devices/lab_pin.sym} -470 80 0 0 {name=l50 lab=pd}
C {devices/lab_pin.sym} -430 110 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} -430 80 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 -20 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 350 -50 0 1 {name=l53 lab=o1}
C {devices/lab_pin.sym} 350 10 0 1 {name=l54 lab=out}
