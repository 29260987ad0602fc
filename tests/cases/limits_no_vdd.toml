# Limits file whose corner lacks vdd, for the corner reader's tests
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
temp = 27
