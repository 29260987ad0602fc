# A small array for the layout tests, and its switched units in the other order
unit_um = 5.0

[[section]]
c1_units = 8
c2_units = 8
cr1_units = 1
cr2_units = 2

[[section]]
c1_units = 8
c2_units = 8
cr1_units = 2
cr2_units = 1
