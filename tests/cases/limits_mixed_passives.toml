# Limits file whose corner takes high resistors with typical capacitors, for the corner reader's tests
kind = "analog"

[[corner]]
name = "ss_mixed"
process = "ss"
vdd = 3.0
temp = -40
res = "high"
cap = "typ"
