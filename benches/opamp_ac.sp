* scf_opamp open-loop gain and loop gain, feedback factor 0.5, 3 pF load

.param vdd=3.3 ibias=0.25u cfb=2p cload=3p

* supplies and bias
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
ib1 vdd bias1 {ibias}
ib2 vdd bias2 {ibias}

* open-loop gain: loop closed at DC through a 1 TOhm resistor, ac drive at inp
xa vdd 0 inpa inna outa bias1 0 cm 0 0 scf_opamp
vin inpa cm dc 0 ac 1
rfa outa inna 1e12
cfa outa inna {cfb}
cia inna cm {cfb}
cla outa 0 {cload}

* loop gain: a series source breaks the loop at the output
xb vdd 0 cm innb outb bias2 0 cm 0 0 scf_opamp
vbreak outb fbb dc 0 ac 1
rfb fbb innb 1e12
cfb fbb innb {cfb}
cib innb cm {cfb}
clb outb 0 {cload}

* Hold the stores at vcm, as a nulling at zero offset leaves them, because with az low they
* float and the DC solution takes them up to vdd through the junctions of the storage pfets.
vsa xa.store_out cm 0
vsb xa.store_cm cm 0
vsc xb.store_out cm 0
vsd xb.store_cm cm 0

.control
ac dec 20 0.1 100meg
let open = v(outa)/(v(inpa)-v(inna))
let loop = -v(outb)/v(fbb)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac gain_db find vdb(open) at=1
meas ac ugf_hz when loop_db=0 fall=1
meas ac loop_phase find loop_deg at=ugf_hz
let pm_deg = 180 + loop_phase
let ugf_khz = ugf_hz/1000
print pm_deg ugf_khz
.endc
.end
