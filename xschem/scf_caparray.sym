v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
L 4 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vi dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=vo dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=t1 dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=t2 dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=a dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=b dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=c dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=d dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {vi} -75 -65 0 0 0.2 0.2 {}
T {a} -75 -25 0 0 0.2 0.2 {}
T {d} -75 15 0 0 0.2 0.2 {}
T {vo} -75 55 0 0 0.2 0.2 {}
T {t1} 60 -65 0 0 0.2 0.2 {}
T {b} 65 -25 0 0 0.2 0.2 {}
T {c} 65 15 0 0 0.2 0.2 {}
T {t2} 60 55 0 0 0.2 0.2 {}
T {@name} 85 -95 0 0 0.25 0.25 {}
T {@symname} -75 85 0 0 0.2 0.2 {}
