# Start-up line below the share of the kit's largest unit side
name = "scf_bump"
gain = 1.0
zeros = [-200.0, -800.0]
poles = [-400.0, -400.0]
fc = 10000.0
frequencies = [20.0, 64.0, 127.0]
band = [1.0, 1000.0]

# zeros and poles in rad/s, frequencies in Hz; max_units counts every unit of every section, dummies excluded
[capacitors]
unit_um = "search"
c_units = 50
max_units = 300

# the worked design of the reference document, at C = 100 pF
[reference]
c_pf = 100.0

# Random and noise line of the start-up band (the plan, section "Random offset and noise at release"),
# three sigma at out, and the grid of unit sides that is searched
[start_up]
line_mv = 0.79
celsius = 125.0
smallest_um = 5.0
step_um = 0.5

# Capacitance in fF that does not scale with the unit, section 1 then section 2. Each figure is the
# one that aloe-sizer noise prints for the extraction of commit e515262 (make views checks, then
# aloe-sizer noise build/extracted/scf_section1.spice build/extracted/scf_section2.spice), less the
# nominal 53.28 fF of every 5 um unit that the sampling or its feedback path holds.
[start_up.noise]
# x at the hold's opening, 84.3 fF and 86.6 fF, with the devices' 24.2 fF and no units
hold_x = [84.3, 86.6]
# b and c at the end of the nulling phase, 220.3 fF and 387.9 fF with CR1 and CR2
nulling_b_c = [60.5, 68.2]
# t1 and t2 at the release, 6008.0 fF and 6059.7 fF with C1 and C2
release_t1_t2 = [679.8, 731.5]
# b and c when p1e falls at the end of the preset's p1, 231.4 fF and 400.9 fF with CR1 and CR2
preset_b_c = [71.5, 81.2]
# x, b and c to vo and d in the preset's p1, 112.5 fF with CR2
feedback_preset = [5.9, 5.9]
# x, b, c, t1 and t2 to vo and d when the top plates join, 2986.9 fF and 2990.0 fF with C2 and CR2
feedback_joined = [216.2, 219.3]
# x, t1 and t2 to vo and d after p1e falls, 2874.4 fF and 2877.5 fF with C2
feedback_held = [210.3, 213.4]

# Random share at release, three sigma at out in mV
[start_up.random]
# stretch row out_release_random at din +0.8 V and -0.8 V, 16 samples at tt, with 5 um units
# (signoff run signoff/scf_bump.toml at commit e515262); the larger is taken
measured_mv = [1.43, 1.53]
measured_um = 5.0
# residual offset after auto-zero at its row's bound of 0.25 mV for each op-amp, as 1.92 Vos2 - 1.85 Vos1
residual_mv = 0.67
# kT/C of the nulling stores (the plan, section "Random offset and noise at release")
stores_mv = 0.24
