* scf_opamp auto-zero: hold of the stores over 20 ms with out swinging

.param ibias=0.25u cload=5p cnet=2p edge=10n swing=1 tone=100

* supplies, bias and the input at vcm
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
ib vdd bias {ibias}
xamp vdd 0 cm inn out bias 0 cm az aze scf_opamp
cl out 0 {cload}

* inverting network of gain -1, which swings out by the tone's amplitude while inn stays at vcm
bsig sig 0 v = {vdd/2} + ((time > 200u) && (time < 200u + 2/tone) ? {swing}*sin(2*pi*{tone}*(time - 200u)) : 0)
cin sig inn {cnet}
cf inn out {cnet}

* Start as a buffer with empty stores, as in the nulling bench.
.ic v(xamp.store_out)=0 v(xamp.store_cm)=0

* nulling from 5.2 us to 49.2 us, buffer until 150 us, two periods of the tone, buffer again from 20.25 ms
vbuffer buffer 0 pwl(0 1 5u 1 {5u+edge} 0 49.7u 0 {49.7u+edge} 1 150u 1 {150u+edge} 0 20.25m 0 {20.25m+edge} 1)
vxhold xhold 0 pwl(0 0 5.1u 0 {5.1u+edge} 1 49.5u 1 {49.5u+edge} 0)
vaz az 0 pwl(0 0 5.2u 0 {5.2u+edge} {vdd} 49.2u {vdd} {49.2u+edge} 0)
vaze aze 0 pwl(0 0 5.2u 0 {5.2u+edge} {vdd} 49u {vdd} {49u+edge} 0)
sbuffer inn out buffer 0 ideal
sxhold inn cm xhold 0 ideal
.model ideal sw vt=0.5 vh=0.1 ron=100 roff=1e16

* The default gmin leaks the stores by about 1 mV in 20 ms, so it is lowered.
.options gmin=1e-18 reltol=1e-5 abstol=1e-15 vntol=1e-8

.control
* steps of at most 2 us keep 100 points in each period of the tone
tran 20n 20.35m 0 2u
let error = v(out) - v(cm)
meas tran before find error at=149u
meas tran after find error at=20.34m
meas tran low min v(out) from=200u to=20.2m
meas tran high max v(out) from=200u to=20.2m
let res_mv = 1000*before
let hold_mv = 1000*(after - before)
let swing_v = (high - low)/2
print res_mv hold_mv swing_v
.endc
.end
