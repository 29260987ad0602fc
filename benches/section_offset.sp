* scf_section1 driving scf_section2: settled output offset after 200 periods at a DC input

.param ibias=0.25u cload=3p edge=10n din=0.8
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

* DC input, section 1 driving section 2
vin vi 0 {vdd/2 + din}
xone vdd 0 cm vi vo1 bias1 0 p1 p1b p2 p2b p1e p1eb join joinb preb hold holdb az aze scf_section1
xtwo vdd 0 cm vo1 vo2 bias2 0 p1 p1b p2 p2b p1e p1eb join joinb preb hold holdb az aze scf_section2
cl2 vo2 0 {cload}

* Start from the ideal DC state with x at vcm and the stores nulled at zero offset.
.ic v(vo1)={vdd/2 - din/2} v(vo2)={vdd/2 + din} v(xone.x)={vdd/2} v(xtwo.x)={vdd/2}
+ v(xone.xamp.store_out)={vdd/2} v(xone.xamp.store_cm)={vdd/2}
+ v(xtwo.xamp.store_out)={vdd/2} v(xtwo.xamp.store_cm)={vdd/2}

* A gmin of 1e-15 holds the stores within 0.1 mV over the run and lets the DC solution converge.
.options gmin=1e-15

.control
* 200 periods, sampled at the end of the last p1 before p1e falls
tran 10n 20.045m 0 1u
meas tran vi_v find v(vi) at=20.04425m
meas tran vcm_v find v(cm) at=20.04425m
meas tran vo1_v find v(vo1) at=20.04425m
meas tran vo2_v find v(vo2) at=20.04425m
.endc
.end
