v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -30 {}
L 4 0 30 0 80 {}
L 4 -40 50 -40 80 {}
L 4 20 20 20 80 {}
L 4 -20 40 -20 80 {}
L 4 -40 -50 -40 -80 {}
L 4 20 -20 20 -80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=inp dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inn dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -42.5 77.5 -37.5 82.5 {name=ibias dir=in}
B 5 17.5 77.5 22.5 82.5 {name=pd dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=vcm dir=in}
B 5 -42.5 -82.5 -37.5 -77.5 {name=az dir=in}
B 5 17.5 -82.5 22.5 -77.5 {name=aze dir=in}
T {+} -55 10 0 0 0.3 0.3 {}
T {-} -55 -30 0 0 0.3 0.3 {}
T {@name} 10 -50 0 0 0.25 0.25 {}
T {@symname} 10 -70 0 0 0.2 0.2 {}
T {vdd} 5 -75 0 0 0.15 0.15 {}
T {vss} 5 65 0 0 0.15 0.15 {}
T {ibias} -37 65 0 0 0.15 0.15 {}
T {pd} 23 65 0 0 0.15 0.15 {}
T {vcm} -17 65 0 0 0.15 0.15 {}
T {az} -37 -75 0 0 0.15 0.15 {}
T {aze} 23 -75 0 0 0.15 0.15 {}
