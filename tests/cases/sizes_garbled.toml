# Sizes of scf_opamp with a broken table header
kit = "sky130"
cell = "scf_opamp"

[device.M1
w = 4.0
l = 2.0
