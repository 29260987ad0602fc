# aloe-sizer

aloe-sizer takes a target s-domain transfer function to a switched-capacitor block on SKY130 with 3.3 V devices. It derives the capacitor ratios from R = 1/(C fc), checks them against the exact sampled response, sizes the op-amps and switches with Optuna over batch ngspice, and writes the sizes into xschem schematics and Magic layout generators. The first block is `scf_bump`, a 4:1 mux and two first-order sections for (s+200)(s+800)/(s+400)^2 at 10 kHz, with power-down and fast start.

This release holds the tool's derive and place steps, the two-stage Miller op-amp `scf_opamp`, the capacitor arrays of both sections and the switch cells, each through DRC, LVS and extraction, with hand-picked sizes, and the two filter sections `scf_section1` and `scf_section2` built from them, also through DRC, LVS and extraction. `aloe-sizer evaluate` simulates the two sections at schematic level at every corner and judges the sizing constraints. The Optuna study of the size step, the verify step and the other cells of `scf_bump` are not built yet. Each of them is an open item in signoff/pending.

## Commands

On a fresh machine, build every view and sign it off (the main job until the sizer exists):

    make signoff

Run every test:

    make test

`.ci/run` on a clean clone with an empty HOME, held to two cores of this machine with `taskset`, took 1511 s, of which 653 s went to the tests (most of them the evaluate step's runs, the section benches it is compared with and the noise calculation's injection runs) and most of the rest to the benches of the sign-off, whose release bench runs 60 periods after the release and fits the decay, with one 200-period run at tt (run at commit e950807, with the 8 um units that derive chose).

`make views` builds the schematic netlists (xschem, into build/xschem) and the layouts (Magic, into build/layout) from the sizes files under sizes/. `.ci/run` runs `make test`, builds the views and runs the sign-off.

## Python environment

Both commands need nothing beyond the EDA tools, the kit and `python3` (3.11 or newer, with its venv module). The first target that runs Python creates the project's environment in .venv with `python3 -m venv`, upgrades pip and installs the package in editable form with its test extra (`pip install -e ".[test]"`), which brings numpy, matplotlib, spicelib and pytest from PyPI. The environment is installed again whenever pyproject.toml is newer than it, and `make env` makes it alone. Every target that runs Python uses .venv/bin/python, never the `python3` on PATH.

On this machine (8 cores), in a clean clone with an empty HOME, the first `make test` took 34 s, of which about 23 s went to creating the environment (pip, numpy, matplotlib and pytest) and 11 s to the tests, and the first `make signoff` took 37 s including the environment (runs at the commit that added the derive step).

## Tools

The project needs these tools on PATH: `signoff`, xschem, Magic, Netgen, ngspice and KLayout, with sky130A under `$PDK_ROOT` (default /opt/pdk). xschem needs the folder `$HOME/.xschem`, which the Makefile creates.

`signoff` is the project's sign-off. `signoff run signoff/scf_bump.toml` runs DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and Netgen), extraction, and the benches on the extracted netlists at every corner of the specification. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is on the open list in signoff/pending, which CI prints, and the block is not signed off.

The Python package needs Python 3.11, numpy, matplotlib and spicelib (1.6.4, the version named in the plan, which PyPI serves), which pip installs from PyPI into .venv. pytest runs the tests. optuna will be added with the step that imports it.

## Ratios

`aloe-sizer derive` (or `make derive`) takes a target file, splits it into inverting first-order sections -(C1/C2)(s + a)/(s + b), and derives the ratios CR1/C1 = a/fc and CR2/C2 = b/fc from R = 1/(C fc). Zeros and poles are paired in rising order, as in the worked example of the reference design "Switched capacitor filter for (s+200)(s+800)/(s+400)²" (section "Design"), and the gain constant is shared equally among the sections. With no argument it reads the embedded target of the first release, aloe_sizer/targets/scf_bump.toml.

| Key | Meaning |
|---|---|
| name | Name of the target, used for the output files |
| gain or dc_gain | Gain constant k of T(s) = k (s - z1)(s - z2)... / (s - p1)(s - p2)..., or the gain at DC |
| zeros, poles | Real zeros and poles in rad/s, as numbers; a complex one is written [re, im] and refused |
| fc | Clock rate in Hz |
| frequencies | Frequencies in Hz where the responses are checked and reported |
| band | Lowest and highest frequency in Hz of the band that is reported, and over which the rounding is judged |
| capacitors.unit_um | Side of the square cap_mim_m3_1 unit in um, or `"search"` to choose the side for the start-up line |
| capacitors.c_units | Units of C2 in each section that the search starts from |
| capacitors.max_units | Units of all sections together, dummies not counted, that the rounding may use |
| reference.c_pf | Optional. C2 in pF at which the capacitors are also printed, for a comparison with a worked design |
| start_up.line_mv | The random and noise line of the start-up band in mV, three sigma at out. The search needs the [start_up] table, and with a fixed side the table is optional and only adds the report of that side's share |
| start_up.celsius | Temperature of the noise prediction |
| start_up.smallest_um, start_up.step_um | The grid of sides that is searched, from the smallest side up to the kit's largest |
| start_up.noise.hold_x, nulling_b_c, release_t1_t2, preset_b_c | Capacitance in fF beside the units of each of the four samplings at release, section 1 first (x at the hold's opening with the devices, b and c at the end of the nulling phase, t1 and t2 at the release, b and c when p1e falls) |
| start_up.noise.feedback_preset, feedback_joined, feedback_held | Capacitance in fF beside the units of the feedback paths of those samplings (beside CR2, C2 and CR2, and C2), section 1 first |
| start_up.random.measured_mv, measured_um | The random share measured at out at each input, three sigma, with units of the given side. The largest is taken |
| start_up.random.residual_mv, stores_mv | The parts of the random share that do not scale with the unit: the residual offset after auto-zero and the kT/C of the nulling stores, three sigma at out |

The tool computes the exact sampled response of each section from the charge balance at the summing node, H(z) = -(C1 (1 - 1/z) + CR1)/(C2 (1 - 1/z) + CR2), and of the cascade. The sampled target of the gain rows is the response of the unquantised ratios. The rounded capacitors use the fewest units of C2, from c_units up, whose response stays within 0.1 dB of the sampled target at DC, at the check frequencies and over the band. The unit's capacitance comes from the kit's nominal area and perimeter coefficients of cap_mim_m3_1 (53.28 fF for a 5 um unit, 133.26 fF for 8 um).

With `unit_um = "search"` the unit's side is chosen for the start-up band. It is the smallest side on the grid of [start_up] whose predicted noise at release and random share, added in quadrature, stay within line_mv. The noise is the hand formula of `aloe-sizer noise` (the four samplings of "Noise at release" in "scf_section1 and scf_section2", section 1's two of the nulling phase through section 2's DC gain to out and its two later ones through section 2's high-frequency gain), with each capacitance written as its units times the unit's capacitance plus the fixed part that the target gives. The random share is a part that scales as the inverse of the unit's capacitance and a fixed part, hypot(residual_mv, stores_mv), added in quadrature. The scaling part is the largest measured share less the fixed part in quadrature, at measured_um. The side must lie within the kit's range of a cap_mim_m3_1 side (2 um to 30 um, from the defaults of the kit's Magic device generator), and the search ends at 30 um. With a number for unit_um and a [start_up] table, derive keeps that side and prints its share beside the line.

The embedded target takes its fixed capacitances from `aloe-sizer noise build/extracted/scf_section1.spice build/extracted/scf_section2.spice` on the extraction of commit e515262 (after `make views checks`), less the nominal capacitance of the 5 um units of each sampling, and its random share from the stretch row out_release_random of `signoff run signoff/scf_bump.toml` at the same commit (1.43 mV at din +0.8 V and 1.53 mV at -0.8 V, 16 samples at tt). The residual offset of 0.67 mV is its row's bound of 0.25 mV at three sigma for each op-amp, reaching out as 1.92 Vos2 - 1.85 Vos1, and the stores' kT/C is 0.24 mV. The target file names each source beside its figure. At 5 um the prediction gives 2.588 mV of noise at 125 C and 2.247 mV at 27 C, against the 2.587 mV and 2.246 mV that `aloe-sizer noise` prints for that extraction (a test holds the two within 10 %). derive chooses 8 um:

| Side (um) | Unit (fF) | Noise at 125 C (mV) | Random (mV) | Sum (mV) |
|---|---|---|---|---|
| 5 | 53.28 | 2.588 | 1.530 | 3.006 |
| 7.5 | 117.43 | 1.570 | 0.940 | 1.830 |
| 8 | 133.26 | 1.455 | 0.894 | 1.708 |

The rows of 7.5 um and 8 um come from `aloe-sizer derive` at the commit that takes section 1's late samplings through section 2's high-frequency gain, which prints the chosen side and the next smaller one, and the row of 5 um from `aloe-sizer derive tests/cases/target_fixed_side.toml`, the same target with the side fixed at 5 um. The arrays and sections are drawn with the chosen 8 um units, and on their extraction (`signoff run signoff/scf_bump.toml` at commit dd3ff55) `aloe-sizer noise` gives 1.472 mV at 125 C against the predicted 1.455 mV, and the 16 mismatch samples of out_release_random 0.71 mV, so noise and random give 1.63 mV against the 1.8 mV line (a test holds the prediction to that extraction within 10 %).

`derive` exits with status 1 and its reason, and writes nothing, when a zero or pole is not real and negative, when zeros and poles are not paired one for one, when the sign of the gain is not that of the cascade, when the sampled response of the unquantised ratios lies more than 0.1 dB from T(jw) at a check frequency (the clock is too low), when no rounding within max_units holds the 0.1 dB, when the unit's side or the smallest side of the search lies outside the kit's range, when no side up to the kit's largest fits the start-up line (it then gives the nearest side and its figure), or when the target file is missing or garbled, a start-up input among them. Otherwise it prints the ratio table, the unit, the start-up shares, the capacitors at the reference scale and the deviations at each check frequency, and writes two files:

| File | Contents |
|---|---|
| sizes/NAME_ratios.toml | The ratios, the unit's side, unit counts, start-up shares and check figures, read by the later steps. It is generated, and the committed copy for the default target must match the command's output (a test checks this) |
| build/derive/NAME_response.png | The magnitudes of T(jw), the sampled target and the quantised response over the band |

`--ratios` and `--plot` write elsewhere. For the bump filter at 10 kHz the output gives CR1/C1 = 0.02 and CR2/C2 = 0.04 in section 1, 0.08 and 0.04 in section 2, the reference design's 2 pF, 4 pF, 8 pF and 4 pF at 100 pF, and 50, 50, 1 and 2 units and 50, 50, 4 and 2 units, 209 in all. The sampled response lies +0.0017 dB, -0.0343 dB and -0.0221 dB from T(jw) at 20 Hz, 64 Hz and 127 Hz, and the rounding adds nothing because the ratios are whole units (from `aloe-sizer derive` at the commit that added this section).

## Sizes

Each cell has one sizes file, sizes/CELL.toml. It gives the width and length in um of every device and the unit count of repeated devices (the op-amp's tail M5 and sink M7, and the units of a capacitor array). `aloe-sizer apply sizes/scf_opamp.toml` writes a sized copy of the schematic to build/xschem and the layout parameters to build/layout/scf_opamp_sizes.tcl, so the netlist and the layout always come from the same file. The reader refuses a missing or garbled file, a size of zero or less, a size outside the kit's range, an odd or single tail count, an nfet shorter than 1 um where it holds off the supply in power-down, and a kit that is not on this machine.

The sizes files of the op-amp and the switches were picked by hand and will be replaced by the output of `aloe-sizer size`. The three dummied switches are drawn from one schematic and one generator (xschem/scf_xswitchd.sch, layout/scf_xswitchd.tcl), and the two arrays from xschem/scf_caparray.sch and layout/scf_caparray.tcl, which learn the cell's name from the variable CELL that the Makefile sets. Every generator uses the shared routines of layout/lib.tcl.

## Capacitor arrays

`aloe-sizer place` (or `make place`) reads the ratios file (default sizes/scf_bump_ratios.toml) and writes the sizes file of each section's capacitor array, sizes/scf_caparray1.toml and sizes/scf_caparray2.toml. Each holds the unit side, the unit counts of C1, C2, CR1, CR2 and the dummies CD, and a common-centroid placement map, one string of letters for each row from north to south (A for C1, B for C2, R for CR1, S for CR2, D for a grounded dummy). The centre row holds only the switched units and dummies, and the middle column and the positions beside the switched units in the rows next to the centre row hold dummies, so that the wires of b and c run north over grounded units only. The files are generated, and the committed copies must match the command's output (a test checks this).

`place` exits with status 1 and its reason, and writes nothing, when a count is not a whole number of at least 1, when more than one capacitor has an odd count (only one odd unit can take the centre cell), when the map would need more than 19 by 19 positions with its dummy ring, or when the ratios file is missing or garbled. The sizes reader refuses a map whose counts differ from the device counts, whose outer ring is not all dummies, or that holds an unknown letter. The cells are described in doc/scf_caparray.rst.

Three own checks read signoff's extraction of the arrays and the sections (`signoff extract signoff/scf_bump.toml scf_caparray1 scf_caparray2 scf_section1 scf_section2`, which writes build/extracted/). `make checks` runs all three, and CI runs them after the sign-off. A failing check fails CI unless it is listed in signoff/pending as `aloe:check:coupling`, `aloe:check:ratios` or `aloe:check:preset`, and a listed check that passes fails CI too.

| Command | What it checks | Fails when |
|---|---|---|
| `aloe-sizer check coupling NETLIST...` | Wiring capacitance from a driven-side net (vi, vo, a, d) to an x-side net (t1, t2, b, c), leaving out each capacitor's own plates (vi to t1, vo to t2, a to b, d to c) and vi to t2 and vo to t1, which are parts of C1 and C2 because t1 and t2 are always switched together. Wiring among t1, t2, b and c is x side to x side. In a section x is on the x side too, vi and vo to x count into C1 and C2, and the supplies, controls and the op-amp's own nets (xamp_...) are left out | Any pair holds more than 0.5 fF, a net has a name it can't classify, or a line can't be read |
| `aloe-sizer check coupling --preset SECTION1 SECTION2` (`make check-preset`) | The release error at out that the couplings to the preset's summing node leave. In the preset's last p1 x, b and c sum CR1 and CR2 alone, so every net that moves between the hold's opening and the join puts its swing times its capacitance to x, b and c onto CR2. It counts vo and d (the section's output), a (its input), vi in section 2 (section 1's output), and the control lines p1, p1e, p2, hold, join, preb and their complements at the full supply, rising or falling as they do in that interval. Normal operation sees b and c apart from x, so the charge of p1e, p1eb, p2 and p2b on b and c reaches the loop at one edge and is emptied into vcm at the other, and every period leaves it in the loop. The filter then settles off by that charge over CR2, which the preset does not share. Each section's error is the landing's charge less the settled value's, over CR2, and out takes e2 + g2 e1 with section 2's DC gain g2 (-2), at din +0.8 V and -0.8 V, at the highest vdd of the specification's corners (3.6 V) and with CR2 at its low capacitance corner. t1 and t2 (on vcm until preb rises), az and aze (they fall while the hold still ties x to vcm), the supplies and the op-amp's own nodes are left out | The larger of the two figures at out is over the extraction line of 0.6 mV, a net has a name it can't classify, a netlist lacks CR1 or CR2, is not a section or can't be read |
| `aloe-sizer check ratios NETLIST1 NETLIST2` | CR1/C1, CR2/C2 and C1/C2 of each section against the unit counts of the ratios file, with every capacitance from a capacitor's driven plate to the x side counted into it, because it is charged in p1 and emptied in p2 like the capacitor | A unit count or plate orientation differs from the ratios file, or the extracted cascade lies more than 0.1 dB from the drawn units at a check frequency |

## Switches

The switch cells of the sections are described in doc/scf_switches.rst, with their on-resistance, injected charge and leakage at every corner. The driven side uses the transmission gate `scf_tgate`. Every switch on x, b or c is a single pfet in the n-well at vdd: `scf_xswitch` for S4 and S7, and `scf_xswitch_s2`, `scf_xswitch_hold` and `scf_xswitch_top`, which carry a dummy on x of their own width, for S2 and S5, the x hold and the top-plate switches.

## Op-amp

`scf_opamp` is described in doc/scf_opamp.rst, with its figures at every corner.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 3.3 V nominal |
| vss | ground | |
| inp, inn | input | Non-inverting and inverting inputs |
| out | output | Second-stage output |
| ibias | input | Bias current into the bias diode, 0.25 uA in the benches |
| pd | input | High for power-down |
| vcm | input | Mid-supply reference of the auto-zero |
| az, aze | input | High during the nulling phase; aze is the early copy that falls 0.2 us before az |

## Sections

`scf_section1` and `scf_section2` are described in doc/scf_section.rst, with the switch table, the preset's control states, the layout and their settle, supply and settled-offset figures at every corner. Both are netlisted from xschem/scf_section.sch, and each takes its op-amp, array and switches from their sized copies in build/xschem. layout/scf_section.tcl places the built cells, so `make views` builds the cells before the sections, and `make checks` runs the coupling check on the extracted sections as well as on the arrays.

benches/section_loop.py measures the op-amp's loop gain inside each section with the switches frozen in p1, in the preset's p1 and in the nulling phase. `aloe-sizer noise SECTION1 SECTION2` reads the two extracted sections that `signoff extract signoff/scf_bump.toml scf_section1 scf_section2` writes to build/extracted and prints the thermal noise that the preset leaves on each output and at out, at 27 C and 125 C. It exits with status 1 and its reason when a netlist is missing or garbled or lacks the capacitors it needs. Both are described in "Loop gain" and "Noise at release" of "scf_section1 and scf_section2".

benches/section_cancel.py runs the release bench at tt on the extracted sections as they are, with negative capacitors that cancel the wiring from vi, vo, a and d to x, b and c, and with those of the control lines cancelled as well, at din +0.8 V and -0.8 V. On the fully cancelled netlist it then adds probe capacitors large enough to compare at 20 %: 1 fF from vo to x in section 1, 0.3 fF from p1e to x in section 1 against 0.3 fF from p1eb to x in section 2, and 0.3 fF from p1e to x against 0.3 fF from p1eb to b in section 1, which balance in the landing and leave only the settled value's share. Its binding rows at tt are `preset_cancelled_sign1` (section 1's input-sign term with the signal wiring cancelled, within 0.3 mV), and `preset_sign1_hand`, `preset_prediction` and `preset_settled`, each the prediction of `aloe-sizer check coupling --preset` (or its hand figure C vo/CR2) over the simulated move of the probe, within 0.8 to 1.2. It is described in "The preset's summing node" of "scf_section1 and scf_section2".

## Sizing bench

`aloe-sizer evaluate sizes/scf_opamp.toml` writes the op-amp's sizes and the switch sizes beside it into the section netlists of build/xschem (`make netlists` makes them), simulates the sections and the op-amp at every corner of the specification through spicelib's batch runner, and prints each sizing constraint by corner with its worst corner and margin. It writes every figure as JSON for the size and verify steps. `--corners tt,ss_cold` and `--jobs N` narrow a run while designing. A run that crashes, stops at its limit of time points or lacks a vector fails the evaluation with its reason (status 1), and never gives a figure. The bench, its constraints and the hand-picked design's table are described in doc/sizing.rst. On this machine a whole evaluation is 45 ngspice runs and took 97 s held to four cores.

`aloe-sizer pelgrom` fits the Pelgrom coefficients of the two 3.3 V transistors to the kit's mismatch models by a fixed-seed Monte Carlo of single devices and writes aloe_sizer/pelgrom_sky130.toml, a generated file that is committed. The evaluate step takes the op-amp's offset sigma from it.

## Layout of the repository

| Folder | Contents |
|---|---|
| aloe_sizer/ | The Python package |
| xschem/ | Schematics and symbols |
| layout/ | Magic Tcl generators |
| benches/ | ngspice decks in signoff's deck format |
| sizes/ | Sizes files and the ratios file that `derive` writes |
| signoff/ | The configuration, the copy of the locked limits and the open list |
| tests/ | pytest tests, with own inputs in tests/cases and deliberate test bugs, as patches, in tests/faults |
| doc/ | Cell descriptions and the design review table |
