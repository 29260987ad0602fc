# Bump target at 3309 Hz, just past the 0.1 dB bound on the sampled response (0.10001 dB at 64 Hz)
name = "scf_bump"
gain = 1.0
zeros = [-200.0, -800.0]
poles = [-400.0, -400.0]
fc = 3309.0
frequencies = [20.0, 64.0, 127.0]
band = [1.0, 1000.0]

# zeros and poles in rad/s, frequencies in Hz; max_units counts every unit of every section, dummies excluded
[capacitors]
unit_um = 5.0
c_units = 50
max_units = 300

# the worked design of the reference document, at C = 100 pF
[reference]
c_pf = 100.0
