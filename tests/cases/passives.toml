# Corner model test: one MIM unit and one xhigh_po resistor
include = "signoff/scf_bump.limits.toml"

[[cell]]
name = "passives_pair"
schematic = "tests/cases/passives_pair.spice"
layout = ""

[[bench]]
name = "passives"
deck = "tests/cases/passives.sp"
cell = ["passives_pair"]

[[spec]]
name = "mim_unit"
figure = "passives.c_ff"
cell = "passives_pair"
unit = "fF"
stretch = true
reason = "the pair has no supply, so vdd does not reach it"
about = "Capacitance of one 5 um by 5 um MIM unit at 1 MHz"

[[spec]]
name = "xhigh_po"
figure = "passives.r_kohm"
cell = "passives_pair"
unit = "kOhm"
stretch = true
reason = "the pair has no supply, so vdd does not reach it"
about = "Resistance of a 0.35 um by 5 um xhigh_po resistor with 0.1 V across it"
