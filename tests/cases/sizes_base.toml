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

# nulling pair, about a fifth of the input pair's transconductance
[device.M14]
w = 1.0
l = 15.0

[device.M15]
w = 1.0
l = 15.0

# nulling tail, repeated units at half the bias diode's W/L
[device.M16]
w = 1.0
l = 4.0
count = 2

# stores, about 0.5 pF each
[device.C2]
w = 15.7
l = 15.7

[device.C3]
w = 15.7
l = 15.7

# storage pfets, sized for the store 140 mV below vcm at ss_cold
[device.M17]
w = 0.7
l = 0.5

[device.M18]
w = 0.7
l = 0.5

# far transmission gates
[device.M19]
w = 0.42
l = 1.0

[device.M20]
w = 0.42
l = 1.0

[device.M21]
w = 0.42
l = 0.5

[device.M22]
w = 0.42
l = 0.5

# holds of the middle nodes at vcm
[device.M23]
w = 0.42
l = 1.0

[device.M24]
w = 0.42
l = 1.0

# inverters of az and aze
[device.M25]
w = 1.0
l = 0.5

[device.M26]
w = 1.0
l = 1.0

[device.M27]
w = 1.0
l = 0.5

[device.M28]
w = 1.0
l = 1.0

[device.M29]
w = 0.72
l = 0.5

[device.M30]
w = 0.72
l = 0.5
