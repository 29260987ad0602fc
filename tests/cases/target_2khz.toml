# Bump target at 2 kHz, whose sampled response lies 0.16 dB from T(jw) at 64 Hz; the band ends at 500 Hz, below half the clock
name = "scf_bump"
gain = 1.0
zeros = [-200.0, -800.0]
poles = [-400.0, -400.0]
fc = 2000.0
frequencies = [20.0, 64.0, 127.0]
band = [1.0, 500.0]

# zeros and poles in rad/s, frequencies in Hz; max_units counts every unit of every section, dummies excluded
[capacitors]
unit_um = 5.0
c_units = 50
max_units = 300

# the worked design of the reference document, at C = 100 pF
[reference]
c_pf = 100.0
