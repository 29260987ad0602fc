* scf_xswitch on-resistance, injected charge and leakage at vcm

.param vstep=10m csample=100f edge=1n
.csparam vstep={vstep}

* supplies
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}

* on-resistance at vcm, y sits vstep above x
xr rx ry 0 vdd scf_xswitch
vrx rx cm 0
vdiff ry rx {vstep}

* injected charge: the switch opens at 100 ns into equal capacitors on both ends
xq qx qy onb vdd scf_xswitch
vonb onb 0 pwl(0 0 100n 0 {100n + edge} {vdd})
vqx qx qxc 0
cqx qxc cm {csample}
rqx qxc cm 1e12
cqy qy cm {csample}
rqy qy cm 1e12

* leakage: the switch is open and both ends sit at vcm
xl lx ly vdd vdd scf_xswitch
vlx lx cm 0
vly ly cm 0

* Lower gmin, because ngspice puts it across every junction, which at vcm is 1.65 pA per junction.
.options gmin=1e-16 reltol=1e-5

.control
op
let ron_kohm = vstep/abs(i(vdiff))/1000
let leak_pa = 1e12*(i(vlx) + i(vly))
print ron_kohm leak_pa

tran 50p 600n
let charge = integ(i(vqx))
let q_fc = 1e15*charge[length(charge) - 1]
print q_fc
.endc
.end
