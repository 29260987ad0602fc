v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller op-amp, 3.3 V devices} -620 -420 0 0 0.5 0.5 {}
T {Sizes come from sizes/scf_opamp.toml through aloe-sizer apply} -620 -385 0 0 0.3 0.3 {}
T {Power-down: pd high clamps ibias to vss and o1, d1 to vdd} -620 360 0 0 0.3 0.3 {}
T {Every nfet that holds off the supply in power-down is at L = 1 um or more} -620 385 0 0 0.3 0.3 {}
T {Nulling input: az high joins out to store_out and vcm to store_cm through equal switch twins} 680 -420 0 0 0.3 0.3 {}
T {The storage pfets M17, M18 open on the fall of aze, then the far gates M19 to M22 on the fall of az,} 680 -395 0 0 0.3 0.3 {}
T {and the holds M23, M24 then keep mid_out and mid_cm at vcm} 680 -370 0 0 0.3 0.3 {}
T {The dummies M29, M30 on the stores turn on as az falls, after the storage pfets, and take up their channel charge} 680 -345 0 0 0.3 0.3 {}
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
C {devices/ipin.sym} -580 -80 0 0 {name=p8 lab=vcm}
C {devices/ipin.sym} -580 -50 0 0 {name=p9 lab=az}
C {devices/ipin.sym} -580 -20 0 0 {name=p10 lab=aze}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 0 0 0 {name=M14
L=15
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
C {devices/lab_pin.sym} 720 -30 0 1 {name=l56 lab=d1}
C {devices/lab_pin.sym} 680 0 0 0 {name=l57 lab=store_out}
C {devices/lab_pin.sym} 720 30 0 1 {name=l58 lab=null_tail}
C {devices/lab_pin.sym} 720 0 0 1 {name=l59 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=M15
L=15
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
C {devices/lab_pin.sym} 920 -30 0 1 {name=l60 lab=o1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l61 lab=store_cm}
C {devices/lab_pin.sym} 920 30 0 1 {name=l62 lab=null_tail}
C {devices/lab_pin.sym} 920 0 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 200 0 0 {name=M16[1:0]
L=4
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
C {devices/lab_pin.sym} 820 170 0 1 {name=l64 lab=null_tail}
C {devices/lab_pin.sym} 780 200 0 0 {name=l65 lab=ibias}
C {devices/lab_pin.sym} 820 230 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 820 200 0 1 {name=l67 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 400 0 0 {name=C2 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 370 0 1 {name=l68 lab=store_out}
C {devices/lab_pin.sym} 700 430 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 400 0 0 {name=C3 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 370 0 1 {name=l70 lab=store_cm}
C {devices/lab_pin.sym} 900 430 0 1 {name=l71 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -200 0 0 {name=M17
L=0.5
W=0.7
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
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l72 lab=mid_out}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l73 lab=azeb}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l74 lab=store_out}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l75 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -200 0 0 {name=M18
L=0.5
W=0.7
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
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l76 lab=mid_cm}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l77 lab=azeb}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l78 lab=store_cm}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l79 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 0 0 0 {name=M19
L=1
W=0.42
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
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l80 lab=mid_out}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l81 lab=az}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l82 lab=out}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l83 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 0 0 0 {name=M20
L=1
W=0.42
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
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l84 lab=mid_cm}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l85 lab=az}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l86 lab=vcm}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l87 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 200 0 0 {name=M21
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 1120 170 0 1 {name=l88 lab=out}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l89 lab=azb}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l90 lab=mid_out}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l91 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 200 0 0 {name=M22
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 1320 170 0 1 {name=l92 lab=vcm}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l93 lab=azb}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l94 lab=mid_cm}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l95 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 400 0 0 {name=M23
L=1
W=0.42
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
C {devices/lab_pin.sym} 1120 370 0 1 {name=l96 lab=mid_out}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l97 lab=azb}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l98 lab=vcm}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l99 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 400 0 0 {name=M24
L=1
W=0.42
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
C {devices/lab_pin.sym} 1320 370 0 1 {name=l100 lab=mid_cm}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l101 lab=azb}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l102 lab=vcm}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l103 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1550 -200 0 0 {name=M25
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
C {devices/lab_pin.sym} 1570 -230 0 1 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 1530 -200 0 0 {name=l105 lab=az}
C {devices/lab_pin.sym} 1570 -170 0 1 {name=l106 lab=azb}
C {devices/lab_pin.sym} 1570 -200 0 1 {name=l107 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1550 -100 0 0 {name=M26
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
C {devices/lab_pin.sym} 1570 -130 0 1 {name=l108 lab=azb}
C {devices/lab_pin.sym} 1530 -100 0 0 {name=l109 lab=az}
C {devices/lab_pin.sym} 1570 -70 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 1570 -100 0 1 {name=l111 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1550 100 0 0 {name=M27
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
C {devices/lab_pin.sym} 1570 70 0 1 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 1530 100 0 0 {name=l113 lab=aze}
C {devices/lab_pin.sym} 1570 130 0 1 {name=l114 lab=azeb}
C {devices/lab_pin.sym} 1570 100 0 1 {name=l115 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1550 200 0 0 {name=M28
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
C {devices/lab_pin.sym} 1570 170 0 1 {name=l116 lab=azeb}
C {devices/lab_pin.sym} 1530 200 0 0 {name=l117 lab=aze}
C {devices/lab_pin.sym} 1570 230 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 1570 200 0 1 {name=l119 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 600 0 0 {name=M29
L=0.5
W=0.95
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
C {devices/lab_pin.sym} 1120 570 0 1 {name=l120 lab=store_out}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l121 lab=az}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l122 lab=store_out}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l123 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 600 0 0 {name=M30
L=0.5
W=0.95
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
C {devices/lab_pin.sym} 1320 570 0 1 {name=l124 lab=store_cm}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l125 lab=az}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l126 lab=store_cm}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l127 lab=vdd}
