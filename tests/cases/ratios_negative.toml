# A negative unit count
unit_um = 5.0

[[section]]
c1_units = 50
c2_units = 50
cr1_units = -1
cr2_units = 2
