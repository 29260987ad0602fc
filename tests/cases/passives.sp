* MIM unit and xhigh_po resistor of the corner model test

* the cap from an AC source, the resistor with 0.1 V across it into a 0 V sense source
vcap top 0 dc 0 ac 1
vres head 0 0.1
vsense tail 0 0
xpair top head tail 0 passives_pair

.control
op
let r_kohm = 0.1/i(vsense)/1000
print r_kohm
ac lin 1 1meg 1meg
let c_ff = -1e15*imag(i(vcap))/(2*pi*1e6)
print c_ff
.endc
.end
