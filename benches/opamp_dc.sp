* scf_opamp offset and supply current, enabled and in power-down

.param vdd=3.3 ibias=0.25u

* enabled buffer, fed from its own supply source
von vddon 0 {vdd}
vcm cm 0 {vdd/2}
ib vddon bias {ibias}
xon vddon 0 cm out out bias 0 cm 0 0 scf_opamp

* Hold the stores at vcm, as a nulling at zero offset leaves them, because with az low they
* float and the DC solution takes them up to vdd through the junctions of the storage pfets.
vsa xon.store_out cm 0
vsb xon.store_cm cm 0

* power-down, inputs at vdd/2, the bias source off and the stores left floating
voff vddoff 0 {vdd}
xoff vddoff 0 cm inoff outoff biasoff vddoff cm 0 0 scf_opamp
rin inoff cm 1k

.control
op
let offset_mv = 1000*(v(out) - v(cm))
let idd_ua = -1e6*i(von)
let ipd_na = -1e9*i(voff)
print offset_mv idd_ua ipd_na
.endc
.end
