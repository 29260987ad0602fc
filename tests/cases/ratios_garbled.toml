# A ratios file cut off in the middle of a table
unit_um = 5.0

[[section]]
c1_units = 50
c2_units = 5
cr1_units = [1
