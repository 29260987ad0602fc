# The largest array of these switched units that fits 19 by 19 positions with the ring
unit_um = 5.0

[[section]]
c1_units = 124
c2_units = 124
cr1_units = 1
cr2_units = 2
