* scf_section1 and scf_section2: supply current, switching and in power-down

.param ibias=0.25u cload=3p edge=10n
.param period=100u gap=0.5u early=0.2u p1_width=44u

* one supply source for each section, and a common vcm
vcm cm 0 {vdd/2}
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
ib1 vdd1 bias1 {ibias}
ib2 vdd2 bias2 {ibias}

* clock phases at 45 % duty: p1 44 us, p1e falling 0.2 us before it, p2 54.5 us
vp1 p1 0 pulse(0 {vdd} {gap} {edge} {edge} {p1_width - edge} {period})
vp1b p1b 0 pulse({vdd} 0 {gap} {edge} {edge} {p1_width - edge} {period})
vp1e p1e 0 pulse(0 {vdd} {gap} {edge} {edge} {p1_width - early - edge} {period})
vp1eb p1eb 0 pulse({vdd} 0 {gap} {edge} {edge} {p1_width - early - edge} {period})
vp2 p2 0 pulse(0 {vdd} {gap + p1_width + gap} {edge} {edge} {period - p1_width - 3*gap - edge} {period})
vp2b p2b 0 pulse({vdd} 0 {gap + p1_width + gap} {edge} {edge} {period - p1_width - 3*gap - edge} {period})

* normal operation: top plates on x, no preset, no hold, no nulling
vjoin join 0 {vdd}
vjoinb joinb 0 0
vpreb preb 0 {vdd}
vhold hold 0 0
vholdb holdb 0 {vdd}
vaz az 0 0
vaze aze 0 0

* enabled sections, section 1 driving section 2 from a DC input 0.5 V above vcm
vin vi 0 {vdd/2 + 0.5}
xone vdd1 0 cm vi vo1 bias1 0 p1 p1b p2 p2b p1e p1eb join joinb preb hold holdb az aze scf_section1
xtwo vdd2 0 cm vo1 vo2 bias2 0 p1 p1b p2 p2b p1e p1eb join joinb preb hold holdb az aze scf_section2
cl2 vo2 0 {cload}
.ic v(vo1)={vdd/2 - 0.25} v(vo2)={vdd/2 + 0.5} v(xone.x)={vdd/2} v(xtwo.x)={vdd/2}
+ v(xone.xamp.store_out)={vdd/2} v(xone.xamp.store_cm)={vdd/2}
+ v(xtwo.xamp.store_out)={vdd/2} v(xtwo.xamp.store_cm)={vdd/2}

* powered-down sections with every switch open and no bias current, each on its own supply
vpd1 vpd1 0 {vdd}
vpd2 vpd2 0 {vdd}
voff off 0 0
voffb offb 0 {vdd}
xonepd vpd1 0 cm vi vopd1 biaspd1 vpd1 off offb off offb off offb off offb offb off offb off off scf_section1
xtwopd vpd2 0 cm vopd1 vopd2 biaspd2 vpd2 off offb off offb off offb off offb offb off offb off off scf_section2

* The powered-down sections float on their junctions, and their DC solution fails at the cold
* corners with a gmin below 1e-15; 1.5 fA for each junction is far below the leakage measured.
.options gmin=1e-15

.control
* two whole periods after the first
tran 10n 300u 0 0.2u
meas tran i1 avg i(vdd1) from=100u to=300u
meas tran i2 avg i(vdd2) from=100u to=300u
meas tran ipd1 avg i(vpd1) from=100u to=300u
meas tran ipd2 avg i(vpd2) from=100u to=300u
let idd1_ua = -1e6*i1
let idd2_ua = -1e6*i2
let ipd1_na = -1e9*ipd1
let ipd2_na = -1e9*ipd2
print idd1_ua idd2_ua ipd1_na ipd2_na
.endc
.end
