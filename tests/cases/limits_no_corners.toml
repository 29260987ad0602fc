# Limits file with no corners, for the corner reader's tests
kind = "analog"
kit = "sky130"
