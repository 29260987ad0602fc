scf_section1 and scf_section2
=============================

Each section is an inverting first-order switched-capacitor stage with the response -(C1 (1 - 1/z) + CR1)/(C2 (1 - 1/z) + CR2). C1 and C2 are never switched, so the op-amp stays in feedback through C2 in both phases. CR1 is charged from vi in p2 and emptied into the summing node x in p1, and CR2 does the same between vo and x. ``scf_section1`` uses ``scf_caparray1`` (C1 = C2 = 50 units, CR1 = 1, CR2 = 2, DC gain -0.5) and ``scf_section2`` uses ``scf_caparray2`` (CR1 = 4, DC gain -2). Section 1 drives section 2, so the cascade has a DC gain of 1.

A step at vi moves vo by about -(C1 + CR1)/(C2 + CR2) of the step in the first p1, -0.98 in section 1 and -1.04 in section 2, so a step of more than 1.25 V takes section 1 past the op-amp's swing of vdd/2 plus or minus 1.25 V at 3.0 V. The section then recovers with its pole's time constant of about 2.5 ms.

Both sections are drawn from one schematic, xschem/scf_section.sch, from which the Makefile writes build/xschem/scf_section1.sch and scf_section2.sch, each with its own array. The netlist takes every cell from its sized copy in build/xschem: the op-amp ``scf_opamp`` (doc/scf_opamp.rst), the array (doc/scf_caparray.rst) and the switch cells (doc/scf_switches.rst).

Switches
--------

.. list-table::
   :header-rows: 1

   * - Switch
     - Cell
     - Joins
     - Closed while
   * - S1
     - ``scf_tgate``
     - vi to a (bottom plate of CR1)
     - p1
   * - S2
     - ``scf_xswitch_s2``
     - b (top plate of CR1) to x
     - p1e
   * - S3
     - ``scf_tgate``
     - a to vcm
     - p2
   * - S4
     - ``scf_xswitch``
     - b to vcm
     - p2
   * - S5
     - ``scf_xswitch_s2``
     - c (top plate of CR2) to x
     - p1e
   * - S6
     - ``scf_tgate``
     - d (bottom plate of CR2) to vo
     - p1
   * - S7
     - ``scf_xswitch``
     - c to vcm
     - p2
   * - S8
     - ``scf_tgate``
     - d to vcm
     - p2
   * - T1, T2
     - ``scf_xswitch_top``
     - t1 (top plates of C1) and t2 (top plates of C2) to x
     - join
   * - V1, V2
     - ``scf_xswitch``
     - t1 and t2 to vcm
     - preb low
   * - H
     - ``scf_xswitch_hold``
     - x to vcm
     - hold

S2 and S5 open on p1e, which falls 0.2 us before p1, so that the signal-dependent charge of S1 and S6 never reaches x. Every switch on x, b, c, t1 or t2 is a single pfet in the n-well at vdd.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 3.3 V nominal and ground
   * - vcm
     - input
     - Mid-supply reference, the op-amp's non-inverting input. During the preset C2 couples vo into vcm. vcm must therefore come from a buffer whose output impedance stays below the plan's bound up to the sections' loop crossover and which sources and sinks the preset's charge (the plan, section "Bias and mid-supply"). A divider with decoupling is not enough.
   * - vi
     - input
     - Section input
   * - vo
     - output
     - Op-amp output. vo steps at the start of every p1 and is valid late in p1, before p1e falls, where the settle, release and start-up figures are read.
   * - ibias
     - input
     - Bias current of the op-amp, 0.25 uA in the benches
   * - pd
     - input
     - High for power-down of the op-amp
   * - p1, p1b, p2, p2b
     - input
     - Non-overlapping clock phases and their complements
   * - p1e, p1eb
     - input
     - Early copy of p1, falling before it, and its complement
   * - join, joinb
     - input
     - High to join the top plates t1 and t2 to x, which is their state in normal operation
   * - preb
     - input
     - Low to take the top plates to vcm during the preset
   * - hold, holdb
     - input
     - High to join x to vcm in the preset's p2
   * - az, aze
     - input
     - Nulling phase of the op-amp and its early copy

In power-down you hold every control low and every complement high, preb included, so that every switch is open, and pd high.

Preset
------

The preset runs for one clock period after en rises and puts both sections at the DC steady state of the present input.

.. list-table::
   :header-rows: 1

   * - Step
     - preb
     - join
     - hold
     - az, aze
   * - Normal operation
     - high
     - high
     - low
     - low
   * - Preset's p2: top plates on vcm, x held at vcm, the op-amp nulls its offset
     - low
     - low
     - high
     - high
   * - Preset's p1: the section works as an amplifier of gain -CR1/CR2 and settles to the steady state
     - low
     - low
     - low
     - low
   * - Release, late in the preset's p1: preb rises, then join rises, both before p1e falls
     - high
     - high
     - low
     - low

The top plates rejoin x before p1e opens, so that x never floats with the op-amp open loop. The sequencer and the clock generator that make these controls are not built yet (``aloe:cell:sequencer``, ``aloe:cell:clockgen``), and no bench runs the preset yet (``aloe:study:startup_offset``).

Layout
------

layout/scf_section.tcl places the built cells as instances and routes between them. The array sits at the origin and the op-amp east of it, past a gap of 9 um that holds three metal4 risers and the column of x. The x-side switches form a row north of the array and the transmission gates a row south of it, so the driven-side wiring stays south of the array and the x-side wiring north, as inside the array.

Outside the cells x, b and c run inside a shield on vcm, with metal on vcm beside, above and below them except at the holes for their vias, and vo, vi and every control line stay outside it. The shield is on vcm rather than vss because x follows vcm, so a move of vcm before the release puts no charge on x through the shield.

- Each top plate (t1, c, b and t2) comes down through a via on the east side of its pin, or on the west side when the next plate's pin lies within 5 um, because c and b lie 3.2 um apart and the jog of c would otherwise meet the via of b. Each plate has its two switches in the row above its pin, the one to vcm (V1, S7, S4 and V2) on the west and the dummied one to x (T1, S5, S2 and T2) on the east. H takes the easternmost space of the row that fits it. Every switch's signal pins leave its south edge on metal2 and its gates leave its north edge.
- Between the array and the row lie five metal3 lines 1.4 um apart: a shield line, the jogs of the plates, a shield line, the trunk of x and a shield line. Each plate pin comes up from metal5 through a via4 and a via3 to its jog, which joins the two switches of that plate. A metal1 plate on vcm lies under these lines and a metal4 plate on vcm over them, and a metal3 wall closes them to the west. The holes in the metal4 around the plates' vias keep 0.45 um, because metal4 wider than 3 um needs 0.4 um to other metal4.
- At the east end the trunk of x turns south into a column down the gap, with a shield line on each side and one across its foot, metal1 under it and metal4 over it. At the height of the op-amp's inn track it climbs to metal5 and runs east over the op-amp to a stack of vias on that track. Metal5 is the top metal, so nothing lies above this run. Under it lies a metal4 plate on vcm, 8 um tall and fed by inp, and metal5 lines on vcm run 1.6 um from it on both sides. The stub of inp and a line on vcm wall the tap's metal3 off from the op-amp's out.
- North of the row a metal2 line on vcm, with metal1 on vcm under the control bus, screens the control lines from the x strips of the switches. It is joined to the shield east of the row. The bus holds p1e and p1eb, join and joinb, hold and holdb, p2b and p2 side by side, then preb and vdd. Each dummied switch takes its switch gate (onb) and its dummy gate (on) from the two lines of one pair, through exits of the same shape.
- p2b, p2 and vdd rise to the north bus on metal4 west of the array, away from x. p2 serves only the trims over S4 and S7 (Couplings to the summing node). The gap holds three risers: vcm, which ends in the plate, and pd and ibias.
- South of the array lies a bus for vi, a, d, vo and vcm, then the transmission gates upside down with a and b facing that bus, then a bus of p1, p1b, p2, p2b, vdd, vss, ibias, pd, az and aze, each complement beside its phase. The op-amp's own bus lines along its south edge (vdd, vss, vcm, az, aze and out) drop straight to the south buses. Its ibias and pd are taken up to metal4 at free points of their tracks and run west to their risers.
- Every port is labelled on its bus line, and a port on both buses (vdd, vcm and p2b) on the south one.

The generator refuses a layout whose metal3 drops of two nets would touch, whose switches would reach into the gap, whose row has no space for H, or whose shield would reach the risers west of the array. It places a plate's via on the west side of its pin when the next plate's pin lies within 5 um, because the arrays take c and b out 3.2 um apart. With the 8 um units ``signoff run signoff/scf_bump.toml -j 8`` passes DRC, LVS and extraction at commit dd3ff55. The generator took the larger arrays without a change, because it places every cell and route from the bounding boxes and pins of the built cells. The areas below are signoff's figures from that run, and the sizes are the bounding boxes of the top cells in its GDS. The 5 um figures come from ``signoff run signoff/scf_bump.toml`` at commit e515262.

.. list-table::
   :header-rows: 1

   * - Cell
     - Bounding box (um)
     - Area (um2)
     - With 5 um units at commit e515262 (um2)
   * - ``scf_section1``
     - 174.71 by 212.41
     - 37,110
     - 22,873 (141.71 by 161.41)
   * - ``scf_section2``
     - 219.11 by 177.01
     - 38,785
     - 24,029 (174.11 by 138.01)

The two sections take 75,895 um2 together, against 46,902 um2 with 5 um units. The arrays account for 21,871 um2 of the growth, and the rest is the longer buses, shield and trunk of x around them.

Couplings to the summing node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the preset's last p1, x, b and c sum CR1 and CR2 alone, so every net that moves between the hold's opening and the join puts charge on CR2 through its capacitance to them (the plan, section "The preset's summing node"). ``aloe-sizer check coupling --preset`` predicts the error that this wiring leaves at out ("The preset's summing node" below). Three cells carried most of it at commit 2152812, and each was redrawn:

- The op-amp kept 0.230 fF from inn to out. Its out trunk now rises east of the input pair, which leaves 0.008 fF, and a vcm shield track lies over the input pair's gate tracks ("Layout" in "scf_opamp").
- The arrays carried 0.11 fF to 0.26 fF from vi and vo to b and c. b and c now leave over a middle column of dummies, and no wiring from vi or vo to them remains in the extraction ("scf_caparray1 and scf_caparray2").
- The switch cells' gates reach x, b and c unequally, because a dummy's gate lies between two strips of x and the switch's between x and y. Metal fingers on one gate of each dummied cell balance the two ("Gate trims" in "Switch cells"). In ``scf_xswitch_s2`` (S2 and S5) both gates are balanced to x and to y separately, because normal operation sees b and c apart from x. S4 and S7 have no dummy, so p2, which falls as their gate p2b rises, is brought up beside p2b, and a metal3 drop of p2 ends in a plate over each switch's b or c strip (``p2_trim_foot`` in layout/scf_section.tcl, 1.32 um).

The table gives the wiring capacitance of every moving net to x, b and c in aF with the 8 um units at commit dd3ff55 (``signoff extract signoff/scf_bump.toml scf_section1 scf_section2``, run by ``make views checks``), with the sum over x, b and c at commit 2152812 in parentheses. Both sections read the same to 1 aF, except where two figures are given. p1, p1b and preb reach none of the three. With 5 um units at commit e515262 every figure was the same within 0.1 aF, except a to c (17.8 aF and 18.5 aF), d to b in section 2 (12.3 aF) and p2 to x in section 1 (3.1 aF). The larger arrays leave the wiring outside them as it was, so the trims needed no change.

.. list-table::
   :header-rows: 1

   * - Net
     - Edge between the hold's opening and the join
     - x
     - b
     - c
   * - vo (800, 768)
     - 0.4 V (section 1) or 0.8 V (section 2)
     - 7.8
     - 0
     - 0
   * - vi (0, 418)
     - 0.4 V in section 2
     - 0
     - 0
     - 0
   * - a, d
     - follow the input and the output
     - 0
     - 0, 10.0 (d in section 2)
     - 21.4, 26.1 (a)
   * - p1e (208)
     - rises
     - 177.2
     - 40.2
     - 39.9
   * - p1eb (187)
     - falls
     - 176.4
     - 41.0
     - 39.2
   * - join (141), joinb (104)
     - rises, falls
     - 124.3, 123.7
     - 0
     - 0
   * - hold (63), holdb (48)
     - falls, rises
     - 63.1, 62.9
     - 0
     - 0
   * - p2b (107), p2
     - rises, falls
     - 0, 2.0
     - 39.3, 37.9
     - 39.3, 38.1

A pair that is balanced over x, b and c together puts no net charge on the preset's summing node. Normal operation also needs the pair balanced on b and c alone: a line's charge on b reaches the loop at the edge where S2 closes, and at the edge where S2 opens it stays on b and is emptied into vcm in p2, so every period leaves it in the loop and the filter settles off by that charge over CR2. Before ``scf_xswitch_s2`` was balanced node by node, p1eb's 80 aF to b and c with no p1e partner moved the settled value by about +2.2 mV in each section at tt and took out_release from about +2 mV to +4.2 mV to +4.8 mV there.

The x side's shield adds capacitance to x: its wiring grows from 33.8 fF to 57.8 fF in section 1 and from 37.0 fF to 59.3 fF in section 2, while b and c each lose 8 fF to 9 fF. ``aloe-sizer noise`` on the extraction of commit e515262 finds 84.3 fF and 86.6 fF on x at the hold's opening (about 50 fF before), and 2.263 mV of noise at out at three sigma at 27 C and 2.606 mV at 125 C (2.200 mV and 2.534 mV before). The shield lines sit 1.0 um from x to hold this down, because at 0.5 um x carried 63.0 fF. With the 8 um units the trunk of x and its column run along the larger array, and x to vcm grows from 51.6 fF to 71.6 fF in section 1, which puts 104.4 fF and 106.6 fF on x at the hold's opening ("Noise at release").

The new arrays, the shield and the riser of p2 took the two sections to 46,902 um2 together with 5 um units at commit e515262, against 40,135 um2 at commit 2152812.

Figures
-------

The figures come from ``signoff run signoff/scf_bump.toml -j 8`` with 8 um units at commit dd3ff55, on the extracted sections, at the five corners. The figures in parentheses are those of the 5 um units from ``taskset -c 5,6,7 signoff sim signoff/scf_bump.toml section_settle section_supply section_offset section_gain section_loop -j 3`` at commit e515262. The clock runs at 10 kHz with 45 % duty: p1 lasts 44 us, p1e falls 0.2 us before it, p2 lasts 54.5 us, and the gaps are 0.5 us. Each output carries 3 pF, which was about the next section's C1 and CR1 with 5 um units (2.9 pF). With 8 um units section 2's C1 and CR1 are 7.2 pF, so the benches load section 1 less than the cascade does.

- benches/section_settle.sp steps vi of both sections by 1 V from rest at the start of a p1. benches/section_post.py finds the step and the fall of p1e in the record, takes the output 0.05 us before p1e falls as the end-of-phase value, and gives the time after the step from which the output stays within 1 mV of it. When the end-of-phase step lies more than 2 % from -(C1 + CR1)/(C2 + CR2) of the input step, it gives 50 us, so that a frozen output never reads as settled.
- benches/section_supply.sp averages each section's supply current over two whole clock periods while switching, and measures a powered-down pair with every switch open and no bias current.
- benches/section_offset.sp runs section 1 into section 2 for 200 periods from the ideal DC state at vdd/2 plus din, and compares each output at the end of the last p1 with its DC gain times its own input.

.. list-table::
   :header-rows: 1

   * - Row
     - Bar
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Section 1 settle (us)
     - at most 45
     - 21.3 (15.5)
     - 24.6 (17.3)
     - 22.6 (16.4)
     - 18.5 (13.8)
     - 19.7 (14.4)
   * - Section 2 settle (us)
     - at most 45
     - 22.2 (16.1)
     - 26.4 (18.4)
     - 23.6 (17.0)
     - 19.3 (14.3)
     - 20.6 (15.0)
   * - Section 1 supply, switching (uA)
     - none
     - 2.197 (2.198)
     - 2.175 (2.176)
     - 2.129 (2.130)
     - 2.232 (2.233)
     - 2.255 (2.256)
   * - Section 2 supply, switching (uA)
     - none
     - 2.213 (2.212)
     - 2.193 (2.191)
     - 2.147 (2.146)
     - 2.248 (2.247)
     - 2.270 (2.269)
   * - Section 1 supply, power-down (nA)
     - none
     - 0.0007 (0.0007)
     - 0.180 (0.180)
     - 0.0001 (0.0001)
     - 0.0001 (0.0001)
     - 0.341 (0.341)
   * - Section 2 supply, power-down (nA)
     - none
     - 0.0007 (0.0007)
     - 0.180 (0.180)
     - 0.0001 (0.0001)
     - 0.0001 (0.0001)
     - 0.341 (0.341)
   * - Section 1 settled offset, din +0.8 V and -0.8 V (mV)
     - none
     - 0.12, 0.40 (-0.35, 1.62)
     - -2.64, -2.45 (-6.95, -5.36)
     - -0.17, 0.10 (-0.81, 0.89)
     - 0.36, 0.77 (0.18, 2.66)
     - -2.67, -2.32 (-7.58, -5.21)
   * - Section 2 settled offset, din +0.8 V and -0.8 V (mV)
     - none
     - 1.45, -0.23 (2.34, -0.32)
     - -1.50, -2.79 (-4.64, -6.80)
     - 0.92, -0.53 (1.47, -0.77)
     - 2.00, 0.04 (3.45, 0.49)
     - -0.89, -2.66 (-4.23, -7.10)
   * - Out settled offset, din +0.8 V and -0.8 V (mV)
     - none
     - 1.21, -1.03 (3.05, -3.56)
     - 3.78, 2.12 (9.27, 3.92)
     - 1.26, -0.72 (3.09, -2.55)
     - 1.29, -1.50 (3.08, -4.83)
     - 4.45, 1.99 (10.94, 3.33)

Every settle time lies inside the settle row's 45 us after extraction, up to 26.4 us at ss_hot in section 2, about 1.4 times the 5 um figures, because the op-amp now drives 2.5 times the capacitance of C2 and CR2. An earlier schematic run with 5 um units (``signoff sim signoff/scf_bump.toml section_settle --schematic``) gave 12.3 us to 16.5 us, inside the plan's 35 us, and was not repeated. With each output loaded by 7.2 pF, as section 1 is in the cascade (``taskset -c 6,7 signoff sim signoff/scf_bump.toml section_settle --at cload=7.2p -j 2`` at commit dd3ff55), the extracted sections settle in 26.5 us to 33.1 us, still inside the row's 45 us, with the longest at ss_hot (32.8 us and 33.1 us). The end-of-phase step lies 0.3 % to 1.4 % short of the ideal step (-977.1 mV against -980.8 mV in section 1 at tt, and -1030.7 mV against -1038.5 mV in section 2), mostly from the channel charge that the switches leave on x, CR1 and CR2 when the phase starts.

At the hot corners the junction leakage into x moves each section by about -2.8 mV after extraction (section 1 reads 0.12 mV at tt and -2.64 mV at ss_hot at din +0.8 V). A current I into x balances as I/(CR2 fc), 0.38 mV per pA with CR2 = 2 units of 8 um at 10 kHz (0.93 mV per pA with 5 um units, where the shift was about -6.6 mV), so about 7.4 pA reaches x at 125 C. Five dummied cells (S2, S5, T1, T2 and H) sit on x, each leaking about 1 pA at 125 C on the schematic (0.95 pA to 1.0 pA in the switch benches at ss_hot) and about 1.6 pA after extraction, because Magic gives a dummy the whole diffusion of x (``aloe:extraction:dummy_diffusion``). On the schematic the same bench gave -2.2 mV to -3.2 mV. The study behind the plan found the settled offset within 1.92 mV at out with single pfets on x, but the top-plate switches were ideal in every study (R5-7 of the design review). The cascade's output reads up to 4.45 mV off at ff_hot (10.94 mV with 5 um units).

Section 2's settled offset also depends on its input after extraction: 1.45 mV at din +0.8 V and -0.23 mV at -0.8 V at tt, a gain error of about 0.11 % (2.34 mV and -0.32 mV, 0.17 %, with 5 um units), against 0.5 mV between the two on the schematic at an earlier commit. With 5 um units the couplings from a and d to t1 and t2 that the coupling check lists (0.23 fF and 0.24 fF) accounted for about 0.12 %, and the rest is not explained yet. No row bounds the settled offset; the start-up band's share of it is ``aloe:study:startup_offset``.

Release of the preset
---------------------

benches/section_release.sp runs section 1 into section 2 from rest at a DC input of vdd/2 plus din. The preset holds the top plates on vcm from the start, nulls both op-amps in the first p2 with x held at vcm (aze falls 0.2 us before az and the hold 0.3 us after it), lets both sections settle as amplifiers in the second period's p1, and releases 1.2 us before p1e falls there: preb rises, and join rises 0.4 us later. The run then continues for the number of periods that the parameter periods sets (60 by default), and writes p1e and both outputs to a record. The duty parameter sets p1 to its share of the period less two 0.5 us gaps, so 45 % gives a p1 of 44 us and 55 % a p2 of 44.5 us.

benches/section_post.py takes the end-of-p1 samples from the release on, numbered n from 0 (the preset's own p1). It fits (A + B n) p^n + C to the first 61 of them by least squares, with p = 50/52 from the ratios (B only at out, where the pole is double), and reports the largest |(A + B n) p^n| over 200 periods as ``release1_mv`` at vo1 and ``releaseout_mv`` at the cascade's output, with the period where it lies. C is the run's own settled value. The envelope is taken over 200 periods and not only over the 60 simulated, because an error that steps both sections alike peaks about 25 periods after the release at out, at n = 1/ln(1/p) - A/B. The script fails with its reason, and prints no figure, when the record is missing, holds a line that is not a row of numbers, or holds fewer than 61 samples after the release.

The run length was chosen against 200-period runs of the same deck at every corner, both inputs and 45 % duty (``signoff sim signoff/scf_bump.toml section_release_long --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0``, with and without ``--at din=0.8``, on the deck of commit 1bc5471), refitted to their first 31 and 61 samples. Fitted to the first 31 samples (30 periods), the figure lay within 0.11 mV of the 200-period figure in section 1 but 0.74 mV from it at out (ff_cold, din -0.8 V, where the fit reads 16.46 mV against 17.20 mV). Fitted to 61 samples, it lay within 0.06 mV and 0.37 mV. Most of the difference comes from the first sample, which is taken 0.75 us after join rises and lies up to 0.45 mV off the decay that the later samples follow (at out, ff_cold, din +0.8 V). A longer fit dilutes that sample. Note also that at out the samples decay about 3 % more slowly than p from the ratios predicts (a fit with p free gives 0.9628 against 0.9615 at tt, din +0.8 V).

The bench section_release_long runs the same deck for 200 periods at tt, din -0.8 V and 45 % duty (``periods = 200`` in its rows). Its script prints the direct figures ``release1_direct_mv`` and ``releaseout_direct_mv`` (the largest error of the samples against the last one, 200 periods after the release), the fitted figures of the first 61 samples as the release rows make them, and the fitted figure less the direct one as ``release1_fit_error_mv`` and ``releaseout_fit_error_mv``. The stretch rows ``section1_release_fit_error`` and ``out_release_fit_error`` hold that difference within 0.1 mV and 0.3 mV. A correct fit lies well inside both bars, and every broken fit that was tried on the long run's record lies outside them:

.. list-table::
   :header-rows: 1

   * - Fit of the tt record (din -0.8 V, 45 %)
     - Section 1, fit less direct (mV)
     - Out, fit less direct (mV)
   * - As the script makes it
     - 0.009
     - -0.114
   * - B left out at out
     - 
     - -1.668
   * - p from C2/(C2 + CR1) = 50/51
     - -2.187
     - 3.861
   * - p = 50/54
     - 0.331
     - -4.251
   * - Fit starting one period late
     - 0.324
     - -0.367
   * - Figure with its sign swapped
     - 17.204
     - -30.330

The direct figure has an error of its own of a few tens of uV, because its reference is a single sample at ngspice's default tolerance (section 1's last samples scatter by about 0.04 mV at tt), so the bar of section 1 cannot be much tighter.

The plan's bound for the deterministic release error is 2 mV at out, about 0.7 mV of it from section 1. The figures below are the fitted ones from ``signoff run signoff/scf_bump.toml -j 8`` on the extracted sections with 8 um units at commit dd3ff55, with those of ``signoff run signoff/scf_bump.toml`` with 5 um units at commit e515262 in parentheses.

.. list-table::
   :header-rows: 1

   * - Figure (mV), din and duty
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Section 1, +0.8 V, 45 %
     - -1.15 (-2.36)
     - 0.75 (1.89)
     - -0.73 (-1.90)
     - -1.14 (-2.49)
     - 0.88 (2.99)
   * - Section 1, +0.8 V, 55 %
     - -1.23 (-2.36)
     - 0.56 (1.39)
     - -0.72 (-1.94)
     - -1.10 (-2.51)
     - 0.68 (2.42)
   * - Section 1, -0.8 V, 45 %
     - -1.30 (-2.60)
     - 0.57 (1.67)
     - -0.85 (-2.05)
     - -1.31 (-2.90)
     - 0.65 (2.41)
   * - Section 1, -0.8 V, 55 %
     - -1.38 (-2.59)
     - 0.38 (1.17)
     - -0.85 (-2.06)
     - -1.27 (-2.96)
     - 0.45 (1.73)
   * - Out, +0.8 V, 45 %
     - 0.92 (1.90)
     - -0.98 (-2.46)
     - 0.61 (1.69)
     - 1.01 (1.73)
     - -1.17 (-3.95)
   * - Out, +0.8 V, 55 %
     - 0.99 (1.92)
     - -0.82 (-1.95)
     - 0.60 (1.74)
     - 1.05 (1.71)
     - -0.86 (-3.26)
   * - Out, -0.8 V, 45 %
     - 1.40 (2.59)
     - -0.45 (-1.67)
     - 0.96 (2.05)
     - 1.47 (2.32)
     - -0.53 (-3.02)
   * - Out, -0.8 V, 55 %
     - 1.46 (2.59)
     - -0.24 (-1.16)
     - 0.96 (2.03)
     - 1.49 (2.33)
     - -0.26 (-2.36)

With the 8 um units out holds its 2 mV in all 20 cases, the largest being 1.49 mV at ff_cold (din -0.8 V, 55 %). Section 1 still misses its 0.7 mV in 14 of 20 cases, at every case of tt, ss_cold and ff_cold and at ss_hot and ff_hot with din +0.8 V and 45 % duty, by up to -1.38 mV at tt (din -0.8 V, 55 %). Every term of the error is a charge on CR2, which has 2.5 times the capacitance, and the figures fell by a factor of 1.6 to 2.9 at tt, ss_cold and ff_cold. At the hot corners they fell by 2.4 to 9.2, and the duty moves them by up to 0.3 mV. The long run at tt (section_release_long in the same sign-off run) gives -1.264 mV and 1.411 mV directly against -1.296 mV and 1.404 mV fitted, a difference of -0.032 mV and -0.007 mV, inside both bars.

With 5 um units at commit e515262 the input-sign term was already gone and what remained was about the schematic's error. Section 1 missed its 0.7 mV at every corner, by up to 2.99 mV at ff_hot (din +0.8 V, 45 %), and out missed its 2 mV in 11 of 20 cases, by up to -3.95 mV at the same place. At tt, ss_cold and ff_cold out lay within 0.6 mV of the hand-picked schematic's figures from ``aloe-sizer evaluate`` (+1.30 mV to +2.24 mV, "Width of the x hold's dummy" in "Switch cells"), and at the hot corners the leakage into x set the error. The long run at tt gave -2.568 mV and 2.612 mV directly against -2.605 mV and 2.587 mV fitted.

On this machine, held to two cores (``taskset -c 4,5``, ``-j 2``), the bench at every corner took 97 s, of which each of its 20 runs spent 8.6 s to 10.1 s in ngspice. One 200-period run spent 30 s to 44 s in ngspice, and the former bench took 50.1 s for one condition at tt (``--at din=0.8 --at duty=0.45 -j 1``) where the short form took 14.0 s. The long bench took 35 s.

With mismatch, 16 samples at tt and 45 % duty, each against its own fitted settled value (stretch row ``out_release_random`` in the sign-off run at commit dd3ff55), three sigma at out is 0.65 mV at din +0.8 V and 0.71 mV at -0.8 V about means of 0.80 mV and 1.26 mV, and in section 1 0.26 mV and 0.25 mV (from the samples' records of the same run). With 5 um units at commit e515262 three sigma at out was 1.43 mV and 1.53 mV about means of 1.79 mV and 2.40 mV. Before the redraw (``signoff sim signoff/scf_bump.toml section_release --corner tt --at duty=0.45 --samples 16 -j 2`` at commit 1bc5471) the sigma at out was 0.53 mV at both inputs (section 1 0.33 mV), and the 200-period form of the bench gave 0.51 mV (section 1 0.32 mV).

On the schematic at tt, in the 200-period form of the bench, the error is much smaller and nearly the same at both inputs: -1.95 mV in section 1 and +1.81 mV at out at +0.8 V, -1.91 mV and +1.84 mV at -0.8 V (45 %). Making groups of switches ideal in that schematic run (a sw element with 5 kOhm closed, no channel charge) finds the term:

.. list-table::
   :header-rows: 1

   * - Ideal in the run
     - Section 1 (mV)
     - Out (mV)
   * - None
     - -1.95
     - 1.81
   * - Every x-side cell (S2, S5, S4, S7, T1, T2, V1, V2, H)
     - -0.10
     - -0.11
   * - Transmission gates only
     - -3.57
     - 1.86
   * - Both
     - 0.18
     - -0.14
   * - The x hold H only
     - 0.27
     - -0.14
   * - The top-plate switches T1 and T2 only
     - -1.87
     - 0.85
   * - S2 and S5 only
     - -1.84
     - 1.87
   * - S4, S7, V1 and V2 only
     - -1.32
     - 2.08

The x hold's channel charge is the term on the schematic: its dummy (W 0.42 um) leaves part of the hold's charge on x when the hold opens in the preset, where x sees only CR1 and CR2, the miss that the switch cells list as ``aloe:test:hold_dummy``. With the dummy 0.6 um wide the same run gives +1.24 mV and -1.40 mV, and with 0.75 um +3.60 mV and -3.84 mV, so about 0.53 um would cancel it at tt on the schematic. No width cancels it at every corner, and a release sweep over the five corners, both inputs and both duties keeps the kit's least width, 0.42 um ("Width of the x hold's dummy" in "Switch cells"). The error that depended on the input's sign after extraction came from the couplings to the preset's summing node, which the redraw removed ("The preset's summing node"). What remains is ``aloe:section:release``, and the second stage, the junction area on x and the sequence are left to the sizing step.

The preset's summing node
-------------------------

In the preset's last p1 the top plates sit on vcm, so x, b and c sum CR1 and CR2 alone, and the charge of every net that moves between the hold's opening and the join lands on CR2. vo moves from its nulling-phase value to its preset value there, and in section 2 so does vi, so wiring from vo and vi to x, b and c sets the preset's gain to -CR1/(CR2 + C) (design review R6-1), and control lines of a pair that couple unequally leave a net charge at each edge (R6-2). Normal operation does not share either. ``aloe-sizer check coupling --preset`` predicts the release error that this wiring leaves, from the extracted sections (the README gives what it counts):

- the landing: each moving net's swing times its capacitance to x, b and c, over CR2 (vo and d with the output, a with the input, vi in section 2, the control lines at the full supply);
- the settled value: the charge of p1e, p1eb, p2 and p2b on b and c, which every period leaves in the loop, over CR2;
- out = e2 + g2 e1 with g2 = -2, at 3.6 V and with CR2 at the low capacitance corner (230.68 fF with 8 um units in ``make check-preset`` at commit dd3ff55), at din +0.8 V and -0.8 V, held to the extraction line of 0.6 mV.

The check gave these figures at out (``make check-preset``), the worse of the two inputs:

.. list-table::
   :header-rows: 1

   * - Commit
     - Layout
     - Predicted at out (mV)
   * - 2152812
     - before the repair
     - +18.0 (landing only)
   * - 44f25c1
     - arrays take b and c out over dummies
     - +13.0 (landing only)
   * - 4e27052
     - op-amp's out trunk moved and the x side shielded on vcm
     - no extraction: the plates' jogs of c and b met over the new arrays, which LVS refused
   * - cce2c2b
     - plates' vias moved, gate trims balancing each pair over x, b and c together
     - -0.19 for the landing, +3.18 with the settled value
   * - e515262
     - ``scf_xswitch_s2`` balanced node by node
     - -0.272 (section errors -0.04 mV to +0.20 mV)
   * - dd3ff55
     - arrays of 8 um units
     - -0.120 (section errors -0.047 mV to +0.075 mV)

Two steps of the table were found with the release bench. The gate trims balanced each pair over x, b and c, and the check without its settled term passed, but out_release at tt rose to +4.2 mV to +4.8 mV. Cancelling the control lines' wiring in the extracted netlist moved the preset's landing by 0.003 mV and the run's fitted settled value by 2.2 mV, and p1eb's 80 aF to b and c, with no p1e partner, accounts for it (3.3 V times 80 aF over 107 fF is 2.5 mV). The check has counted the settled value since, and ``scf_xswitch_s2`` was balanced to x and to y apart, which took out_release at tt to +1.9 mV to +2.6 mV.

benches/section_cancel.py checks the prediction against the release bench at tt on the extracted sections. It runs the bench with the sections as extracted, with negative capacitors that cancel the wiring from vi, vo, a and d to x, b and c, and with the control lines' wiring cancelled as well, at both inputs, and then adds probe capacitors to the fully cancelled netlist. It compares the preset's landing (the first end-of-p1 sample after the release) where the landing is predicted, and the fitted release error where the settled value is. The figures come from ``signoff run signoff/scf_bump.toml -j 8`` at commit dd3ff55 (8 um units), from ``signoff run signoff/scf_bump.toml`` at commit e515262, and from ``signoff sim signoff/scf_bump.toml section_cancel`` at commit e561747 on the sections of commit 2152812.

.. list-table::
   :header-rows: 1

   * - Figure (tt)
     - Commit 2152812
     - Commit e515262
     - Commit dd3ff55, 8 um units
     - Row
   * - Section 1's input-sign term, as extracted (mV)
     - 2.856
     - 0.076
     - 0.039
     - ``preset_sign1``
   * - The same, signal wiring cancelled (mV)
     - 0.049
     - 0.049
     - 0.028
     - ``preset_cancelled_sign1``, within 0.3 mV
   * - Hand figure of the term, C vo/CR2, over the simulation
     - 1.065 (2.989 mV against 2.807 mV removed)
     - 1.058 (1 fF probe, 3.754 mV against 3.548 mV)
     - 1.051 (1 fF probe, 1.501 mV against 1.428 mV)
     - ``preset_sign1_hand``, 0.8 to 1.2
   * - p1e to x in section 1 against p1eb to x in section 2, 0.3 fF each, at out, predicted over simulated
     - 
     - 1.048 (27.87 mV against 26.58 mV)
     - 1.047 (11.14 mV against 10.64 mV)
     - ``preset_prediction``, 0.8 to 1.2
   * - p1e to x against p1eb to b in section 1, 0.3 fF each, at out, predicted over simulated
     - 
     - 1.100 (18.58 mV against 16.86 mV)
     - 1.087 (7.43 mV against 6.84 mV)
     - ``preset_settled``, 0.8 to 1.2
   * - Prediction at out for the sections as extracted, at 3.3 V and typical capacitance (mV)
     - +14.92 at din -0.8 V
     - +0.031 at din +0.8 V
     - +0.080 at din +0.8 V, -0.103 at -0.8 V
     - ``preset_release_predicted``
   * - Release error at out removed by cancelling every counted coupling (mV)
     - +12.63 at din -0.8 V
     - -0.231 at din +0.8 V
     - -0.065 at din +0.8 V, +0.023 at -0.8 V
     - ``preset_release_removed``

The probes are large enough that a factor of 2 or a swapped sense falls far outside the rows' 0.8 to 1.2. With the 8 um units the same probes move the release 2.5 times less, as the larger CR2 predicts, and every ratio stays within 9 % of 1. The settled value's probe reads 9 % to 10 % high, because part of each edge falls while the switch still conducts, and that share goes to vcm. The check counts the whole edge.

Gain at 64 Hz
-------------

benches/section_gain.sp drives both sections from the same input, a tone of 0.5 V peak at 64 Hz around vcm, in normal operation with the clock and loads of the other benches. The tone starts at vcm with every node at vcm, so the sections start from rest. The run lasts 4 ms and then two tone periods of 15.625 ms, and writes the input, p1e and both outputs to a record.

benches/tone_fit.py takes each output 0.05 us before every fall of p1e, as the settle bench does, and the input at the same instants. Over the last whole tone periods of the record it fits by least squares a cosine and a sine at the tone's frequency, a constant for the settled offset and the natural mode A p^n, where p = C2/(C2 + CR2) = 50/52 is the pole of H(z) from the ratios. The input is fitted the same way without the mode. The gain is the ratio of the two complex amplitudes. Each section's ``error1_db`` or ``error2_db`` is its magnitude in dB less that of the sampled target H(e^jwT) of the unquantised ratios (-2.045 dB for section 1 and 3.949 dB for section 2), and ``phase1_deg`` or ``phase2_deg`` is the angle between the two. For a cascade the fit also takes the modes A p^n and B n p^n of the double pole. Leave the modes out and the fit is wrong by the start's transient, for example 0.19 dB at 20 Hz over one tone period for the cascade started from rest on a cosine.

The script fails with its reason, and prints no figure, when the record is missing, holds a line that is not a row of numbers or is shorter than one tone period, when p1e falls more than 1 % away from the 100 us of the target's clock, or when the input holds less than 1 mV of the tone or leaves more than 0.1 % of it unexplained by the fit.

You run the bench at every corner on the extracted sections with ``signoff sim signoff/scf_bump.toml section_gain --out FOLDER``. The figures below come from ``signoff run signoff/scf_bump.toml -j 8`` with 8 um units at commit dd3ff55, with those of the 5 um units from ``taskset -c 5,6,7 signoff sim signoff/scf_bump.toml section_settle section_supply section_offset section_gain section_loop -j 3`` at commit e515262 in parentheses. The stretch rows ``section1_gain_64hz`` and ``section2_gain_64hz`` hold each error to the block's gain bound of 0.3 dB either way.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Section 1 gain error (dB)
     - 0.0320 (0.0576)
     - 0.0275 (0.0493)
     - 0.0286 (0.0507)
     - 0.0370 (0.0667)
     - 0.0363 (0.0656)
   * - Section 2 gain error (dB)
     - -0.0286 (-0.0483)
     - -0.0259 (-0.0433)
     - -0.0252 (-0.0425)
     - -0.0323 (-0.0565)
     - -0.0330 (-0.0573)
   * - Section 1 phase error (degrees)
     - -0.10 (-0.21)
     - -0.10 (-0.19)
     - -0.09 (-0.19)
     - -0.11 (-0.23)
     - -0.12 (-0.24)
   * - Section 2 phase error (degrees)
     - -0.12 (-0.19)
     - -0.11 (-0.17)
     - -0.10 (-0.16)
     - -0.13 (-0.21)
     - -0.13 (-0.22)

On the schematic at tt with 5 um units (``signoff sim signoff/scf_bump.toml section_gain --corner tt --schematic``, not repeated with 8 um units) the errors were -0.0003 dB and -0.0008 dB, and the phase errors -0.01 and -0.02 degrees. Most of the extracted error comes from the ratios. ``aloe-sizer check ratios`` on the extracted arrays of commit dd3ff55 finds CR1/C1 and CR2/C2 1.21 % to 1.34 % below the unit counts (1.88 % to 2.22 % with 5 um units), and those ratios give +0.033 dB and -0.027 dB at 64 Hz in H(z) against +0.032 dB and -0.029 dB from the bench at tt. With 5 um units the extracted pole (0.9624 against 50/52) also left 0.2 mV to 0.3 mV rms of section 2's start in the fit, which moved its error by about 0.0005 dB at tt.

Each run took about 55 s on one core with 5 um units, and the five corners took 2 min 52 s on two cores including the extraction.

Loop gain
---------

A switched transient shows neither the phase margin nor the loop gain of the op-amp, so benches/section_loop.py measures them in an AC analysis of each section with every switch frozen by DC levels on its controls (the complements held opposite). It runs three states:

.. list-table::
   :header-rows: 1

   * - State
     - High
     - Low
     - Loop
   * - p1
     - p1, p1e, join, preb
     - p2, hold, az, aze
     - vo through C2 and CR2 to x, with C1 and CR1 from vi to x, broken at the gates of the input pair on x
   * - Preset's p1
     - p1, p1e
     - p2, join, preb, hold, az, aze
     - vo through CR2 to x, with CR1 from vi to x and the top plates of C1 and C2 on vcm, broken at the gates on x
   * - Nulling phase
     - p2, hold, az, aze
     - p1, p1e, join, preb
     - The nulling loop from out through the far gate and the storage pfet to store_out and the nulling pair, with x held at vcm, broken at the gates on store_out

The script expands the cells of each section in place, so that the schematic's inner nets take the names that Magic gives them (xamp_store_out), and moves the gates on x and on xamp_store_out to nets of their own, which become ports of the section. An AC source between each gate and its net breaks the loop, as in the op-amp's own nulling-loop bench. All six loops (two sections in three states) run in one AC analysis, which takes about 3 s a corner on one core. vi sits on vcm and each output carries 3 pF. Outside the nulling phase the stores are held at vcm, as in the op-amp's AC bench.

x has no DC path in p1, so an inductor of 1e15 H from vo to x closes the loop at DC. It moves the loop gain by less than 0.01 dB at 1 Hz. A 1 TOhm resistor, as in the op-amp's AC bench, would not do, because the junctions leak 9 pA into x and the plates joined to it at ff_hot after extraction, which would pull vo several volts away. The loop gain is read at 1 Hz, below the dominant pole near 30 Hz.

The figures come from ``signoff run signoff/scf_bump.toml -j 8`` on the extracted sections with 8 um units at commit dd3ff55, with those of the 5 um units from ``taskset -c 5,6,7 signoff sim signoff/scf_bump.toml section_settle section_supply section_offset section_gain section_loop -j 3`` at commit e515262 in parentheses. Each is a stretch row of signoff/scf_bump.toml (``section1_pm_p1``, ``section1_loop_db_p1``, ``section1_ugf_p1`` and so on), so it is printed and gates nothing.

.. list-table::
   :header-rows: 1

   * - Row
     - Bar
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Section 1, p1, loop gain at 1 Hz (dB)
     - none
     - 79.8 (79.7)
     - 76.1 (75.9)
     - 81.6 (81.4)
     - 82.4 (82.2)
     - 76.9 (76.7)
   * - Section 1, preset's p1, loop gain at 1 Hz (dB)
     - none
     - 79.7 (77.7)
     - 76.2 (74.4)
     - 81.7 (79.9)
     - 82.0 (79.8)
     - 76.5 (74.2)
   * - Section 1, nulling phase, loop gain at 1 Hz (dB)
     - none
     - 76.3 (76.3)
     - 72.3 (72.3)
     - 76.6 (76.6)
     - 79.2 (79.2)
     - 74.6 (74.6)
   * - Section 1, p1, phase margin (deg)
     - at least 55
     - 50.8 (54.6), missed
     - 54.3 (57.8), missed
     - 57.0 (56.1)
     - 46.7 (50.9), missed
     - 49.5 (54.7), missed
   * - Section 1, preset's p1, phase margin (deg)
     - at least 55
     - 48.3 (59.4), missed
     - 50.9 (60.8), missed
     - 57.6 (60.9)
     - 45.1 (57.7), missed
     - 47.1 (60.9), missed
   * - Section 1, nulling phase, phase margin (deg)
     - at least 55
     - 51.7 (57.2), missed
     - 54.9 (60.3), missed
     - 58.4 (59.2)
     - 47.7 (53.4), missed
     - 48.4 (54.7), missed
   * - Section 1, p1, unity-gain frequency (kHz)
     - none
     - 217 (238)
     - 150 (165)
     - 243 (262)
     - 305 (334)
     - 191 (207)
   * - Section 1, preset's p1, unity-gain frequency (kHz)
     - none
     - 189 (185)
     - 133 (133)
     - 218 (211)
     - 259 (249)
     - 164 (154)
   * - Section 1, nulling phase, unity-gain frequency (kHz)
     - none
     - 143 (163)
     - 96 (109)
     - 135 (153)
     - 208 (239)
     - 141 (160)
   * - Section 2, p1, loop gain at 1 Hz (dB)
     - none
     - 79.6 (79.4)
     - 75.8 (75.6)
     - 81.3 (81.1)
     - 82.1 (81.9)
     - 76.6 (76.4)
   * - Section 2, preset's p1, loop gain at 1 Hz (dB)
     - none
     - 75.0 (73.8)
     - 71.4 (70.3)
     - 76.9 (75.8)
     - 77.4 (76.0)
     - 71.9 (70.5)
   * - Section 2, nulling phase, loop gain at 1 Hz (dB)
     - none
     - 76.3 (76.3)
     - 72.3 (72.3)
     - 76.6 (76.6)
     - 79.2 (79.2)
     - 74.6 (74.6)
   * - Section 2, p1, phase margin (deg)
     - at least 55
     - 50.7 (55.0), missed
     - 54.1 (58.1), missed
     - 55.8 (56.0)
     - 46.8 (51.5), missed
     - 49.7 (55.3), missed
   * - Section 2, preset's p1, phase margin (deg)
     - at least 55
     - 57.9 (68.1)
     - 60.3 (69.6)
     - 64.8 (68.9)
     - 55.0 (66.3)
     - 57.6 (69.1)
   * - Section 2, nulling phase, phase margin (deg)
     - at least 55
     - 51.6 (57.1), missed
     - 54.9 (60.3), missed
     - 58.4 (59.1)
     - 47.7 (53.4), missed
     - 48.4 (54.7), missed
   * - Section 2, p1, unity-gain frequency (kHz)
     - none
     - 211 (231)
     - 146 (160)
     - 235 (254)
     - 296 (324)
     - 186 (201)
   * - Section 2, preset's p1, unity-gain frequency (kHz)
     - none
     - 128 (127)
     - 89 (89)
     - 141 (143)
     - 179 (175)
     - 112 (107)
   * - Section 2, nulling phase, unity-gain frequency (kHz)
     - none
     - 143 (163)
     - 96 (109)
     - 135 (153)
     - 208 (238)
     - 141 (160)

With the 8 um units the phase margin in p1 misses the 55 degrees at every corner but ss_cold in both sections, down to 46.7 and 46.8 degrees at ff_cold (50.9 and 51.5 degrees with 5 um units). Inside the section out drives C2 in series with the rest of x, about 3.4 pF besides its 3 pF load, against about 1.4 pF with 5 um units, and the crossover in p1 falls from 238 kHz to 217 kHz at tt. The nulling loop misses at the same four corners, down to 47.7 degrees at ff_cold (53.4 degrees), because its output carries the 3 pF and C2 to the top plate held at vcm, about 9.7 pF against 5.7 pF. Section 1's preset p1 misses at the same four corners, down to 45.1 degrees at ff_cold (57.7 degrees). The wiring of x, b and c no longer lowers its feedback factor much against CR1 and CR2 of 8 um units, so its loop gain rises by 2.0 dB at tt and it approaches the schematic's case below. Section 2's preset p1 holds at every corner, with 55.04 degrees at ff_cold the least (66.3 degrees). The op-amp was not resized for the larger load, and every miss is left to the sizing step (``aloe:tool:size``).

With 5 um units the phase margin in p1 missed at tt, ff_cold and ff_hot in both sections and lay 5.4 to 7.6 degrees below the op-amp's AC bench at the same corners ("Characterisation" in "scf_opamp"), which breaks its loop at out with a series source, so out drives only its 3 pF load there. The nulling loop missed at ff_cold and ff_hot, 1.1 to 2.9 degrees below the op-amp's nulling-loop bench without offset.

The preset's p1 held at least 57.4 degrees after extraction with 5 um units. On the schematic with 5 um units, section 1 read only 50.8 degrees there at tt (``signoff sim signoff/scf_bump.toml section_loop --corner tt --schematic``, not repeated with 8 um units), because without wiring the feedback factor is CR2/(CR1 + CR2) = 2/3 and the loop crosses at 284 kHz. After extraction the wiring of x, b and c (about 100 fF) brought the loop gain down by 4.2 dB and the crossover to 196 kHz.

Noise at release
----------------

The preset leaves thermal noise on each output, which normal operation afterwards only reduces by C2/(C2 + CR2) per period. Four samplings of the preset count:

- The hold opens at the end of the nulling phase and leaves sqrt(kT Cx) on x, where Cx is the capacitance from x to every net but b and c.
- The p2 switches open at the end of the nulling phase and leave sqrt(kT C) on b and c, where C is CR1 or CR2 with the wiring of b or c.
- preb rises at the release and leaves sqrt(kT C) on the top plates t1 and t2, where C is C1 and C2 with their wiring.
- p1e falls at the end of the preset's p1 and leaves sqrt(kT C) on CR1 and CR2, whose complement stays on x.

In the preset's p1, x, b and c form one node, and CR2 alone feeds back, so the first two charges move vo by q/CR2. C2 holds that output from the rise of preb on, so the error stays in normal operation. The same charge sampled in normal operation moves vo by q/(C2 + CR2), 26 times less. The top plates' charge reaches vo through C2 and CR2, and the complement of the charge that CR1 and CR2 take away when p1e falls stays on C2.

``aloe-sizer noise build/extracted/scf_section1.spice build/extracted/scf_section2.spice`` computes these figures after ``signoff extract signoff/scf_bump.toml scf_section1 scf_section2``. Each capacitance is the MIM units at the kit's nominal coefficients plus every extracted wiring capacitance of the sampled nets. The extraction holds no device capacitance, so the devices on x (24.2 fF) come from the noise run below, on the schematic at tt and 27 C, where x has no wiring. The junctions of the switches on b, c, t1 and t2 are not counted.

The command gave these figures on signoff's extraction with 8 um units at commit dd3ff55 (run as ``.venv/bin/python -m aloe_sizer noise`` on the two netlists that ``make views checks`` extracted), in uV rms at vo, with those of the 5 um units at commit e515262 in parentheses.

.. list-table::
   :header-rows: 1

   * - Sampling
     - Section 1, 27 C
     - Section 1, 125 C
     - Section 2, 27 C
     - Section 2, 125 C
   * - x at the hold's opening (104.4 fF and 106.6 fF through 279.9 fF; 84.3 fF and 86.6 fF through 112.5 fF)
     - 74.3 (166.2)
     - 85.6 (191.4)
     - 75.1 (168.4)
     - 86.5 (193.9)
   * - CR1 and CR2 at the end of the nulling phase (488.4 fF and 905.9 fF through 279.9 fF; 220.3 fF and 387.9 fF through 112.5 fF)
     - 160.7 (268.6)
     - 185.1 (309.4)
     - 218.9 (356.4)
     - 252.1 (410.5)
   * - C1 and C2 at the release (14,619 fF and 14,708 fF through 7,368 fF and 7,373 fF)
     - 33.4 (52.8)
     - 38.5 (60.8)
     - 33.5 (53.0)
     - 38.6 (61.0)
   * - CR1 and CR2 at the end of the preset's p1 (503.2 fF and 923.1 fF through 7,088 fF and 7,093 fF)
     - 6.4 (10.8)
     - 7.4 (12.4)
     - 8.7 (14.2)
     - 10.0 (16.3)
   * - All four
     - 180.3 (320.4)
     - 207.7 (369.0)
     - 234.0 (398.0)
     - 269.5 (458.3)

Section 1's charges of the nulling phase reach section 2 before its top plates rejoin x and pass it at its DC gain of 2. Its two later ones pass at section 2's high-frequency gain (C1 + CR1)/(C2 + CR2) of 1.038 ("Transfer of each sampling to out"). At out the same run gives 426.0 uV rms at 27 C and 490.6 uV rms at 125 C, 1.278 mV and 1.472 mV at three sigma. The derive step predicted 1.455 mV at 125 C for the 8 um unit (``noise_mv`` in sizes/scf_bump_ratios.toml at commit dd3ff55), 1.1 % below that figure.

The noise on CR1 and CR2 at the end of the nulling phase is still the largest term, and it falls about as the inverse square root of the units' capacitance (0.60 and 0.61 times the 5 um figure, against 0.63 for 2.5 times the capacitance). The term on x falls faster, by 0.45, because the feedback capacitance CR2 grows and the capacitance on x grows only by the longer trunk of x. Together with the random share measured above (0.71 mV at three sigma at out, "Release of the preset"), the noise at 125 C gives 1.63 mV in quadrature, inside the 1.8 mV line of the random and noise share in the plan (section "Random offset and noise at release"). The op-amp's own noise sampled at the release and the kT/C of the nulling stores (about 0.24 mV at out by the plan's estimate) are not counted, and the stores' term would take the sum to 1.65 mV.

tests/test_section_noise.py runs both schematic sections frozen in the nulling phase at tt, with S3 and S8 as resistors of 13.9 kOhm in place of the transmission gates, because the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise. It integrates the noise from 1 Hz to 10 GHz, about 30 times the corner of the hold with x. Above 10 GHz the noise on x stays at a floor of about 0.3 nV per root Hz, which does not fall with frequency and which the integral would otherwise pick up without limit. The figures below come from ``taskset -c 6,7 .venv/bin/python -m pytest -s tests/test_section_noise.py -k "kt_over_c or device_capacitance"`` with 8 um units at commit dd3ff55, with those of 5 um units in parentheses.

.. list-table::
   :header-rows: 1

   * - Node
     - Hand, 27 C (uV rms)
     - Noise run, 27 C (uV rms)
     - Hand, 125 C (uV rms)
     - Noise run, 125 C (uV rms)
   * - x, against 24.2 fF
     - 413.8
     - 412.9
     - 476.6
     - 474.7
   * - Across CR1 of section 1, 1 unit
     - 176.3 (278.9)
     - 165.4 (260.4)
     - 203.1 (321.2)
     - 191.0 (300.7)
   * - Across CR1 of section 2, 4 units
     - 88.2 (139.4)
     - 82.9 (131.0)
     - 101.6 (160.6)
     - 95.7 (151.3)
   * - Across CR2, 2 units
     - 124.7 (197.2)
     - 117.1 (184.9)
     - 143.6 (227.1)
     - 135.3 (213.5)

The noise across CR1 and CR2 lies 6 % to 7 % below sqrt(kT/C) of the units at both sides, because the parasitics of a and b (or c and d) add to the capacitance that the two switches see. The nulling-phase network of signoff's extraction of section 1 at tt, with its transmission gates as drawn (a run outside CI), gave 65.8 fF on x against 58.0 fF from the sum of the devices and the wiring with 5 um units, so the x figure may read about 7 % low. This added about 1 % to section 1's total, and was not run again.

Transfer of each sampling to out
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each transfer of the calculation is checked by a second simulation. The schematic release bench at tt (the evaluate step's deck of benches/section_release.sp, din +0.8 V, 45 % duty) carries no device noise, so 1 fC is injected in its place at each sampling instant, one at a time, by a current pulse of 10 ns that starts 40 ns after the sampling's edge has ended. The charge enters x after the hold opens, b or c after the p2 switches open, and t1 or t2 after preb rises. At the fall of p1e the pulse moves 1 fC from x into b or c, which is what the sampling leaves on the two sides of S2 or S5. The move is the end-of-p1 sample of the run with the charge less that of the run without it. The calculated move is 1 fC over the sampling's feedback capacitance from ``release.samplings`` on the schematic's capacitances (the MIM units at the kit's nominal coefficients and no wiring, which give 106.6 fF for CR2, 2770.7 fF for C2 + CR2 and 2664.1 fF for C2), with section 1's share taken to out as ``aloe-sizer noise`` takes it: through section 2's DC gain of -2 for the two samplings of the nulling phase, and through its high-frequency gain (C1 + CR1)/(C2 + CR2), -1.038, for the two later ones. Note that the feedback capacitance of an extracted section is larger by its wiring to vo and d.

The first sample after the release comes 0.75 us after join rises, when the loop has moved vo by only 53 % to 78 % of the top plates' charge, and before p1e falls. The two late samplings are therefore compared at the next sample, against the calculated move times one period's decay p = 50/52. The nulling phase's charges run at the evaluate step's reltol of 1e-5. The late ones leave only 0.36 mV, and at that tolerance two runs differ by about 20 uV from sample to sample, so they run at reltol 1e-6.

.. list-table::
   :header-rows: 1

   * - 1 fC injected
     - Sample
     - vo1, simulated (mV)
     - vo1, calculated (mV)
     - out, simulated (mV)
     - out, calculated (mV)
   * - Section 1, x at the hold's opening
     - 0
     - -9.417
     - -9.384
     - +18.843
     - +18.768
   * - Section 1, b at the p2 switches' opening
     - 0
     - -9.424
     - -9.384
     - +18.842
     - +18.768
   * - Section 1, c at the p2 switches' opening
     - 0
     - -9.422
     - -9.384
     - +18.846
     - +18.768
   * - Section 1, t1 at the rise of preb
     - 1
     - -0.349
     - -0.347
     - +0.368
     - +0.360
   * - Section 1, t2 at the rise of preb
     - 1
     - -0.349
     - -0.347
     - +0.369
     - +0.360
   * - Section 1, x to b at the fall of p1e
     - 1
     - +0.363
     - +0.361
     - -0.376
     - -0.375
   * - Section 1, x to c at the fall of p1e
     - 1
     - +0.363
     - +0.361
     - -0.377
     - -0.375
   * - Section 2, x at the hold's opening
     - 0
     - +0.005
     - 0
     - -9.429
     - -9.384
   * - Section 2, b at the p2 switches' opening
     - 0
     - +0.002
     - 0
     - -9.423
     - -9.384
   * - Section 2, c at the p2 switches' opening
     - 0
     - +0.005
     - 0
     - -9.426
     - -9.384
   * - Section 2, t1 at the rise of preb
     - 1
     - +0.000
     - 0
     - -0.345
     - -0.347
   * - Section 2, t2 at the rise of preb
     - 1
     - +0.000
     - 0
     - -0.347
     - -0.347
   * - Section 2, x to b at the fall of p1e
     - 1
     - +0.000
     - 0
     - +0.362
     - +0.361
   * - Section 2, x to c at the fall of p1e
     - 1
     - +0.000
     - 0
     - +0.362
     - +0.361

The simulated figures come from ``pytest -s tests/test_section_noise.py`` at commit 9aa1483, with 5 um units, held to two cores (``taskset -c 3,4``), and the calculated ones of section 1's late samplings at out from the corrected calculation. The file took 131 s, and its injection cases alone (``-k "injected or fitted"``, 16 release runs two at a time) 100 s. Every move at vo1 and every move of section 2 at out lies within 0.7 % of the calculation, and section 2's charges move vo1 by 5 uV at most. The nulling phase's charges, the two large terms, reach out at -2.00 times section 1's move, so section 2's DC gain holds for them. The fitted release figure of benches/section_post.py moves with them by the same amounts within 0.9 % (for example +18.819 mV at out for the charge on x of section 1, and -9.464 mV for that of section 2).

Section 1's two late samplings reach section 2 after its top plates have rejoined x, so section 2 passes them at its high-frequency gain. The first form of the calculation took every sampling through the DC gain of 2, and these four cases then read 0.52 to 0.53 of the calculated figure at out (+0.368 mV against +0.694 mV for t1), a miss of about 1.9 times in two small terms. The calculation was corrected, and the table gives the corrected figures, within 3 % of the simulation. The correction takes the noise at out on the extraction of commit e515262 from 2.263 mV to 2.246 mV at 27 C and from 2.606 mV to 2.587 mV at 125 C, at three sigma. The fitted figure cannot be compared for the late samplings, because its fit starts at the first sample, which does not hold their settled charge. In the same runs with 61 samples, every one at reltol 1e-6 (the test at commit fda795f, 280 s), the fitted figure moved at vo1 by -0.350 mV and -0.344 mV for t1 and t2 of section 1 and by +0.320 mV and +0.319 mV for x to b and x to c, whose first sample is still unmoved, against -0.361 mV and +0.375 mV calculated.

Release budget
--------------

The plan splits the 5 mV start-up band at out into shares (section "Random offset and noise at release"). Each share below is the worst figure at out from the runs above, with the 8 um units at commit dd3ff55.

.. list-table::
   :header-rows: 1

   * - Share
     - Plan at out (mV)
     - Measured at out (mV)
     - From
   * - Deterministic, schematic and extraction together
     - 2.0
     - 1.49 (ff_cold, din -0.8 V, 55 %)
     - Release of the preset, extracted, fitted figure
   * - Deterministic, extraction alone
     - 0.6
     - -0.120 predicted at 3.6 V
     - ``aloe-sizer check coupling --preset``
   * - Random and noise, three sigma each, in quadrature
     - 1.8
     - 1.63 (noise 1.472 at 125 C, random 0.71 at tt)
     - Noise at release, and the release with 16 mismatch samples
   * - Hold
     - 0.6
     - not run
     - 
   * - Margin
     - 0.6
     - 
     - 

With 5 um units at commit e515262 the same figures were 3.95 mV (ff_hot), -0.272 mV, and 2.61 mV of noise with 1.53 mV of random error (3.0 mV in quadrature). Section 1 still misses its own 0.7 mV of the deterministic share in 14 of 20 cases, by up to -1.38 mV (``aloe:section:release``). The random share counts the op-amps' residual offset as the 16 samples draw it (``opamp_az_residual_random`` reads 0.081 mV at three sigma in the same run, against its bound of 0.25 mV), not at that bound.

Tests
-----

tests/test_sections.py checks the settle post-processing on made-up records: an output that settles with a known time constant, an excursion of 0.99 mV and 1.01 mV after the settling, two excursions of unequal size in both orders (the later one counts), a frozen output (50 us, never 0), steps 1.9 % and 2.1 % from the ideal one, and a missing, garbled, too narrow or stepless record, each of which must fail. It checks the offset arithmetic against a hand calculation and refuses a missing, repeated or garbled value. At tt on the schematic it compares each section's end-of-phase step with -(C1 + CR1)/(C2 + CR2) from the unit counts within 2 %, while the same sections with CR1 and CR2 swapped lie 4 % away.

For the release bench it reads made-up records of known A, B and C. A record of 61 samples gives back A in section 1 and the extremum of (A + B n) p^n at out, with either sign. With the fit cut to 31 samples, a late extremum past the last sample (0.74 mV at period 32 against A = -0.62 mV) is taken, and A = -0.9 mV wins against its late extremum of 0.66 mV. A record one sample short of the fit or of the long run's 150 samples, a missing record, a garbled line and an unknown kind of run must fail. In a 200-period record whose last sample lies 0.05 mV above the modes' constant, the fitted figure less the direct one is 0.05 mV, as worked out by hand. A further test holds the deck's default number of periods to one fewer than the samples of the fit.

tests/test_tone_fit.py feeds the fit made-up records. A tone with a 20 mV constant and known modes comes back within 1e-4 dB and 0.01 degree, the cascade started from rest on a cosine at 20 Hz is 0.19 dB off without its modes, and records just inside and just past each limit of the script pass and fail, as do a missing record and a garbled line. It compares the script's target at 64 Hz with the closed form of H(z) from the unit counts (a swap of CR1 and CR2 moves it by 4 dB), and at tt on the schematic each section's fitted gain with that closed form within 0.05 dB and its phase error within 0.1 degree.

tests/test_section_loop.py checks the loop bench's netlist edits: the gates on x and on the store move in a flat section and in a nested one, two differing copies of a cell and a wrong node count are refused, and a netlist without a gate on x or on the store, or without section 2, must fail. The script must fail when ngspice fails or a figure is missing or garbled. At tt on the schematic it compares each section's crossover in p1 with gm of the input pair times the feedback factor over 2 pi times the Miller capacitor (309 kHz and 300 kHz by hand against 268 kHz and 261 kHz), the nulling crossover with gm of M14 over 2 pi times the Miller capacitor (190 kHz against 168 kHz), both within 30 %, and the loop gain in p1 and in the preset's p1 with the op-amp's open-loop gain times the feedback factor from the unit counts within 2 dB (for example 77.8 dB against 76.8 dB in section 2's preset).

tests/test_section_noise.py holds the noise calculation to the noise run of the table above (CR1 and CR2 within 15 % of sqrt(kT/C) of the units, the device capacitance on x within 10 %, at 27 C and 125 C). In an ideal preset (switches of 1 kOhm, an op-amp of gain 1e6, units of 1 pF) it puts 1 fC on x in the preset's p1, on t1 between the rise of preb and join, and on x after p1e has fallen, and compares the move of vo with 1 fC over the feedback capacitance of the calculation (CR2, C2 + CR2 and C2) within 1 %. It also checks the arithmetic on a made-up capacitance table, and a missing feedback capacitor, missing top plates and a missing or garbled netlist, each of which must fail. On the schematic release bench at tt it injects 1 fC at each sampling of the calculation in each section, one at a time, and holds the move of vo1 and of out to the calculation within 10 % ("Transfer of each sampling to out").
