* scf_tgate on-resistance over the signal range, injected charge and leakage at vcm

.param vstep=10m csample=100f edge=1n
.csparam vstep={vstep}

* supplies
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
vlow low 0 {vdd/2 - 1.25}

* on-resistance: the sweep moves a from vdd/2 - 1.25 V to vdd/2 + 1.25 V, b sits vstep above a
xr ra rb vdd 0 vdd 0 scf_tgate
vsweep ra low 0
vdiff rb ra {vstep}

* injected charge: the gate opens at 100 ns into equal capacitors on both ends
xq qa qb on onb vdd 0 scf_tgate
von on 0 pwl(0 {vdd} 100n {vdd} {100n + edge} 0)
vonb onb 0 pwl(0 0 100n 0 {100n + edge} {vdd})
vqa qa qac 0
cqa qac cm {csample}
rqa qac cm 1e12
cqb qb cm {csample}
rqb qb cm 1e12

* leakage: the gate is open and both ends sit at vcm
xl la lb 0 vdd vdd 0 scf_tgate
vla la cm 0
vlb lb cm 0

* Lower gmin, because ngspice puts it across every junction, which at vcm is 1.65 pA per junction.
.options gmin=1e-16 reltol=1e-5

.control
op
let leak_pa = 1e12*(i(vla) + i(vlb))
print leak_pa

dc vsweep 0 2.5 10m
let ron_kohm = vecmax(vstep/abs(i(vdiff)))/1000
print ron_kohm

tran 50p 600n
let charge = integ(i(vqa))
let q_fc = 1e15*charge[length(charge) - 1]
print q_fc
.endc
.end
