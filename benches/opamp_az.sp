* scf_opamp auto-zero: residual offset and settling of the nulling phase

.param ibias=0.25u cload=5p voff=0 edge=10n
.param tae=49u te=49.2u

* supplies, bias and an offset in series with inp
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
ib vdd bias {ibias}
voff inp cm {voff}
xamp vdd 0 inp inn out bias 0 cm az aze scf_opamp
cl out 0 {cload}

* Start as a buffer with empty stores, because the op-amp runs in its section's feedback before the preset.
.ic v(xamp.store_out)=0 v(xamp.store_cm)=0

* buffer until 5 us, then inn held at vcm and the nulling from 5.2 us, then a buffer again
vbuffer buffer 0 pwl(0 1 5u 1 {5u+edge} 0 {te+0.5u} 0 {te+0.5u+edge} 1)
vxhold xhold 0 pwl(0 0 5.1u 0 {5.1u+edge} 1 {te+0.3u} 1 {te+0.3u+edge} 0)
vaz az 0 pwl(0 0 5.2u 0 {5.2u+edge} {vdd} {te} {vdd} {te+edge} 0)
vaze aze 0 pwl(0 0 5.2u 0 {5.2u+edge} {vdd} {tae} {vdd} {tae+edge} 0)
sbuffer inn out buffer 0 ideal
sxhold inn cm xhold 0 ideal
.model ideal sw vt=0.5 vh=0.1 ron=100 roff=1e16

* The default gmin leaks the stores by about 1 mV in 20 ms, so it is lowered.
.options gmin=1e-18 reltol=1e-5 abstol=1e-15 vntol=1e-8

.control
* nulling of 44 us: aze falls at 49 us and az at 49.2 us
tran 20n 150u
let error = v(out) - v(cm)
let store = v(xamp.store_out) - v(xamp.store_cm)
meas tran res find error at=149u
meas tran stored find store at=48.99u

* the same nulling run for 300 us gives the settled residual
alterparam tae=305u
alterparam te=305.2u
reset
tran 20n 406u
let error = v(out) - v(cm)
meas tran settled find error at=405u
let res_mv = 1000*tran1.res
let store_mv = 1000*tran1.stored
let settle_mv = res_mv - 1000*settled
print res_mv store_mv settle_mv
.endc
.end
