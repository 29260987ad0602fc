# Sizes of scf_opamp for the tests
# A fixed copy of the hand-picked sizes, so that a new sizes file does not move the tests.

kit = "sky130"
cell = "scf_opamp"

# input pair, M1 at inn and M2 at inp
[device.M1]
w = 4.0
l = 2.0

[device.M2]
w = 4.0
l = 2.0

# mirror load, M3 is the diode
[device.M3]
w = 4.0
l = 2.0

[device.M4]
w = 4.0
l = 2.0

# first-stage tail, repeated units
[device.M5]
w = 2.0
l = 4.0
count = 2

# second-stage driver
[device.M6]
w = 8.0
l = 1.0

# second-stage current sink, repeated units
[device.M7]
w = 2.0
l = 4.0
count = 4

# bias diode
[device.M8]
w = 2.0
l = 4.0

# power-down clamp of the bias gate
[device.M9]
w = 1.0
l = 1.0

# power-down clamps of the first-stage output and the mirror gate
[device.M10]
w = 1.0
l = 0.5

[device.M11]
w = 1.0
l = 0.5

# power-down inverter
[device.M12]
w = 1.0
l = 0.5

[device.M13]
w = 1.0
l = 1.0

# Miller capacitor
[device.C1]
w = 25.0
l = 25.0
