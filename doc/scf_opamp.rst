scf_opamp
=========

``scf_opamp`` is the op-amp of both filter sections. It is a two-stage Miller amplifier built only from 3.3 V devices (``nfet_g5v0d10v5`` and ``pfet_g5v0d10v5``) with a ``cap_mim_m3_1`` compensation capacitor. The first stage is an nfet pair with a pfet mirror load, and the second stage is a pfet common-source driver with an nfet current-sink load, so the output can swing close to both rails. An external current into ``ibias`` sets every current through the bias diode M8.

The sizes are hand-picked starting sizes in sizes/scf_opamp.toml. They will be replaced by the output of ``aloe-sizer size``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 3.3 V nominal
   * - vss
     - ground
     - Also the substrate tie
   * - inp
     - input
     - Non-inverting input
   * - inn
     - input
     - Inverting input
   * - out
     - output
     - Second-stage output
   * - ibias
     - input
     - Bias current into the diode M8, 0.25 uA in the benches
   * - pd
     - input
     - High for power-down, 3.3 V logic
   * - vcm
     - input
     - Mid-supply reference, to which the vcm-side store is nulled
   * - az
     - input
     - High during the nulling phase, 3.3 V logic
   * - aze
     - input
     - Early copy of az, which falls 0.2 us before it and opens the storage pfets first

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - W / L (um)
     - Units
   * - M1, M2
     - Input pair (M1 at inn, M2 at inp)
     - 4 / 2
     - 1 each
   * - M3, M4
     - Mirror load (M3 is the diode)
     - 4 / 2
     - 1 each
   * - M5
     - First-stage tail
     - 2 / 4
     - 2
   * - M6
     - Second-stage driver
     - 3.5 / 1
     - 1
   * - M7
     - Second-stage sink
     - 2 / 4
     - 4
   * - M8
     - Bias diode
     - 2 / 4
     - 1
   * - M9
     - Power-down clamp of ibias to vss
     - 1 / 1
     - 1
   * - M10, M11
     - Power-down clamps of the first-stage output and of the mirror gate to vdd
     - 1 / 0.5
     - 1 each
   * - M12, M13
     - Inverter of pd
     - 1 / 0.5 and 1 / 1
     - 1 each
   * - C1
     - Miller capacitor, top plate at the first-stage output
     - 25 / 25
     - 1
   * - M14, M15
     - Nulling pair (M14 at store_out, drain d1; M15 at store_cm, drain o1)
     - 1 / 15
     - 1 each
   * - M16
     - Nulling tail
     - 1 / 4
     - 4
   * - C2, C3
     - Stores, top plates store_out and store_cm, bottom plates on vss
     - 15.7 / 15.7
     - 1 each
   * - M17, M18
     - Storage pfets, store to middle node, gate azeb
     - 1.26 / 0.5
     - 1 each
   * - M19, M20
     - Far gates, nfet halves (mid_out to out, mid_cm to vcm), gate az
     - 1 / 1
     - 1 each
   * - M21, M22
     - Far gates, pfet halves, gate azb
     - 1 / 0.5
     - 1 each
   * - M23, M24
     - Holds of mid_out and mid_cm at vcm, gate azb
     - 0.42 / 1
     - 1 each
   * - M25 to M28
     - Inverters of az (M25, M26) and aze (M27, M28)
     - 1 / 0.5 (pfets) and 1 / 1 (nfets)
     - 1 each
   * - M29, M30
     - Dummies on store_out and store_cm, source and drain on the store, gate az
     - 0.72 / 0.5
     - 1 each

The tails M5 and M16 and the sink M7 are repeated unit instances, never one device with m=. Each tail count is even and at least two, so that it can be halved exactly.

With 0.25 uA into ibias, the tail carries 0.5 uA, the nulling tail 0.5 uA and the sink 1 uA, so the supply current is 9 times the bias current, 2.25 uA. The extracted figure is 2.205 uA at tt (table below).

Auto-zero in normal operation
-----------------------------

The op-amp cancels its own input offset through a nulling input. A small nfet pair M14 and M15 (W/L 1/15) with its own tail of four repeated units M16 feeds the first stage's outputs d1 and o1. Its transconductance is about a third to a quarter of the main pair's: the stored difference of the nulling bench on the schematic is 3.2 times the injected offset at tt and 3.6 times at ss_cold. Its gates sit on two MIM stores C2 and C3 (15.7 um square, about 0.5 pF each, bottom plates on vss).

While az is high, the section shorts the inputs (x joined to vcm), the out-side store is joined to out and the vcm-side store to vcm, and the nulling loop drives out until the first stage is balanced. The stored difference then cancels the offset of both pairs and of the mirror. When az falls the op-amp works as before, with the correction held on the stores. With a real offset the correction fails within 1 s at ss_hot and ff_hot (Hold of the stores). Enable the block again, which runs a fresh nulling, before then.

Each store is reached through a storage pfet (M17, M18, in the ordinary n-well at vdd) and a far transmission gate (M19 to M22). The middle node between them is held at vcm by M23 and M24 while the switches are open, so that the storage pfet's channel sees at most the stored correction. The storage pfets open first, on the fall of aze, and the far gates open and the holds close 0.2 us later, on the fall of az. Of three orders tried at 25 mV of either sign at every corner on the schematic, this one left the smallest residual (34 uV, against 57 uV with every switch on az and 76 uV with the far gate first).

The dummies M29 and M30 (source and drain both on the store) turn on as az falls, after the storage pfets have opened, and take up the storage pfets' channel charge, which depends on the store's voltage and so grows with the offset. An earlier form had the dummies on aze, so that they turned on while the storage pfets were turning off. On the schematic it cancelled well, but after extraction the wiring of aze coupled about 0.41 fF into each middle node, and the storage pfets, which turn off at instants that depend on each store's voltage, caught different shares of that kick: the residual with 33 mV injected grew to -0.080 mV at ss_cold (bar 0.05 mV) and the nulling range fell to 18.4 mV. Removing only that coupling from the extracted netlist took the residual back to -0.011 mV. With the dummies on az the kick arrives when both storage pfets are off, and the widths 0.63 um and 0.8 um, run on the extracted cell with 33 mV of either sign, left at worst 0.022 mV with opposite trends at ff_hot and ss_cold; 0.72 um is drawn.

Every twin is drawn alike and sees the same voltages, so that its injection and leakage are common-mode to the nulling pair. The storage pfet is sized for the out-side store about 135 mV below vcm at ss_cold with 37 mV injected, where a W/L 0.42/1 device measured 27.8 MOhm. The driver M6 is 3.5 um wide, a little below the current density of the mirror diode, which now carries the nulling current too and whose drain sits lower; 4 um and 3 um traded the systematic offset against the normal loop's phase margin on the schematic.

Four sigma of the input offset
------------------------------

Without the auto-zero the input offset with mismatch is 9.22 mV sigma at tt on the extracted netlist, from 1000 samples (``signoff sim signoff/scf_bump.toml opamp_dc --corner tt --samples 1000``, at the commit that moved the dummies to az). Earlier 200-sample draws gave 8.2 mV to 10.7 mV, and the first 16-sample row gave 4.6 mV, which was low by chance. Four sigma is therefore 37 mV, and the rows below inject 37 mV of either sign. CI's row ``opamp_offset_random`` uses 200 samples (three sigma 28.4 mV and 26.7 mV about the mean in the run below).

Offset from the Pelgrom table
-----------------------------

aloe_sizer/pelgrom_sky130.toml holds A_VT of ``nfet_g5v0d10v5`` and ``pfet_g5v0d10v5`` in mV um, fitted once to the kit's mismatch models by ``aloe-sizer pelgrom``, which wrote it and must be run again rather than the file edited (tests/test_pelgrom.py checks that a rerun gives the committed file). For each device and each of the geometries W/L 1/1, 2/2, 4/2, 4/4 and 8/4 one run at tt (section tt_mm) holds 1000 diode-connected devices, source and body on their rail, each carrying 0.125 uA for each square of W/L, the input pair's density (0.25 uA in 4/2). The table gives sigma of Vgs over the 1000 devices, the current, the count and each run's seed (1 to 10, one for each run), and A_VT fitted to sigma = A_VT / sqrt(W L) by least squares.

The kit's only random term for these devices is delvto inside its subcircuit, 8.2 mV um (nfet) and 12 mV um (pfet) times AGAUSS over sqrt(W L), and ngspice draws it once for each device instance, so one run of many devices is many samples. Two decks of the same seed take the same sequence of draws, so every deck takes its own seed. With 1000 nfets W/L 4/2 in one deck at seeds 1, 2, 3 and 17, sigma of Vgs within each run was 2.76 mV to 2.91 mV (8.2 mV over sqrt 8 is 2.90 mV), and the devices' Vgs correlated within 0.021 between any two seeds (one standard error is 0.032). tests/test_pelgrom.py repeats these checks. The fit gives about the card's slope for the nfet and 2 % more for the pfet, whose Vgs moves a little more than its delvto.

.. list-table::
   :header-rows: 1

   * - Device
     - Fitted A_VT (mV um)
     - sigma of Vgs at 1/1, 2/2, 4/2, 4/4, 8/4 (mV)
   * - nfet_g5v0d10v5
     - 8.142
     - 8.191, 4.073, 2.755, 2.006, 1.443
   * - pfet_g5v0d10v5
     - 12.290
     - 12.340, 6.106, 4.308, 3.009, 2.194

The op-amp's input-referred offset from its pair and mirror is sigma^2 = 2 A_n^2/(W1 L1) + 2 A_p^2/(W3 L3) (gm3/gm1)^2 (``pelgrom.offset_sigma_mv``), with gm of M1 and M3 from an operating point at tt. The nulling pair, the tail and the second stage are left out. On the schematic, with gm1 = 4.872 uS and gm3 = 6.401 uS (M3 also carries the nulling current), it predicts 9.04 mV, so four sigma is 36.2 mV. A fixed-seed Monte Carlo of 64 op-amps on the schematic at tt, without the auto-zero and with the stores held at vcm as in benches/opamp_dc.sp (two decks of 32 op-amps, seeds 1 and 2), gives 8.36 mV, so the prediction lies 8 % above it; the test's bar is 25 %. The extracted netlist's 9.22 mV over 1000 samples (above) lies 2 % from the prediction. The figures come from ``aloe-sizer pelgrom`` and ``pytest tests/test_pelgrom.py -s`` at commit 24cb4d6.

Figures of the auto-zero
------------------------

Every figure below comes from ``signoff sim signoff/scf_bump.toml BENCH -j 1 --samples 0`` with the benches listed below, on the netlist extracted from the layout of commit 9411002 (out's trunk east of the input pair and the vcm shield), at the five corners of the specification. The hold time was run at commit 42020eb, which draws the same layout. The bias current is 0.25 uA from an ideal source, and out carries 5 pF.

- benches/opamp_az.sp: a nulling phase of 44 us (the shortest phase at 45 % duty), then a unity-gain buffer at vcm; the residual is out - vcm 100 us after the switches open. The settling is the residual after 44 us minus that after a 300 us phase.
- benches/opamp_azloop.py: the nulling loop, frozen in the nulling phase, broken at the gate of M14 by an AC source.
- benches/opamp_azhold.sp: after the nulling, the op-amp drives a gain of -1 through two 2 pF capacitors, out swings 1 V around vcm at 100 Hz for two periods, and the buffer's residual is read again 20 ms after the first reading.
- benches/opamp_azdrift.sp: the buffer runs on for 1 s; the hold time is the first time after the first reading at which the residual has moved by 1 mV.
- benches/opamp_azrange.py: the nulling bench at offsets found by bisection to 0.5 mV, up to 100 mV of each sign; the range is the smaller of the two largest offsets that leave at most 0.05 mV.

.. list-table::
   :header-rows: 1

   * - Row
     - Bar
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Residual, no offset (mV)
     - within 0.25
     - -0.0001
     - -0.0002
     - 0.0001
     - -0.0005
     - -0.0030
   * - Residual, +37 mV injected (mV)
     - within 0.05
     - -0.012
     - -0.009
     - -0.003
     - -0.012
     - -0.015
   * - Residual, -37 mV injected (mV)
     - within 0.05
     - -0.001
     - -0.003
     - -0.022
     - -0.001
     - 0.002
   * - Nulling settled in 44 us, worst of 0 and 37 mV of either sign (mV)
     - within 0.05
     - below 0.0001
     - below 0.0001
     - below 0.0001
     - below 0.0001
     - below 0.0001
   * - Nulling loop's phase margin, no offset (deg)
     - at least 55
     - 59.6
     - 63.4
     - 60.5
     - 55.2
     - 56.7
   * - Nulling loop's phase margin, +37 mV (deg)
     - at least 55
     - 61.2
     - 64.3
     - 64.9
     - 57.6
     - 57.4
   * - Nulling loop's phase margin, -37 mV (deg)
     - at least 55
     - 61.2
     - 64.2
     - 50.1 (missed)
     - 57.7
     - 57.6
   * - Change of the residual over 20 ms, out swinging (mV)
     - within 0.1
     - not run
     - -0.026
     - not run
     - not run
     - -0.049
   * - Hold time to 1 mV, no mismatch (ms, capped at 1000)
     - none
     - 1000
     - 1000
     - 1000
     - 1000
     - 405
   * - Nulling range (mV, capped at 100)
     - at least 37
     - 100
     - 100
     - 52.7
     - 89.5
     - 96.9

With mismatch, 16 samples at tt give a residual of -0.038 mV to +0.055 mV at three sigma about the mean (row ``opamp_az_residual_random``, bar 0.25 mV, from ``signoff run signoff/scf_bump.toml`` at the commit that moved the dummies to az, not run again on the redrawn layout).

The hold time is simulated up to 1 s, so 1000 ms means that the residual moved by less than 1 mV in the whole run; the figure is capped there. The hold rows run at the hot corners only, where the junctions leak most.

The nulling loop misses its margin at ss_cold with -37 mV injected: 50.1 degrees against 55. There the out-side store sits about 135 mV below vcm. The AC run shows the phase falling from -117 degrees at 100 kHz to -185 degrees at 400 kHz, steeper than one pole, and the crossover near 140 kHz. Three changes were run on the extracted netlist at -33 mV (52.95 degrees there): storage pfets 2.0 um wide (+0.8 degrees), far gates 2 um wide as well (+1.1 degrees), and the nulling pair 20 um long, which lowers the crossover to 120 kHz (-1.0 degrees). A 3 pF load in place of 5 pF gave +4.9 degrees, so the output pole takes a large share. The row stays a listed miss with its figure (``aloe:cell:opamp_autozero``) until the sizing step resizes the second stage; the earlier schematic attempts (nulling pair 6 um to 20 um long, stores 17 um and 17.5 um, the storage pfet widened, the far gates widened, M6 3 um to 4 um) all stayed between 51 and 54.7 degrees at -33 mV.

Hold of the stores
------------------

The kit's junction leakage has no mismatch and does not vary with reverse bias, so the simulated hold shows only the common-mode droop of the stores, never their differential leakage. The differential leakage is not simulated. The common-mode droop still moves the residual, because the two stores' capacitances differ after extraction: store_cm has 42.75 fF of wiring capacitance and store_out 41.68 fF, 1.07 fF apart, mostly to vss (a Magic extraction of the drawn cell with signoff's settings, outside CI). With equal leakage, the smaller store moves faster. In an extracted hold run at ff_hot (dummies then on aze), setting both stores' wiring capacitance alike turned the 20 ms change from -0.055 mV to +0.012 mV, and giving the dummies their drawn junction area instead of the extracted one (``aloe:extraction:dummy_diffusion``) halved it to -0.029 mV. The same difference sets the hold time of 405 ms at ff_hot.

The hold times of the table are measured without mismatch, where the stores hold almost no difference and nothing returns as they droop. With a real offset both stores droop towards vdd until they clamp there, the stored difference collapses, and the op-amp's whole offset returns. A run outside CI on the extracted op-amp with mismatch samples (nulled for 44 us, then a buffer at vcm for 1 s) showed this at ss_hot and ff_hot, and no such loss at tt.

Auto-zero in power-down
-----------------------

In power-down M9 pulls ibias to vss, which also turns off the nulling tail M16, so the nulling input draws no current. The stores keep whatever charge they hold and droop towards vdd through the storage pfets' junctions, so the section's start-up runs a fresh nulling in its preset after every power-down. The switches follow az and aze, which the sequencer is to hold low in power-down (``aloe:cell:sequencer``, not built yet).

Power-down
----------

When pd is high, M9 pulls ibias to vss, which turns off the bias diode, the tail, the sink and the nulling tail M16. M10 and M11 pull the first-stage output and the mirror gate to vdd, which turns off the mirror and the driver M6. No gate is left floating, and out is not driven. Every nfet that holds off the supply in power-down (M5, M7, M8, M9 and M13) has L = 1 um or more, because an nfet of L = 0.5 um leaks about 1.2 nA per um of width at ff, 125 C and 3.6 V. The sizes reader refuses a shorter length for these devices.

The bias source must also stop in power-down. In the benches it is an ideal current source, which the ``aloe:cell:bias`` item replaces with the block's own reference.

Layout
------

layout/scf_opamp.tcl draws the cell with the kit's device generators, from the parameters that ``aloe-sizer apply`` writes into build/layout/scf_opamp_sizes.tcl. The script stops with an error when a size is missing or out of range, and never draws with default sizes.

The cell is drawn in five rows of transistors with the Miller capacitor above them and the stores below, from the bottom:

- The nulling pair M14 and M15 as a crossed quad in one row, so that each device's halves sit on both sides of the other's.
- The nulling tail units M16.
- The sinks M7 on both sides of the bias diode M8, with the clamp M9.
- The input pair as ABBA fingers in one diffusion (d1, tail, o1, tail, d1), with the tail units of M5 split on both sides, and M13.
- The mirror as ABBA fingers (d1, vdd, o1, vdd, d1), the clamps M10 and M11, M12 and the driver M6 in fingers of the mirror's height.

Below the rows the two stores lie side by side, their plates level and their bottom-plate columns joined on the mirror axis. Each store's switches (M29 and M17 next to the capacitor, then M23 and M19, then M21) form one block, drawn once for the out side and placed as its mirror image for the vcm side, so that the twins are mirrored. The stores' wiring still differs by 1.07 fF (Hold of the stores). The inverters of az and aze sit between the blocks, and one bus below them carries vss, vdd, vcm, azeb, azb, az, aze and out to both blocks. out runs down the mirror axis between the plates, so that both stores see it alike.

Each row sits inside the generators' guard rings, joined into one ring, with nfet rings tied to vss and the n-well taps to vdd. Short wires run in local interconnect and metal 1, channel tracks in metal 2, and longer trunks in metal 3. The out net reaches the capacitor's metal 3 bottom plate, and the first-stage output reaches its top plate through metal 4. Every port is labelled on metal in the top cell. The cell is 35.12 um by 98.57 um, 3462 um2.

Where M1 and M2 (or M3 and M4) have unequal sizes, the generator draws each half as a separate device, still in ABBA order.

In the extracted netlist, inn couples 1.18 fF to ibias and inp only 0.30 fF, because the inn track runs next to the ibias track in one channel. The systematic offset after extraction (below) stays within the stretch bar.

Keeping out away from inn
~~~~~~~~~~~~~~~~~~~~~~~~~

In a section inn is the summing node x. In the preset's last p1 out moves by up to 0.8 V while x sums only CR1 and CR2 (about 107 fF), so every 0.1 fF from out to inn moves the preset by about 0.75 mV (the plan, section "The preset's summing node"). The layout keeps out away from inn in two ways:

- out's metal 3 trunk rises from the sinks' track to the Miller capacitor's bottom plate east of the input pair, under the capacitor's edge. Only its leg from the sinks' track down to the stores runs on the mirror axis, below the input pair's row. The generator stops with an error when the capacitor is too narrow to keep the trunk at least 1 um east of the input pair.
- The first strip track of the channel above the input pair is a shield on vcm across the whole channel, between the gate tracks of the input pair's row (ibias, pd, inn, inp) and the mirror row's strip tracks (pdb, out, vdd, o1, d1). vcm reaches it on a metal 3 trunk inside vdd's and on a metal 2 path beside vdd's under the store_cm plate.

The shield is on vcm and not on vss, because x follows vcm, so a move of vcm before the release puts no charge on x through the shield.

The table gives inn's wiring capacitance to every net of the op-amp that moves in the preset's last p1, from ``signoff extract signoff/scf_bump.toml scf_opamp`` at commit 9411002. The moves come from the deck of the release bench at tt (din = +0.8 V, 45 % duty) on the sections extracted at commit 2152812, run with the op-amp's inner nodes written out, between the opening of the x hold and the end of the last p1. The other inner nets (store_out, store_cm, mid_out, mid_cm, null_tail and pdb) move by less than 0.2 mV. az, aze and their complements switch before the x hold opens, and inn has no extracted capacitance to them.

.. list-table::
   :header-rows: 1

   * - Net
     - Move in section 1 (mV)
     - Move in section 2 (mV)
     - Wiring capacitance to inn (fF)
   * - out
     - -402
     - +797
     - 0.008
   * - o1
     - +1.0
     - -6.7
     - 0.166
   * - d1
     - +1.3
     - +1.3
     - 0.449
   * - tail
     - -1.4
     - -1.3
     - 0.299

Before this layout out's trunk ran up the mirror axis between inn's gates and across inn's track, and inn coupled 0.230 fF to out (the same command at commit 2152812). The new path of the trunk brings the coupling down, and the shield keeps the mirror row's strip tracks, out's among them, from running beside inn's gate tracks in any track order. The shield adds 0.25 fF from inn to vcm, and inn's coupling to vdd falls from 0.11 fF to 0.02 fF. In the sections extracted at commit 9411002, x couples 0.031 fF to vo in scf_section1 and 0.034 fF in scf_section2, against 0.417 fF and 0.420 fF at commit 2152812 (both from ``signoff extract signoff/scf_bump.toml scf_section1 scf_section2``).


Characterisation
----------------

Every figure below comes from the same runs as the auto-zero figures (benches ``opamp_ac`` and ``opamp_dc`` at commit 9411002), on the extracted netlist at the five corners. benches/opamp_ac.sp measures the open-loop gain at 1 Hz with the loop closed at DC through 1 TOhm and a feedback factor of 0.5 from two 2 pF capacitors, and the loop gain of the same network with a 3 pF load, broken by a series source at the output. benches/opamp_dc.sp measures the offset of a unity-gain buffer at vdd/2 with the stores held at vcm, and the supply currents of an enabled and a powered-down op-amp.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bar
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Open-loop DC gain (dB)
     - at least 80
     - 86.9
     - 83.2
     - 89.2
     - 89.3
     - 83.6
   * - Phase margin, series source at out (deg)
     - at least 55
     - 62.1
     - 65.3
     - 61.8
     - 58.4
     - 62.0
   * - Loop unity-gain frequency, series source at out (kHz)
     - none
     - 247
     - 171
     - 276
     - 347
     - 214
   * - Systematic input offset (mV)
     - within 0.3
     - 0.079
     - 0.047
     - 0.006
     - 0.124
     - 0.227
   * - Supply current, enabled (uA)
     - none
     - 2.205
     - 2.185
     - 2.138
     - 2.240
     - 2.264
   * - Supply current, power-down (nA)
     - none
     - 0.075
     - 0.245
     - 0.066
     - 0.081
     - 0.417

The bars are the plan's op-amp bounds, entered as stretch rows of signoff/scf_bump.toml, so they are printed and do not gate the sign-off. The worst corner is ss_hot for gain (83.2 dB), ff_cold for phase margin (58.4 degrees) and ff_hot for offset (0.23 mV). The phase margin and unity-gain frequency come from a series source at out, which overstates the margin, because the second stage's output impedance is not small against the 3 pF load. Broken at the gates of the input pair instead, as benches/section_loop.py breaks the sections' loops, the same network fails the 55-degree bar at ff_cold (a run outside CI on the extracted op-amp).

As a hand check of the unity-gain frequency, each input device carries 0.25 uA in moderate inversion, which gives a transconductance of about 5 uS. With the Miller capacitor at about 1.27 pF (625 um2 at 2 fF/um2 plus the perimeter) and a feedback factor of 0.5, the loop crosses unity near 310 kHz. The simulated 247 kHz at tt is within 25 % of this, and the feedback factor falls a little below 0.5 with the input capacitance. The nulling loop's crossover is checked the same way in tests/test_azbenches.py: gm of M14 over 2 pi C1 gives 190 kHz at tt on the schematic against 173 kHz from benches/opamp_azloop.py.

Tests
-----

tests/test_autozero.py widens one storage pfet to twice its width, in both orders, and compares the residual's change on the schematic at tt with a hand calculation of the extra channel and overlap charge on the store, scaled by the ratio of transconductances (hand -0.694 mV and +0.694 mV against -0.709 mV and +0.709 mV at the commit that moved the dummies to az). tests/test_azbenches.py checks the range script's bisection (just past the bar, the smaller sign in both orders, the cap, nothing cancelling), its deck against signoff's run of the nulling bench at 20 mV, the loop script's gate split and its crossover against the hand figure above, and the hold-time deck with a stand-in op-amp: a drift of 0.99 mV and 1.01 mV in the second, a faster drift, an excursion during the nulling that must not count, and a missing op-amp, which must fail.

tests/test_pelgrom.py checks the Pelgrom fit on synthetic samples of a known coefficient, refuses a missing or garbled table, reruns ``aloe-sizer pelgrom`` against the committed table, checks that each device instance takes its own draw, and compares the table's offset sigma with the 64-sample Monte Carlo of the schematic op-amp within 25 % (section "Offset from the Pelgrom table").
