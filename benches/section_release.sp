* scf_section1 driving scf_section2: preset, release and the decay at a DC input

.param ibias=0.25u cload=3p edge=10n din=0.8 duty=0.45
.param period=100u gap=0.5u early=0.2u
.param p1_width={duty*period - 2*gap}
.param p2_start={gap + p1_width + gap}
.param p2_width={period - p1_width - 3*gap}

* periods after the release, whose ends of p1 are the samples
.param periods=60
.csparam stop={(periods + 2)*period}

* supplies and bias, one bias source for each section
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
ib1 vdd bias1 {ibias}
ib2 vdd bias2 {ibias}

* clock phases: p1 and p2 with 0.5 us gaps, p1e falling 0.2 us before p1
vp1 p1 0 pulse(0 {vdd} {gap} {edge} {edge} {p1_width - edge} {period})
vp1b p1b 0 pulse({vdd} 0 {gap} {edge} {edge} {p1_width - edge} {period})
vp1e p1e 0 pulse(0 {vdd} {gap} {edge} {edge} {p1_width - early - edge} {period})
vp1eb p1eb 0 pulse({vdd} 0 {gap} {edge} {edge} {p1_width - early - edge} {period})
vp2 p2 0 pulse(0 {vdd} {p2_start} {edge} {edge} {p2_width - edge} {period})
vp2b p2b 0 pulse({vdd} 0 {p2_start} {edge} {edge} {p2_width - edge} {period})

* Preset: top plates on vcm from the start; in the first p2 x is held at vcm while the op-amp
* nulls (aze falls 0.2 us before az, the hold 0.3 us after it); the top plates leave vcm 1.2 us
* before p1e falls in the second period's p1 and rejoin x 0.4 us later.
.param nulled={p2_start + p2_width - 0.5u}
.param release={period + gap + p1_width - early - 1.2u}
vhold hold 0 pwl(0 0 {p2_start + 0.1u} 0 {p2_start + 0.1u + edge} {vdd} {nulled + 0.3u} {vdd} {nulled + 0.3u + edge} 0)
vholdb holdb 0 pwl(0 {vdd} {p2_start + 0.1u} {vdd} {p2_start + 0.1u + edge} 0 {nulled + 0.3u} 0 {nulled + 0.3u + edge} {vdd})
vaz az 0 pwl(0 0 {p2_start + 0.2u} 0 {p2_start + 0.2u + edge} {vdd} {nulled} {vdd} {nulled + edge} 0)
vaze aze 0 pwl(0 0 {p2_start + 0.2u} 0 {p2_start + 0.2u + edge} {vdd} {nulled - 0.2u} {vdd} {nulled - 0.2u + edge} 0)
vpreb preb 0 pwl(0 0 {release} 0 {release + edge} {vdd})
vjoin join 0 pwl(0 0 {release + 0.4u} 0 {release + 0.4u + edge} {vdd})
vjoinb joinb 0 pwl(0 {vdd} {release + 0.4u} {vdd} {release + 0.4u + edge} 0)

* DC input, section 1 driving section 2
vin vi 0 {vdd/2 + din}
xone vdd 0 cm vi vo1 bias1 0 p1 p1b p2 p2b p1e p1eb join joinb preb hold holdb az aze scf_section1
xtwo vdd 0 cm vo1 vo2 bias2 0 p1 p1b p2 p2b p1e p1eb join joinb preb hold holdb az aze scf_section2
cl2 vo2 0 {cload}

* Start from rest, with the stores at vcm.
.ic v(vo1)={vdd/2} v(vo2)={vdd/2} v(xone.x)={vdd/2} v(xtwo.x)={vdd/2}
+ v(xone.xamp.store_out)={vdd/2} v(xone.xamp.store_cm)={vdd/2}
+ v(xtwo.xamp.store_out)={vdd/2} v(xtwo.xamp.store_cm)={vdd/2}

* A gmin of 1e-15 holds the stores within 0.1 mV over the run and lets the DC solution converge.
.options gmin=1e-15

.control
* preset, release and decay
tran 10n $&stop 0 1u
wrdata release.txt v(p1e) v(vo1) v(vo2)
.endc
.end
