Design review findings
======================

This table follows each finding of the design review of the scf_bump plan to the part of the project that answers it. Where no test or run covers a finding yet, the last column names the open item in signoff/pending that holds it. The second review's cases come after the first review's findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Halving the op-amp tail moves the gain error at 127 Hz by about 0.001 dB against a 0.3 dB bar, so a gain row cannot catch it.
     - Serious
     - The settle row is expected to catch the halved tail. The gain entry stays in as an expected miss with its figures.
     - Not covered yet. The tail is drawn as repeated units (tests/test_apply.py), and the patch and its entries are ``aloe:fault:halved_tail``.
   * - S2
     - Two synchroniser flops on the same edge put release near 350 us.
     - Serious
     - The first flop samples on the edge that starts p1, the second on the edge that starts p2.
     - Not covered yet: ``aloe:cell:sequencer``, ``scf_bump:spec:startup``.
   * - S3
     - The preset leaves 2.4 to 5.6 mV per section at release from finite gain, wiring at x and the reset switch's charge.
     - Serious
     - The op-amp is sized for 80 dB of gain and 0.3 mV of systematic offset, the reset switch is dummy-compensated, and the sizing bench bounds the preset error.
     - Gain and systematic offset are the stretch rows ``opamp_gain`` and ``opamp_offset`` of signoff/scf_bump.toml, on the extracted op-amp at every corner. The preset's release error is the stretch rows ``section1_release`` and ``out_release`` on the extracted sections (doc/scf_section.rst, Release of the preset), which miss their bounds (``aloe:section:release``); the sizing bench is ``aloe:tool:size``.
   * - S4
     - Extracted wiring, the 45 % duty cycle and the ss corner's resistors and capacitors take a design sized to 45 us to about 49 us.
     - Serious
     - The tool sizes to 35 us at schematic level with every corner's models loaded as signoff loads them.
     - aloe_sizer/models.py loads every corner as signoff does, and tests/test_models.py shows one MIM unit (61.35 fF) and one xhigh_po resistor (42.15 kOhm) at ss_cold equal to ``signoff sim --schematic`` and about 15 % above tt. ``aloe-sizer evaluate`` holds the settle time to 35 us at schematic level at every corner (doc/sizing.rst); the hand-picked design's worst is 16.5 us at ss_hot. The study that sizes to it is ``aloe:tool:size``, and the block's settle row is ``scf_bump:spec:settle``.
   * - S5
     - An nfet of L = 0.5 um holding off the supply leaks 1.2 nA/um at ff_hot, so the planned device width leaks 310 to 590 nA.
     - Serious
     - Every nfet that holds off the supply in power-down is at L = 1 um or more.
     - The sizes reader refuses such an nfet under 1 um (tests/test_sizes.py, 0.99 um refused and 1.0 um accepted). The switch cells have one nfet, the transmission gate's, which sits between signal nodes and never holds off the supply, so it is marked so in aloe_sizer/cells.py and may be 0.5 um long (tests/test_switches.py checks that it is the only such nfet). The op-amp's power-down current is the stretch row ``opamp_ipd`` at every corner. The block's row is ``scf_bump:spec:idd_powerdown``.
   * - S6
     - ``derive`` reported but never refused a target that it cannot realise.
     - Serious
     - ``derive`` exits non-zero with its reason on such a target.
     - tests/test_derive.py: the 5 kHz case passes, 2 kHz is refused on the 0.1 dB bound (0.160 dB at 64 Hz), fc = 3310 Hz just inside and 3309 Hz just past that bound, 7 kHz finds 66 units where 50 round to 1, 3, 6 and 3 (2.3 dB off at 20 Hz), 7 kHz with 250 units allowed is refused, the unit limit and the quantisation bound each just inside and just past, a complex pole pair, a right-half-plane zero, a gain of the wrong sign, an unpaired pole, a garbled file, garbled values and a missing file. The sampled target comes from the unquantised ratios.
   * - S7
     - Wiring between the driven and the x-side plates of the CR units adds capacitance to CR, 0.115 dB per fF at 20 Hz.
     - Serious
     - Driven-side wiring leaves each array on one side and x-side wiring on the other.
     - The arrays ``scf_caparray1`` and ``scf_caparray2`` take the driven-side nets out to the south and the x-side nets (t1, t2, b and c) on metal4 and metal5 to the north (doc/scf_caparray.rst), and the sections keep the driven-side switches and buses south of the array and the x-side ones north (doc/scf_section.rst). ``aloe-sizer check coupling``, run by CI on signoff's extraction of both arrays and both sections, holds every capacitance from a, d, vi or vo to b, c, t1, t2 or x outside a capacitor's own plates within 0.5 fF (largest 0.056 fF, d to t1 in section 1, and 0.048 fF, a to t1 in section 2), and ``aloe-sizer check ratios`` counts the rest into the capacitors and holds the extracted cascade within 0.1 dB of the drawn units (+0.027 dB at 20 Hz); the figures are from ``make checks`` at commit dd3ff55, with 8 um units. tests/test_extracted.py has the 0.49 fF and 0.51 fF cases for an array and for a section and the drawn C1 against the hand calculation. The gain row is ``scf_bump:spec:gain_20hz``.
   * - M1
     - A frozen output reads a settle time of 0 us.
     - Minor
     - The bench prints 50 us when the end-of-phase step is more than 2 % from the ideal step.
     - The sections' settle bench does so (benches/section_post.py, doc/scf_section.rst), and tests/test_sections.py feeds it a frozen output (50 us) and steps 1.9 % and 2.1 % from the ideal one. The block's settle row is ``scf_bump:spec:settle``.
   * - M2
     - A tone fit without the natural modes is 0.20 dB off at 20 Hz.
     - Minor
     - The fit includes both natural modes.
     - benches/tone_fit.py fits the tone with a constant and the modes A p^n (and B n p^n for a cascade), and the sections' stretch rows ``section1_gain_64hz`` and ``section2_gain_64hz`` use it (doc/scf_section.rst, Gain at 64 Hz). tests/test_tone_fit.py recovers a made-up tone with modes within 1e-4 dB and shows the fit without them 0.19 dB off at 20 Hz over one period. The block's gain rows are ``scf_bump:spec:gain_20hz`` and the others.
   * - M3
     - A switched transient gives neither phase margin nor open-loop gain.
     - Minor
     - An AC loop-gain run of each op-amp inside its section, frozen in p1 and in p2.
     - ``aloe-sizer evaluate`` runs the same six frozen loops at schematic level at every corner and takes the phase margin and open-loop gain from them (doc/sizing.rst), equal to the bench's figures at tt in tests/test_evaluate_runs.py. benches/section_loop.py breaks each extracted section's loop at the input pair's gates (p1 and the preset's p1) or at the nulling pair's gate on the store (nulling phase) and prints loop gain, phase margin and unity-gain frequency at every corner (doc/scf_section.rst, Loop gain). The margin misses 55 degrees in p1 at tt, ff_cold and ff_hot and in the nulling phase at ff_cold and ff_hot, a listed item (``aloe:section:loop_margin``). tests/test_section_loop.py holds the crossovers and loop gains to hand figures on the schematic.
   * - M4
     - A TPE study with parallel workers depends on the order in which runs finish.
     - Minor
     - Ask and tell in fixed batches.
     - Not covered yet: ``aloe:tool:size``.
   * - M5
     - A step of more than 1.25 V overloads section 1.
     - Minor
     - The datasheet says so.
     - doc/scf_section.rst states it with the first-phase step of each section; the block's datasheet is ``aloe:layout:scf_bump``.
   * - M6
     - During the preset, C1 and C2 hang on vcm, and a 1 uA divider settles with 14 us.
     - Minor
     - Count the error in the start-up residual, or raise the divider current during the preset.
     - Not covered yet: ``aloe:cell:vcm``.
   * - M7
     - Just after release the output offset reads about 5 Vos.
     - Minor
     - The offset bench measures at the end of the preset's p1.
     - Not covered yet: ``aloe:study:startup_offset``.
   * - M8
     - An odd or single tail unit cannot be halved exactly.
     - Minor
     - The tail is an even number of units, at least two, never m=.
     - tests/test_sizes.py refuses counts 0, 1, 3 and 5 and accepts 2, 4 and 6. tests/test_apply.py checks that counts of 2 and 4 give that many tail devices in the netlist and 4 in the extracted layout.
   * - M9
     - The fault patch goes stale when sizes are regenerated.
     - Minor
     - A test checks that the patch applies.
     - Not covered yet: ``aloe:fault:halved_tail``.
   * - M10
     - The CI budget left out the fault copies and the start-up runs.
     - Minor
     - CI time is measured on two cores.
     - The CI time on two cores is given in the README for each submission (2589 s at the commit that compared the evaluate step's open-loop gain with a differential drive). The whole flow is not built yet.
   * - M11
     - Model loading dominates a sizing trial.
     - Minor
     - The tool may load a subset of the library, tested against the full library at one point.
     - Measured, and no subset was needed: in a whole evaluation of 45 runs ngspice spent 27 s of 385 s of CPU reading, expanding and parsing the netlist and the whole library section (doc/sizing.rst), so the tool loads the kit's section as signoff does.
   * - R2-1
     - Random op-amp offset can step the output out of the 5 mV start-up band at release, by 2(Vos2 - Vos1).
     - Serious
     - Offset auto-zero in the op-amp, done in the preset's p2, with a residual-offset row of 0.25 mV at three sigma.
     - The op-amp part: scf_opamp auto-zeroes through a nulling input (doc/scf_opamp.rst, Auto-zero in normal operation). Its residual with mismatch is the stretch row ``opamp_az_residual_random`` (16 samples at tt, -0.038 mV to +0.055 mV at three sigma on the extracted netlist, bar 0.25 mV), and ``opamp_offset_random`` still prints the raw offset (9.22 mV sigma from 1000 samples at tt). The startup row with 16 mismatch samples is ``aloe:study:startup_offset``.
   * - R2-2
     - A short low pulse on en, or a power-down with clk stopped, can leave the flops set, so that no preset runs.
     - Serious
     - The flops and the preset state are cleared asynchronously while en is low.
     - Not covered yet: ``aloe:cell:sequencer``, ``aloe:study:startup_pulse``.
   * - R2-3
     - A start-up bench that raises en at one time only misses the other worst case.
     - Minor
     - The start-up bench runs en just before and just after the first flop's sampling edge.
     - Not covered yet: ``aloe:study:startup_en_timing``.
   * - R2-4
     - The preset error bound holds only at 50 % duty, while p1 can be as short as 45 % of the period.
     - Minor
     - The preset bound and the start-up bench are applied at 45 % and 55 % duty.
     - Not covered yet: ``aloe:study:preset_duty``.
   * - R3-1
     - Sizing the input pair for offset puts about 1.9 pF on x, whose sampled noise carries 6.4 mV at three sigma into the release.
     - Serious
     - Keep the pair small (Cx below about 0.15 pF) and cancel the offset by auto-zero.
     - The input pair stays W/L 4/2 (two devices of 8 um2, sizes/scf_opamp.toml) and the offset is cancelled by the nulling input (stretch rows ``opamp_az_residual`` and ``opamp_az_residual_random``). The noise share of the band is ``aloe:study:startup_offset``.
   * - R3-2
     - The binding start-up row never saw mismatch in CI.
     - Serious
     - A startup row of the project's own with samples = 16 at tt, gating once met.
     - Not covered yet: ``aloe:study:startup_offset``.
   * - R3-3
     - A large input pair drops section 2's preset feedback factor and the mirror's pole near the crossover.
     - Minor
     - Moot with the small pair; the sizing bench checks phase margin in the normal loop, the preset's p1 and the nulling loop.
     - The op-amp alone has the stretch rows ``opamp_pm`` and ``opamp_azloop_pm``, and inside the extracted sections the loop bench gives the margin in p1, the preset's p1 and the nulling phase at every corner (doc/scf_section.rst, Loop gain; section 2's preset's p1 has at least 66.7 degrees). The misses are ``aloe:section:loop_margin``; the sizing bench is ``aloe:tool:size``.
   * - R3-4
     - The preset error bound applied before the release, while finite-gain, offset and vcm errors arrive at the release.
     - Minor
     - Measure the deterministic bound one clock period after release against the filter's own settled value.
     - benches/section_release.sp runs the preset and 60 periods after it, and benches/section_post.py fits (A + B n) p^n + C to the end-of-p1 samples from the release on and takes the largest error of the fitted decay over 200 periods against the fitted settled value (doc/scf_section.rst, Release of the preset), as the stretch rows ``section1_release`` and ``out_release`` at both inputs and duties. A 200-period run at tt checks the fit (``section1_release_fit_error`` and ``out_release_fit_error``). Both miss their bounds, a listed item (``aloe:section:release``).
   * - R3-5
     - A low pulse on en narrower than the flops' minimum clear width could power the bias down without clearing the flops.
     - Minor
     - The analog power-down and the clear follow one copy of en whose low pulses are stretched to at least 2 us.
     - Not covered yet: ``aloe:cell:sequencer``, ``aloe:study:startup_pulse``.
   * - R4-3
     - The preset's first p1 lacks the half share of channel charge that a normal opening of S2 and S5 leaves on x, so the preset landed 9 mV to 19 mV off.
     - Serious
     - Single pfets on x with a dummy of their own sized width for S2, S5, the x hold and the top-plate switches, and the release error measured against the filter's own settled value.
     - The dummied cells ``scf_xswitch_s2``, ``scf_xswitch_hold`` and ``scf_xswitch_top`` (doc/scf_switches.rst), whose charge into x with and without the dummy is a stretch row at every corner on the extracted cells. tests/test_switches.py shows the S2 dummy cancelling its switch with the far end on a capacitor. The x hold's dummy does not cancel in the cell bench, a listed miss (``aloe:test:hold_dummy``). The release error is the stretch rows ``section1_release`` and ``out_release``; on the schematic the x hold's residual charge is its main term (doc/scf_section.rst, Release of the preset), and the misses are ``aloe:section:release``.
   * - R4-4
     - Junction leakage on x sets a DC offset of about -21 mV at 125 C with transmission gates on x.
     - Serious
     - Every switch on x, b or c is a single pfet in the n-well at vdd.
     - The leakage of every switch cell open at vcm is a stretch row at every corner on the extracted cells: 12.6 pA for the transmission gate and 0.594 pA for the single pfet at ff_hot (signoff run at commit 2f93f72, as doc/scf_switches.rst gives them). tests/test_switches.py checks that every x-side pfet sits in a well at vdd. The extracted dummied cells read high (``aloe:extraction:dummy_diffusion``). The settled offset of each extracted section is the stretch rows ``section1_offset`` and ``section2_offset`` (doc/scf_section.rst): leakage into x moves each section by about -6 mV at the hot corners, through five dummied cells on x.
   * - R3-6
     - The stored correction leaks away at 125 C through the nfet junctions of transmission-gate nulling switches.
     - Serious
     - Each store is reached through a pfet in the n-well at vdd behind a far switch whose middle node is held at vcm while open, drawn alike for both stores.
     - The nulling switches of scf_opamp (doc/scf_opamp.rst). The stretch row ``opamp_az_hold`` moves the residual by -0.050 mV at ff_hot and -0.026 mV at ss_hot over 20 ms with out swinging 1 V (bar 0.1 mV), and ``opamp_az_hold_time`` gives 402 ms at ff_hot and at least 1000 ms (the run's cap) at the other corners, on the extracted netlist. The common-mode droop moves the residual through the stores' 1.07 fF difference of wiring capacitance (doc/scf_opamp.rst, Hold of the stores).
   * - R4-5
     - A hold of 1 s within 0.1 mV at 125 C is out of reach, by analysis.
     - Minor
     - The hold bar is 0.1 mV over the start-up bench's 20 ms, both stores' switches see the same voltages, and the datasheet states the hold time at every corner.
     - The stretch rows ``opamp_az_hold`` (ff_hot and ss_hot) and ``opamp_az_hold_time`` (every corner, simulated up to 1 s), with the figures under R3-6.
   * - R5-3
     - A single W/L 0.42/1 pfet storage switch weakens to 27.5 MOhm 125 mV below vcm at ss_cold and takes the nulling loop's phase margin to about 20 degrees.
     - Serious
     - The storage switch is sized with the nulling range's largest offset injected.
     - The storage pfets are 1.26/0.5. The stretch row ``opamp_azloop_pm`` gives the nulling loop's margin at every corner with 0 and 37 mV (four sigma) of either sign injected: at least 55.2 degrees except 50.1 degrees at ss_cold and -37 mV, a listed miss (``aloe:cell:opamp_autozero``). ``opamp_az_cancels_37mv`` leaves at most 0.022 mV there (bar 0.05 mV), ``opamp_az_settle`` shows the nulling settled within 0.0001 mV in 44 us, and ``opamp_az_range`` cancels at least 52.7 mV (ss_cold, bar 37 mV), all on the extracted netlist.
   * - R5-5
     - A 200-period reference for every corner, input and duty costs about 300 s of analysis per trial.
     - Serious
     - The settled value and the largest release error come from a fit of (A + B n) p^n + C to a few ms after release, checked once against a 200-period run.
     - ``aloe-sizer evaluate`` fits 30 end-of-p1 samples after release (doc/sizing.rst). tests/test_evaluate_runs.py compares the fit with a 200-period run at the same tolerance at tt (din -0.8 V, 45 % duty): -2.209 mV against -2.074 mV for section 1 and 2.015 mV against 1.939 mV at out, within the test's 0.2 mV.
   * - R5-10
     - The kit's junction leakage does not vary with reverse bias and has no mismatch, so a simulated hold shows only common-mode droop.
     - Minor
     - The datasheet says that the differential part is not simulated.
     - doc/scf_opamp.rst, Hold of the stores.
   * - R6-1
     - Wiring from vo and vi to x, b and c (about 0.8 fF per section at commit 2152812, 0.23 fF of it inn to out in the op-amp) set the preset to -CR1/(CR2 + C), and out read -4.4 mV and +15.2 mV at din +0.8 V and -0.8 V at tt.
     - Serious
     - The coupling check predicts the error that the wiring leaves at out and holds it to the extraction line. x, b and c run inside a vcm shield, the op-amp keeps out away from inn, and the arrays take b and c out over dummies.
     - ``aloe-sizer check coupling --preset``, which CI runs on the extracted sections (``make check-preset``) and tests/test_preset_coupling.py tests, predicts -0.272 mV at out at commit e515262 (+18.0 mV at 2152812). vo reaches x with 0.008 fF, and vi and vo no longer reach b or c. The cancellation bench (benches/section_cancel.py) holds section 1's input-sign term with the signal wiring cancelled within 0.3 mV (``preset_cancelled_sign1``, 0.049 mV) and the hand figure C vo/CR2 to the simulation within 20 % (``preset_sign1_hand``, 1.058 with a 1 fF probe; 1.065 on the sections of 2152812). doc/scf_section.rst, The preset's summing node.
   * - R6-2
     - Control lines reached x unequally (p1e 0.20 fF against p1eb 0.10 fF, join, hold and p2b about 0.08 fF more), and the preset's p1 put their net charge on CR2 alone.
     - Serious
     - Each complementary pair runs side by side, a switch and its dummy take their gates from one pair, and gate trims in the switch cells and a p2 trim over S4 and S7 balance each pair.
     - The coupling check counts every control edge between the hold's opening and the join, and the charge that p1e, p1eb, p2 and p2b leave on b and c every period in normal operation. At commit e515262 every pair is within 1 aF on x, b and c together and p1e and p1eb within 1 aF on b and on c apart (doc/scf_section.rst, Couplings to the summing node). The cancellation bench's probes hold the prediction of a control edge to the simulated landing (``preset_prediction``, 1.048) and of the settled value's share to the simulated release error (``preset_settled``, 1.100), within 20 %.
   * - R7-1
     - Per-section bounds missed the error at out, because section 2 presets to -2 times section 1's output and errors of opposite sign triple.
     - Serious
     - The check predicts the error at out as e2 + g2 e1 at 3.6 V and the low capacitance corner.
     - tests/test_preset_coupling.py: p1e in section 1 against p1eb in section 2 gives three times the single error at out, the p1e case just inside and just past 0.6 mV, the worse input taken in either order, a line without a partner (preb), a missing, a garbled and an unclassified netlist. ``preset_prediction`` runs the same case of opposite senses in the release bench at tt (0.3 fF each, 27.87 mV predicted against 26.58 mV simulated).
   * - R7-10
     - A shield on vss would put any move of vcm before the release onto x through the shield's capacitance.
     - Minor
     - The shield is on vcm.
     - Drawn, and not tested by a check: layout/scf_section.tcl shields x, b and c on vcm outside the cells, and layout/scf_opamp.tcl lays a vcm track between out and inn (doc/scf_section.rst, Layout). Inside the arrays b and c run over dummies on vss, which they already faced through the dummy ring (doc/scf_caparray.rst). LVS at commit e515262 matches every shield to its net.
   * - R8-2
     - No width of the x hold's dummy cancels its charge at every corner (0.42 um to 0.53 um moved out by -1.3 mV at tt and -2.9 mV at ff_hot).
     - Serious
     - The width is the one with the smallest largest error over the five corners, both inputs and both duties.
     - A sweep over 0.42 um to 0.58 um with the evaluate step's release runs keeps 0.42 um, the kit's least width, with -4.10 mV at out at ff_hot on the schematic, because every wider dummy moves ff_hot further from zero (doc/scf_switches.rst, Width of the x hold's dummy). The release rows at every corner, both inputs and both duties (``section1_release``, ``out_release``) miss their bounds on the extracted sections, by up to 2.99 mV and -3.95 mV at ff_hot (``aloe:section:release``), and the cell test of the dummy stays a listed miss (``aloe:test:hold_dummy``).
   * - R7-2
     - The schematic already read +1.81 mV against the 2 mV deterministic share, the extracted sections with every coupling cancelled +2.2 mV to +2.5 mV, and with the random (1.5 mV) and noise (2.5 mV) shares the band came to about 6 mV against 5 mV.
     - Serious
     - The band is split into a schematic line (1.4 mV), an extraction line (0.6 mV) and a line for random and noise (1.8 mV), the x hold's dummy is sized, and the unit capacitor is chosen so that noise and random fit their line.
     - ``aloe-sizer derive`` chooses 8 um units (README, Ratios), and the arrays and sections are drawn with them. On the extracted sections of commit dd3ff55 (``signoff run signoff/scf_bump.toml``) ``out_release`` holds its 2 mV at every corner, both inputs and both duties (largest 1.49 mV at ff_cold), ``aloe-sizer check coupling --preset`` predicts -0.12 mV of it from the extraction, and noise (1.47 mV at 125 C, ``aloe-sizer noise``) and random (0.71 mV, ``out_release_random``) give 1.63 mV in quadrature. ``section1_release`` misses its 0.7 mV share, by up to -1.38 mV (``aloe:section:release``).
   * - R8-1
     - At ff_hot the release error at out was -4.10 mV at 45 % duty, because the preset's p1 collects the leakage into x only while p1 lasts, and a schematic line of 0.8 mV found no feasible design.
     - Serious
     - The band is re-split (schematic 1.4 mV, extraction 0.6 mV, random and noise 1.8 mV, hold 0.6 mV, margin 0.6 mV), the leakage term is held down by the junction area on x, and the unit is chosen for the 1.8 mV line.
     - The release rows at every corner and duty on the sections of commit dd3ff55 read -1.17 mV at ff_hot and -0.98 mV at ss_hot at out (din +0.8 V, 45 %), against -3.95 mV and -2.46 mV with 5 um units at commit e515262 (doc/scf_section.rst, Release of the preset). The study's release constraint is ``aloe:tool:size``.
   * - R8-3
     - The random error at release falls as the inverse of the unit capacitance (0.60 mV to 0.32 mV of sigma when the unit was doubled, schematic, tt).
     - Minor
     - The unit's choice counts it.
     - ``out_release_random`` (16 samples at tt, 45 %) gives three sigma at out of 1.43 mV and 1.53 mV with 5 um units (commit e515262) and 0.65 mV and 0.71 mV with 8 um units (commit dd3ff55), 0.46 of the former where the units' capacitance falls to 0.40 of it.
   * - R9-3
     - The residual offset after auto-zero on the fixed stores (0.67 mV at out at its row's bound) and the stores' kT/C (about 0.24 mV) do not scale with the unit.
     - Serious
     - derive sums a scaling part and a fixed part of the random share.
     - ``aloe-sizer derive`` prints noise, random share and their sum for the chosen side and the next smaller one (7.5 um over the line at 1.830 mV, 8 um at 1.708 mV), with the fixed part hypot(0.67, 0.24) mV. tests/test_derive.py holds the choice just inside and just past the line, the larger measured share in either order, a hand figure at 8 um and every refusal. The prediction's random share at 8 um (0.894 mV) lies above the measured 0.71 mV, because it holds the residual offset at its row's bound.
   * - R9-4
     - Section 1's held noise through section 2's DC gain of 2 or its high-frequency gain of 1 gives 0.89 mV or 0.60 mV rms at out, and a .noise run of the frozen phases agrees with either.
     - Serious
     - Each sampled charge of the noise calculation is injected once in the noiseless release bench and the error at out is compared with the calculation's transfer.
     - tests/test_section_noise.py injects 1 fC at each of the four samplings in each section of the schematic release bench at tt and holds vo1 and out to the calculation within 10 % (doc/scf_section.rst, Transfer of each sampling to out). It showed that section 1's two late samplings pass section 2 at its high-frequency gain (1.038), not its DC gain, and the calculation was corrected. The nulling phase's charges reach out at -2.00 times section 1's move.
