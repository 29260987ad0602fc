v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {x-side switch, single pfet in the n-well at vdd} -620 -420 0 0 0.5 0.5 {}
T {Sizes come from the sizes file of the cell through aloe-sizer apply} -620 -385 0 0 0.3 0.3 {}
T {Closed while onb is low. The well is vdd, never vcm} -620 100 0 0 0.3 0.3 {}
C {devices/iopin.sym} -580 -300 0 0 {name=p1 lab=x}
C {devices/iopin.sym} -580 -270 0 0 {name=p2 lab=y}
C {devices/ipin.sym} -580 -240 0 0 {name=p3 lab=onb}
C {devices/iopin.sym} -580 -210 0 0 {name=p4 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=MP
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
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=x}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=onb}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=y}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
