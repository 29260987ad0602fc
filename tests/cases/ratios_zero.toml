# A capacitor of no units
unit_um = 5.0

[[section]]
c1_units = 50
c2_units = 50
cr1_units = 0
cr2_units = 2
