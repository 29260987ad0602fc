# Two units of C1 and C2 more than fit 19 by 19 positions with the ring
unit_um = 5.0

[[section]]
c1_units = 126
c2_units = 126
cr1_units = 1
cr2_units = 2
