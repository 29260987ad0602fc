Switch cells
============

The two filter sections use three kinds of switch, each drawn as a cell of its own from 3.3 V devices (``nfet_g5v0d10v5`` and ``pfet_g5v0d10v5``). The driven side uses transmission gates. Every switch on x, b or c is a single pfet in the ordinary n-well at vdd, driven from 0 V (closed) to vdd (open), because such a pfet leaks about 20 times less at 125 C than a transmission gate. A pfet well tied to vcm is never used, because x, b and c forward-bias it at the switching edges. The x-side switches whose channel charge would otherwise differ between a normal p1 and the preset's first p1 carry a dummy pfet on x, with source and drain on x and the gate on the complementary phase.

.. list-table::
   :header-rows: 1

   * - Cell
     - Use
     - Devices
   * - ``scf_tgate``
     - S1, S3, S6, S8 (driven side)
     - MN (gate on) and MP (gate onb) between a and b
   * - ``scf_xswitch``
     - S4, S7
     - MP (gate onb) between x and y
   * - ``scf_xswitch_s2``
     - S2, S5
     - MP between x and y, dummy MD on x (gate on)
   * - ``scf_xswitch_hold``
     - x hold of the preset, y on vcm
     - MP between x and y, dummy MD on x (gate on)
   * - ``scf_xswitch_top``
     - Top-plate switches t1 and t2
     - MP between x and y, dummy MD on x (gate on)

The three dummied cells are drawn from one schematic (xschem/scf_xswitchd.sch) and one generator (layout/scf_xswitchd.tcl), and differ only in their sizes files, because the share of channel charge that reaches x differs with the use. Connect x to the summing node (or to b and c for S4 and S7) and y to the far end.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Cells
     - Direction
     - Description
   * - a, b
     - ``scf_tgate``
     - inout
     - Switched nodes
   * - x
     - x-side cells
     - inout
     - Node on the x side (x, b or c), which carries the dummy
   * - y
     - x-side cells
     - inout
     - Far end (the capacitor plate, vcm or a top plate)
   * - on
     - ``scf_tgate``, dummied cells
     - input
     - High closes the gate. In the dummied cells it drives the dummy, and is the complement of onb
   * - onb
     - every cell
     - input
     - Low closes the switch
   * - vdd
     - every cell
     - supply
     - n-well of every pfet, labelled on the ring of the pfet row
   * - vss
     - ``scf_tgate``
     - ground
     - Substrate tie of MN, labelled on the ring of the nfet row

The x-side cells have no substrate tap of their own, so the block's taps must hold the substrate under them. Their extracted netlists show this as ``untied_substrate``, which signoff ties to ground.

Sizes
-----

The sizes are hand-picked from the study "Switch charge in the preset", except the width of the x hold's dummy (Width of the x hold's dummy), and kept in sizes/CELL.toml until ``aloe-sizer size`` writes them. Widths and lengths are in um, and every length is 0.5 um.

.. list-table::
   :header-rows: 1

   * - Cell
     - Switch W
     - Dummy W
   * - ``scf_tgate``
     - MN 1, MP 1
     - none
   * - ``scf_xswitch``
     - 1
     - none
   * - ``scf_xswitch_s2``
     - 1
     - 0.5
   * - ``scf_xswitch_hold``
     - 1.2
     - 0.42
   * - ``scf_xswitch_top``
     - 1
     - 0.5

MN of the transmission gate sits between signal nodes and never holds off the supply in power-down, so it may take L = 0.5 um (aloe_sizer/cells.py marks it so). No other switch has an nfet. The top-plate switch takes the dummy of S2, because its far end is a capacitor too.

Layout
------

Each generator reads build/layout/CELL_sizes.tcl and draws with ``draw_device_rows`` from layout/lib.tcl. Each device is a ringed ``g5v0d10v5`` transistor from the kit's generator. The transmission gate has its nfet row below its pfet row, with a and b joined by metal 3 trunks. The x-side cells have one pfet row, with the dummy's ring next to the switch's so that the x strips are close together. Strips and gates reach metal 2 tracks, where a, b, x, y, on and onb are labelled. vdd and vss are labelled on a metal 1 strap over the left side of their ring.

The cells measure 3.08 um by 8.29 um (``scf_tgate``), 3.08 um by 4.06 um (``scf_xswitch``) and 5.26 um by 4.06 um (``scf_xswitch_s2``).

Gate trims
~~~~~~~~~~

In the preset's last p1 x, b and c sum CR1 and CR2 alone, so a complementary pair whose two lines reach them unequally leaves its difference times the swing on CR2 (the plan, section "The preset's summing node"). In the dummied cells the dummy's gate lies between two x strips and the switch's gate between x and y, so their wiring sees the two nodes unequally. ``scf_xswitch_top`` and ``scf_xswitch_hold`` carry a metal 2 finger from the switch's gate track (``onb``) down over the switch's x strip. Their y (t1, t2 or vcm) sits on vcm during the preset, so only the total on x must match.

In S2 and S5 y is b or c, and normal operation sees x and y separately. When p1eb falls and S2 closes, the charge that it puts on b reaches the loop. When p1eb rises and S2 opens, its charge on b stays there and is emptied into vcm in p2. A coupling from p1eb to b with no matching coupling from p1e to b therefore leaves a net charge in the loop every period. ``scf_xswitch_s2`` must have its two gates couple equally to x and equally to y, so it carries two fingers:

- ``onb`` is bridged on metal 1 from the bottom of its gate contact to the switch's x strip, where a via 1 drops a metal 2 finger over the strip.
- ``on`` leaves its track on metal 2, runs west above the bridge and below the ``onb`` track, and drops a finger over the y strip.

layout/scf_xswitchd.tcl sets the height of each foot above the cell's bottom. The generator refuses a foot that would reach the x or y pin or lie above its own run, and an ``onb`` finger that would reach the run of ``on``. The bridge covers the gate contact's metal 1 from its bottom, because a bridge that starts just above the contact leaves a metal 1 notch narrower than 0.14 um.

The feet of ``scf_xswitch_s2`` were set from sweeps of ``signoff extract signoff/scf_bump.toml scf_xswitch_s2`` on the generator of commit 973fa91 with other feet, which the table gives. The ``onb`` foot sets ``onb`` to x at about -45 aF/um, and the ``on`` foot sets ``on`` to y at about -42 aF/um. The ``on`` run itself adds about 26 aF from ``on`` to x at any foot, so both gates now reach x with about 88 aF rather than 62 aF.

.. list-table::
   :header-rows: 1

   * - Feet, onb / on (um)
     - on to x (aF)
     - onb to x (aF)
     - on to y (aF)
     - onb to y (aF)
   * - 2.25 / 2.17
     - 87.6
     - 94.3
     - 40.0
     - 39.4
   * - 2.37 / 2.175
     - 88.3
     - 89.2
     - 39.8
     - 39.2
   * - 2.38 / 2.17
     - 88.4
     - 88.7
     - 40.0
     - 39.2
   * - 2.39 / 2.175
     - 88.3
     - 88.2
     - 39.8
     - 39.2
   * - 2.40 / 2.17
     - 88.4
     - 87.7
     - 40.0
     - 39.2
   * - 2.42 / 2.17
     - 88.4
     - 86.7
     - 40.0
     - 39.2

The table below gives the wiring capacitance of the cells of commit 973fa91 from ``signoff extract signoff/scf_bump.toml scf_xswitch_s2 scf_xswitch_top scf_xswitch_hold``, with the figures of commit 0852eb0, where ``scf_xswitch_s2`` had a single finger of ``on`` over the dummy's outer x strip (foot 2.29 um). The trims of ``scf_xswitch_top`` and ``scf_xswitch_hold`` are unchanged.

.. list-table::
   :header-rows: 1

   * - Cell
     - Fingers, foot (um)
     - on to x (aF)
     - onb to x (aF)
     - on to y (aF)
     - onb to y (aF)
     - At 0852eb0: on to x, onb to x, on to y, onb to y (aF)
   * - ``scf_xswitch_s2``
     - onb over x, 2.39; on over y, 2.175
     - 88.3
     - 88.2
     - 39.8
     - 39.3
     - 79.5, 39.4, 0, 39.3
   * - ``scf_xswitch_top``
     - onb over x, 2.58
     - 62.0
     - 61.8
     - 0
     - 39.3
     - 62.0, 61.8, 0, 39.3
   * - ``scf_xswitch_hold``
     - onb over x, 2.98
     - 63.0
     - 62.8
     - 0
     - 46.5
     - 63.0, 62.8, 0, 46.5

In the sections, ``.venv/bin/python -m aloe_sizer check coupling --preset`` on ``signoff extract signoff/scf_bump.toml scf_section1 scf_section2`` at commit 973fa91 (from ``make views checks``) passes. The couplings of p1e and p1eb are the same in both sections:

.. list-table::
   :header-rows: 1

   * - Net (aF)
     - x
     - b
     - c
     - At 0852eb0: x, b, c
   * - p1e
     - 177.2
     - 40.2
     - 39.9
     - 159.3, 0, 0
   * - p1eb
     - 176.4
     - 41.0
     - 39.3
     - 79.0, 40.8, 39.3

The section's own wiring adds about 1.7 aF from p1eb to b, which one cell for S2 and S5 can't match on both b and c. The ``on`` foot therefore leaves p1e between the two, 0.8 aF under p1eb on b and 0.6 aF over it on c. The predicted error at out is +0.123 mV at din = +0.8 V and -0.176 mV at din = -0.8 V (+0.105 mV and -0.193 mV at 0852eb0).

``signoff sim signoff/scf_bump.toml section_release section_cancel -j 4 --samples 0`` on the extracted sections at commit 973fa91 gives the release error of every corner, with the figures at 0852eb0 in parentheses. The columns are din +0.8 V at duties of 45 % and 55 %, then din -0.8 V at the same duties.

.. list-table::
   :header-rows: 1

   * - Row (mV)
     - Corner
     - +0.8 V, 45 %
     - +0.8 V, 55 %
     - -0.8 V, 45 %
     - -0.8 V, 55 %
   * - ``section1_release``
     - tt
     - -2.36 (-4.64)
     - -2.36 (-4.63)
     - -2.60 (-4.86)
     - -2.59 (-4.84)
   * - 
     - ss_hot
     - +1.89 (+0.09)
     - +1.39 (-0.40)
     - +1.67 (-0.12)
     - +1.17 (-0.62)
   * - 
     - ss_cold
     - -1.90 (-3.76)
     - -1.94 (-3.80)
     - -2.05 (-3.90)
     - -2.06 (-3.90)
   * - 
     - ff_cold
     - -2.49 (-5.27)
     - -2.51 (-5.34)
     - -2.90 (-5.80)
     - -2.96 (-5.83)
   * - 
     - ff_hot
     - +2.99 (+0.28)
     - +2.42 (-0.30)
     - +2.41 (-0.42)
     - +1.73 (-1.16)
   * - ``out_release``
     - tt
     - +1.90 (+4.17)
     - +1.92 (+4.19)
     - +2.59 (+4.81)
     - +2.59 (+4.81)
   * - 
     - ss_hot
     - -2.46 (-0.68)
     - -1.95 (-0.17)
     - -1.67 (+0.11)
     - -1.16 (+0.61)
   * - 
     - ss_cold
     - +1.69 (+3.53)
     - +1.74 (+3.58)
     - +2.05 (+3.88)
     - +2.03 (+3.85)
   * - 
     - ff_cold
     - +1.73 (+4.44)
     - +1.71 (+4.46)
     - +2.32 (+5.34)
     - +2.33 (+5.32)
   * - 
     - ff_hot
     - -3.95 (-1.29)
     - -3.26 (-0.60)
     - -3.02 (-0.33)
     - -2.36 (+0.57)

Section 1 moves by +2.2 mV to +2.9 mV at every corner, as expected from the p1eb charge on b over CR2. The worst section 1 figure falls from 5.83 mV (ff_cold) to 2.99 mV (ff_hot) and the worst at out from 5.34 mV to 3.95 mV, but both rows still miss their bounds of 0.7 mV and 2.0 mV (``aloe:section:release``). At the hot corners the old offset had partly cancelled the leakage term, so those corners are now worse. The cancellation rows of the same run hold: ``preset_cancelled_sign1`` is 0.049 mV against its bound of 0.3 mV, ``preset_sign1_hand`` is 1.058 and ``preset_prediction`` is 1.048.

A finger moves the charge that its cell puts on x by its capacitance times the swing. ``signoff sim signoff/scf_bump.toml switch_xd -j 4`` gives the charge into x of the ``scf_xswitch_s2`` pair and of its switch alone at commit 973fa91, with the figures at 0852eb0 in parentheses. The balanced pair now injects about what ``scf_xswitch_top`` does (-0.020 fC at tt). At tt the pair moved by +0.127 fC, and by hand 40 aF less difference on x at 3.3 V gives +0.132 fC. The switch alone gained 0.156 fC, and 48.8 aF more from ``onb`` to x gives 0.161 fC. The rows of ``scf_xswitch_top`` and ``scf_xswitch_hold``, and the on-resistance and leakage rows, are unchanged. Every row is a stretch row without a limit.

.. list-table::
   :header-rows: 1

   * - Charge into x (fC)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Pair
     - -0.020 (-0.147)
     - -0.005 (-0.116)
     - -0.008 (-0.124)
     - -0.020 (-0.159)
     - -0.013 (-0.142)
   * - Pair, far end on vcm
     - -0.024 (-0.151)
     - -0.020 (-0.136)
     - -0.010 (-0.125)
     - -0.027 (-0.166)
     - -0.046 (-0.185)
   * - Switch alone
     - 1.193 (1.037)
     - 1.584 (1.445)
     - 0.930 (0.788)
     - 1.349 (1.179)
     - 2.013 (1.848)

The gate of ``scf_xswitch`` (S4, S7) still reaches x and y with 39.3 aF each, and the section balances it with p2 (Couplings to the summing node in "scf_section1 and scf_section2"). The table under Characterisation is from an earlier run and was not repeated at every figure.

Characterisation
----------------

Every figure below comes from one sign-off run, ``signoff run signoff/scf_bump.toml`` at commit 2f93f72 ("Switch symbols"), on the netlists that signoff extracted from the layouts, at the five corners of the specification. Each figure is a stretch row of signoff/scf_bump.toml, so it is printed and gates nothing.

The benches are benches/switch_tgate.sp, benches/switch_x.sp and benches/switch_xd.sp:

- The on-resistance is 10 mV over the current through the closed switch. The transmission gate is swept from vdd/2 - 1.25 V to vdd/2 + 1.25 V in 10 mV steps and the worst value is reported. The x-side switches are measured at vcm = vdd/2.
- The injected charge is the charge that enters the 100 fF capacitor on x (on a for the gate) when the switch opens at vcm with 1 ns edges. The far end has another 100 fF, or sits on vcm where stated. Each sampled node is tied to vcm only through 1 TOhm. At ss_hot and ff_hot the junction leakage therefore holds the nodes far from vcm before the edge, and the hot-corner charges are not those of a switch opening at vcm. For a dummied cell, the pair opens the switch and closes the dummy together, and the switch alone is the same cell with the dummy's gate held at vdd.
- The leakage is the current into both ends of the open switch, each held at vcm. It is positive into the nodes, so the nfet junction of the gate gives a negative figure. ngspice adds gmin across every junction, which is 1.65 pA at vcm with the default, so the benches set gmin to 1e-16 S.

Transmission gate ``scf_tgate``:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Worst on-resistance from vdd/2 - 1.25 V to vdd/2 + 1.25 V (kOhm)
     - 13.9
     - 21.3
     - 25.3
     - 8.92
     - 11.1
   * - Charge into a (fC)
     - -0.656
     - -1.72
     - -0.620
     - -0.749
     - -2.21
   * - Leakage (pA)
     - -2.5e-4
     - -12.6
     - -6.9e-6
     - -3.5e-6
     - -12.6

x-side switch ``scf_xswitch``:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - On-resistance at vcm (kOhm)
     - 31.2
     - 46.2
     - 85.7
     - 19.5
     - 22.1
   * - Charge into x (fC)
     - 1.05
     - 1.14
     - 0.800
     - 1.20
     - 1.55
   * - Leakage (pA)
     - 3.5e-4
     - 0.594
     - 3.0e-4
     - 3.6e-4
     - 0.594

Dummied switch ``scf_xswitch_s2``. ``scf_xswitch_top`` has the same sizes, and in this run, before the node trims, its rows agreed with these to three digits at every corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - On-resistance at vcm (kOhm)
     - 31.2
     - 46.2
     - 85.7
     - 19.5
     - 22.1
   * - Charge into x, pair, y on 100 fF (fC)
     - -0.091
     - -0.066
     - -0.073
     - -0.098
     - -0.079
   * - Charge into x, switch alone, y on 100 fF (fC)
     - 1.04
     - 1.45
     - 0.788
     - 1.18
     - 1.85
   * - Charge into x, pair, y on vcm (fC)
     - -0.095
     - -0.085
     - -0.075
     - -0.105
     - -0.120
   * - Charge into x, switch alone, y on vcm (fC)
     - 1.03
     - 0.940
     - 0.787
     - 1.17
     - 1.32
   * - Leakage (pA)
     - 7.0e-4
     - 1.56
     - 6.0e-4
     - 7.2e-4
     - 1.56

Dummied switch ``scf_xswitch_hold``:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - On-resistance at vcm (kOhm)
     - 26.4
     - 38.7
     - 76.5
     - 16.6
     - 18.6
   * - Charge into x, pair, y on 100 fF (fC)
     - 0.249
     - 0.437
     - 0.183
     - 0.288
     - 0.560
   * - Charge into x, switch alone, y on 100 fF (fC)
     - 1.23
     - 1.76
     - 0.938
     - 1.40
     - 2.24
   * - Charge into x, pair, y on vcm (fC)
     - 0.243
     - 0.225
     - 0.181
     - 0.279
     - 0.317
   * - Charge into x, switch alone, y on vcm (fC)
     - 1.23
     - 1.12
     - 0.936
     - 1.39
     - 1.57
   * - Leakage (pA)
     - 7.1e-4
     - 1.66
     - 6.0e-4
     - 7.3e-4
     - 1.66

The slowest switch is at ss_cold, where the x-side pfet reaches 85.7 kOhm, 9 ns with 100 fF. The transmission gate leaks 12.6 pA at 125 C and the plain x-side pfet 0.59 pA, as in the study (12.8 pA and 0.6 pA).

Charge and the dummies
----------------------

With equal capacitors on both ends, half the channel charge and the whole overlap charge of the gate swing reach x. For ``scf_xswitch`` at tt the kit's model card gives toxe = 11.75 nm (2.94 fF/um2) and cgso = 0.194 fF/um, and the closed switch has a threshold of 1.22 V at vcm, so the overdrive is 0.43 V. The channel charge of the 1 um by 0.5 um gate is then 0.63 fC and the overlap charge 0.64 fC, which gives 0.96 fC at x. The schematic gives 0.93 fC at tt, and the extracted cell 1.05 fC, the difference being the wiring between onb and x. tests/test_switches.py makes this comparison on the schematic within 15 %.

The dummy of ``scf_xswitch_s2`` leaves -0.09 fC of the 1.04 fC of the switch alone at tt after extraction (-0.02 fC of 0.92 fC on the schematic), whether y is on a capacitor or on vcm.

The dummy of ``scf_xswitch_hold`` does not cancel its switch in this bench. With 1 ns edges and 100 fF on x, about half the hold's charge reaches x even when y is on vcm, and the W 0.42 dummy leaves 0.18 fC to 0.32 fC at x after extraction (0.24 fC at tt). The study saw only 36 % to 38 % of the hold's charge reach x in the section, and matched the W 1.2 hold with the W 0.42 dummy there. The test of the hold's cancellation in tests/test_switches.py is therefore marked as an expected failure. Its width is set in the sections' release runs instead (Width of the x hold's dummy).

Width of the x hold's dummy
---------------------------

The hold opens at the end of the preset, when x sees only CR1 and CR2, so the charge that its dummy leaves on x is most of the schematic release error at tt. The share of the hold's channel charge that reaches x changes with the corner, and no width cancels it at every corner. The dummy's width is therefore the one with the smallest largest release error at out over the five corners, both inputs (din +0.8 V and -0.8 V) and both duties (45 % and 55 %).

The sweep ran the four release runs of ``aloe-sizer evaluate`` at every corner on copies of sizes/ that differed only in MD's width, and took the fitted error at out and in section 1 from each run as the evaluate step does (20 runs per width, two at a time, at commit 2152812). A whole ``aloe-sizer evaluate sizes/scf_opamp.toml --jobs 2`` at commit d3ef470, with the dummy at 0.42 um, gives the same release errors in every case, exactly as written to its JSON. The table gives the largest error at out of each corner, in mV.

.. list-table::
   :header-rows: 1

   * - MD W (um)
     - Worst at out
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - 0.42
     - -4.103
     - +2.015
     - -0.885
     - +2.059
     - +2.235
     - -4.103
   * - 0.425
     - -4.149
     - +1.888
     - -0.946
     - +1.996
     - +2.049
     - -4.149
   * - 0.43
     - -4.426
     - +1.788
     - -1.044
     - +1.924
     - +1.857
     - -4.426
   * - 0.44
     - -4.843
     - +1.535
     - -1.181
     - +1.809
     - +1.602
     - -4.843
   * - 0.46
     - -5.026
     - +1.598
     - -1.455
     - +1.628
     - +1.253
     - -5.026
   * - 0.50
     - -6.262
     - +0.589
     - -1.996
     - +1.121
     - +0.559
     - -6.262
   * - 0.54
     - -7.313
     - -0.424
     - -2.575
     - +0.674
     - -1.258
     - -7.313
   * - 0.58
     - -8.316
     - -0.958
     - -3.106
     - +0.224
     - -2.282
     - -8.316

The worst case is ff_hot at din +0.8 V and 45 % duty at every width. Every wider dummy moves out negative at every corner, by 1.8 mV (ss_cold) to 4.6 mV (ff_hot) from 0.42 um to 0.58 um, and ff_hot is already the most negative corner at 0.42 um, because of the leakage into x that the preset's p1 misses (-4.10 mV at 45 % duty against -3.53 mV at 55 %). The widening that brings tt toward zero therefore makes ff_hot worse, and the dummy stays at the kit's least width for ``pfet_g5v0d10v5``, 0.42 um. Note that neighbouring widths scatter by up to 0.4 mV in a single case (ff_hot at 55 % duty from 0.42 um to 0.425 um), so the 0.05 mV between the two narrowest rows is not resolved, and the choice rests on the trend over the grid, about -26 mV per um at ff_hot.

At 0.42 um the largest error at out is -4.10 mV (ff_hot, din +0.8 V, 45 % duty), outside the 2 mV of the sizing bench's release_mv constraint and the 1.4 mV of the schematic line in the plan, section "Random offset and noise at release". The errors at out and in section 1 (mV) are:

.. list-table::
   :header-rows: 1

   * - Corner
     - +0.8 V, 45 %
     - +0.8 V, 55 %
     - -0.8 V, 45 %
     - -0.8 V, 55 %
   * - tt
     - +1.822 / -2.260
     - +1.814 / -2.246
     - +2.015 / -2.209
     - +2.011 / -2.213
   * - ss_hot
     - -0.885 / +0.347
     - -0.595 / +0.054
     - -0.395 / +0.437
     - +0.047 / +0.065
   * - ss_cold
     - +1.668 / -1.927
     - +1.675 / -1.932
     - +2.055 / -2.001
     - +2.059 / -2.015
   * - ff_cold
     - +1.299 / -2.010
     - +1.395 / -2.041
     - +2.060 / -2.528
     - +2.235 / -2.651
   * - ff_hot
     - -4.103 / +2.807
     - -3.525 / +2.378
     - -3.417 / +2.426
     - -3.015 / +2.042

Leakage of the dummied cells
----------------------------

The dummied cells leak 1.56 pA (``scf_xswitch_s2``) and 1.66 pA (``scf_xswitch_hold``) at 125 C after extraction, against 0.95 pA and 1.00 pA on the schematic. Magic's extraction gives the dummy, whose source and drain are both on x, the whole diffusion area of x as its source area while the switch keeps its own drain area, so the area of x is counted about 1.8 times (Magic's areas for a device whose source and drain share a net have been wrong before, RTimothyEdwards/magic issue 237). With the dummy's own area put back by hand into the extracted netlists of that run, the switch_xd bench gives 0.95 pA and 1.00 pA at ff_hot, as the schematic does. The extracted figure is therefore high, and signoff's row keeps it.
