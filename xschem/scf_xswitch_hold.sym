v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 -40 20 40 20 {}
L 4 -40 -20 -40 20 {}
L 4 40 -20 40 20 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 -20 20 -20 40 {}
L 4 0 20 0 40 {}
L 4 20 -40 20 -20 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=x dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=inout}
B 5 -22.5 37.5 -17.5 42.5 {name=onb dir=in}
B 5 -2.5 37.5 2.5 42.5 {name=on dir=in}
B 5 17.5 -42.5 22.5 -37.5 {name=vdd dir=inout}
T {x} -35 -5 0 0 0.2 0.2 {}
T {y} 28 -5 0 0 0.2 0.2 {}
T {@name} 45 -50 0 0 0.25 0.25 {}
T {@symname} 45 25 0 0 0.2 0.2 {}
