# Unit counts of four sections for the placement tests: each unequal pair in both orders
unit_um = 5.0

[[section]]
c1_units = 50
c2_units = 50
cr1_units = 1
cr2_units = 2

[[section]]
c1_units = 50
c2_units = 50
cr1_units = 2
cr2_units = 1

[[section]]
c1_units = 40
c2_units = 60
cr1_units = 4
cr2_units = 2

[[section]]
c1_units = 60
c2_units = 40
cr1_units = 2
cr2_units = 4
