* Dummied x-side switches: on-resistance, charge reaching x from the pair and from the switch alone, leakage at vcm

.param vstep=10m csample=100f edge=1n
.csparam vstep={vstep}

* supplies
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}

* phases: the switch opens and the dummy closes at 100 ns
vonb onb 0 pwl(0 0 100n 0 {100n + edge} {vdd})
von on 0 pwl(0 {vdd} 100n {vdd} {100n + edge} 0)

* scf_xswitch_s2: on-resistance at vcm, y sits vstep above x
xs2r s2rx s2ry 0 vdd vdd scf_xswitch_s2
vs2rx s2rx cm 0
vs2diff s2ry s2rx {vstep}

* scf_xswitch_s2: leakage, open, both ends at vcm
xs2l s2lx s2ly vdd 0 vdd scf_xswitch_s2
vs2lx s2lx cm 0
vs2ly s2ly cm 0

* scf_xswitch_s2: pair, and switch alone with the dummy held off, y on a capacitor equal to that on x
xs2cp s2cpx s2cpy onb on vdd scf_xswitch_s2
vs2cp s2cpx s2cpxc 0
cs2cpx s2cpxc cm {csample}
rs2cpx s2cpxc cm 1e12
cs2cpy s2cpy cm {csample}
rs2cpy s2cpy cm 1e12
xs2ca s2cax s2cay onb vdd vdd scf_xswitch_s2
vs2ca s2cax s2caxc 0
cs2cax s2caxc cm {csample}
rs2cax s2caxc cm 1e12
cs2cay s2cay cm {csample}
rs2cay s2cay cm 1e12

* scf_xswitch_s2: pair, and switch alone, y on vcm
xs2vp s2vpx cm onb on vdd scf_xswitch_s2
vs2vp s2vpx s2vpxc 0
cs2vpx s2vpxc cm {csample}
rs2vpx s2vpxc cm 1e12
xs2va s2vax cm onb vdd vdd scf_xswitch_s2
vs2va s2vax s2vaxc 0
cs2vax s2vaxc cm {csample}
rs2vax s2vaxc cm 1e12

* scf_xswitch_hold: on-resistance at vcm, y sits vstep above x
xholdr holdrx holdry 0 vdd vdd scf_xswitch_hold
vholdrx holdrx cm 0
vholddiff holdry holdrx {vstep}

* scf_xswitch_hold: leakage, open, both ends at vcm
xholdl holdlx holdly vdd 0 vdd scf_xswitch_hold
vholdlx holdlx cm 0
vholdly holdly cm 0

* scf_xswitch_hold: pair, and switch alone with the dummy held off, y on a capacitor equal to that on x
xholdcp holdcpx holdcpy onb on vdd scf_xswitch_hold
vholdcp holdcpx holdcpxc 0
choldcpx holdcpxc cm {csample}
rholdcpx holdcpxc cm 1e12
choldcpy holdcpy cm {csample}
rholdcpy holdcpy cm 1e12
xholdca holdcax holdcay onb vdd vdd scf_xswitch_hold
vholdca holdcax holdcaxc 0
choldcax holdcaxc cm {csample}
rholdcax holdcaxc cm 1e12
choldcay holdcay cm {csample}
rholdcay holdcay cm 1e12

* scf_xswitch_hold: pair, and switch alone, y on vcm
xholdvp holdvpx cm onb on vdd scf_xswitch_hold
vholdvp holdvpx holdvpxc 0
choldvpx holdvpxc cm {csample}
rholdvpx holdvpxc cm 1e12
xholdva holdvax cm onb vdd vdd scf_xswitch_hold
vholdva holdvax holdvaxc 0
choldvax holdvaxc cm {csample}
rholdvax holdvaxc cm 1e12

* scf_xswitch_top: on-resistance at vcm, y sits vstep above x
xtopr toprx topry 0 vdd vdd scf_xswitch_top
vtoprx toprx cm 0
vtopdiff topry toprx {vstep}

* scf_xswitch_top: leakage, open, both ends at vcm
xtopl toplx toply vdd 0 vdd scf_xswitch_top
vtoplx toplx cm 0
vtoply toply cm 0

* scf_xswitch_top: pair, and switch alone with the dummy held off, y on a capacitor equal to that on x
xtopcp topcpx topcpy onb on vdd scf_xswitch_top
vtopcp topcpx topcpxc 0
ctopcpx topcpxc cm {csample}
rtopcpx topcpxc cm 1e12
ctopcpy topcpy cm {csample}
rtopcpy topcpy cm 1e12
xtopca topcax topcay onb vdd vdd scf_xswitch_top
vtopca topcax topcaxc 0
ctopcax topcaxc cm {csample}
rtopcax topcaxc cm 1e12
ctopcay topcay cm {csample}
rtopcay topcay cm 1e12

* scf_xswitch_top: pair, and switch alone, y on vcm
xtopvp topvpx cm onb on vdd scf_xswitch_top
vtopvp topvpx topvpxc 0
ctopvpx topvpxc cm {csample}
rtopvpx topvpxc cm 1e12
xtopva topvax cm onb vdd vdd scf_xswitch_top
vtopva topvax topvaxc 0
ctopvax topvaxc cm {csample}
rtopvax topvaxc cm 1e12

* Lower gmin, because ngspice puts it across every junction, which at vcm is 1.65 pA per junction.
.options gmin=1e-16 reltol=1e-5

.control
op
let s2_ron_kohm = vstep/abs(i(vs2diff))/1000
let s2_leak_pa = 1e12*(i(vs2lx) + i(vs2ly))
print s2_ron_kohm s2_leak_pa
let hold_ron_kohm = vstep/abs(i(vholddiff))/1000
let hold_leak_pa = 1e12*(i(vholdlx) + i(vholdly))
print hold_ron_kohm hold_leak_pa
let top_ron_kohm = vstep/abs(i(vtopdiff))/1000
let top_leak_pa = 1e12*(i(vtoplx) + i(vtoply))
print top_ron_kohm top_leak_pa

tran 50p 600n
let charge = integ(i(vs2cp))
let s2_q_fc = 1e15*charge[length(charge) - 1]
let charge = integ(i(vs2ca))
let s2_q_alone_fc = 1e15*charge[length(charge) - 1]
let charge = integ(i(vs2vp))
let s2_q_vcm_fc = 1e15*charge[length(charge) - 1]
let charge = integ(i(vs2va))
let s2_q_vcm_alone_fc = 1e15*charge[length(charge) - 1]
print s2_q_fc s2_q_alone_fc s2_q_vcm_fc s2_q_vcm_alone_fc
let charge = integ(i(vholdcp))
let hold_q_fc = 1e15*charge[length(charge) - 1]
let charge = integ(i(vholdca))
let hold_q_alone_fc = 1e15*charge[length(charge) - 1]
let charge = integ(i(vholdvp))
let hold_q_vcm_fc = 1e15*charge[length(charge) - 1]
let charge = integ(i(vholdva))
let hold_q_vcm_alone_fc = 1e15*charge[length(charge) - 1]
print hold_q_fc hold_q_alone_fc hold_q_vcm_fc hold_q_vcm_alone_fc
let charge = integ(i(vtopcp))
let top_q_fc = 1e15*charge[length(charge) - 1]
let charge = integ(i(vtopca))
let top_q_alone_fc = 1e15*charge[length(charge) - 1]
let charge = integ(i(vtopvp))
let top_q_vcm_fc = 1e15*charge[length(charge) - 1]
let charge = integ(i(vtopva))
let top_q_vcm_alone_fc = 1e15*charge[length(charge) - 1]
print top_q_fc top_q_alone_fc top_q_vcm_fc top_q_vcm_alone_fc
.endc
.end
