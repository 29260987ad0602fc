* scf_section1 and scf_section2: gain at 64 Hz, 0.5 V peak around vcm

.param ibias=0.25u cload=3p edge=10n fin=64 ain=0.5
.param period=100u gap=0.5u early=0.2u p1_width=44u

* supplies and bias, one bias source for each section
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
ib1 vdd bias1 {ibias}
ib2 vdd bias2 {ibias}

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

* tone from vcm at the start, so that the sections begin at rest
vin vi 0 sin({vdd/2} {ain} {fin})

* sections, each loaded by about the next section's C1 and CR1
xone vdd 0 cm vi vo1 bias1 0 p1 p1b p2 p2b p1e p1eb join joinb preb hold holdb az aze scf_section1
xtwo vdd 0 cm vi vo2 bias2 0 p1 p1b p2 p2b p1e p1eb join joinb preb hold holdb az aze scf_section2
cl1 vo1 0 {cload}
cl2 vo2 0 {cload}

* Start with every node at vcm and the stores nulled at zero offset, as a preset leaves them.
.ic v(vo1)={vdd/2} v(vo2)={vdd/2} v(xone.x)={vdd/2} v(xtwo.x)={vdd/2}
+ v(xone.xamp.store_out)={vdd/2} v(xone.xamp.store_cm)={vdd/2}
+ v(xtwo.xamp.store_out)={vdd/2} v(xtwo.xamp.store_cm)={vdd/2}

* A gmin of 1e-15 holds the stores within 0.1 mV over the run and lets the DC solution converge.
.options gmin=1e-15

.control
* 4 ms of start, then two tone periods of 15.625 ms, the window of the tone fit
tran 10n 35.25m 0 1u
wrdata gain.txt v(vi) v(p1e) v(vo1) v(vo2)
.endc
.end
