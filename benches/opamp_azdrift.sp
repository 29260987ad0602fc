* scf_opamp auto-zero: hold time of the stores, up to 1 s

.param ibias=0.25u cload=5p edge=10n

* supplies, bias and the input at vcm
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
ib vdd bias {ibias}
xamp vdd 0 cm inn out bias 0 cm az aze scf_opamp
cl out 0 {cload}

* Start as a buffer with empty stores, as in the nulling bench.
.ic v(xamp.store_out)=0 v(xamp.store_cm)=0

* nulling from 5.2 us to 49.2 us, then a buffer until the end
vbuffer buffer 0 pwl(0 1 5u 1 {5u+edge} 0 49.7u 0 {49.7u+edge} 1)
vxhold xhold 0 pwl(0 0 5.1u 0 {5.1u+edge} 1 49.5u 1 {49.5u+edge} 0)
vaz az 0 pwl(0 0 5.2u 0 {5.2u+edge} {vdd} 49.2u {vdd} {49.2u+edge} 0)
vaze aze 0 pwl(0 0 5.2u 0 {5.2u+edge} {vdd} 49u {vdd} {49u+edge} 0)
sbuffer inn out buffer 0 ideal
sxhold inn cm xhold 0 ideal
.model ideal sw vt=0.5 vh=0.1 ron=100 roff=1e16

* The default gmin leaks the stores by about 1 mV in 20 ms, so it is lowered.
.options gmin=1e-18 reltol=1e-5 abstol=1e-15 vntol=1e-8

.control
* steps of at most 10 us, which keep the residual after the nulling within a few uV of the 20 ns steps of opamp_az
tran 20n 1 0 10u
let error = v(out) - v(cm)
meas tran before find error at=149u
let drift = abs(error - before)
meas tran moved max drift from=149u to=1
if moved < 1e-3
  let hold_ms = 1000
else
  meas tran hold_s when drift=1e-3 rise=1 from=149u
  let hold_ms = 1000*hold_s
end
let res_mv = 1000*before
let moved_mv = 1000*moved
print res_mv moved_mv hold_ms
.endc
.end
