v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {x-side switch with a dummy on x, pfets in the n-well at vdd} -620 -420 0 0 0.5 0.5 {}
T {Sizes come from the sizes file of the cell through aloe-sizer apply} -620 -385 0 0 0.3 0.3 {}
T {MP is closed while onb is low. MD has source and drain on x and takes back the share of channel charge that reaches x} -620 100 0 0 0.3 0.3 {}
C {devices/iopin.sym} -580 -300 0 0 {name=p1 lab=x}
C {devices/iopin.sym} -580 -270 0 0 {name=p2 lab=y}
C {devices/ipin.sym} -580 -240 0 0 {name=p3 lab=onb}
C {devices/ipin.sym} -580 -210 0 0 {name=p4 lab=on}
C {devices/iopin.sym} -580 -180 0 0 {name=p5 lab=vdd}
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -100 0 0 {name=MD
L=0.5
W=0.5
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
C {devices/lab_pin.sym} 220 -130 0 1 {name=l5 lab=x}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l6 lab=on}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l7 lab=x}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l8 lab=vdd}
