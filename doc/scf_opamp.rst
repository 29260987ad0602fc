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
     - 8 / 1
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

The tail M5 and the sink M7 are repeated unit instances, never one device with m=. The tail count is even and at least two, so that it can be halved exactly.

With 0.25 uA into ibias, the tail carries 0.5 uA and the sink 1 uA, so the supply current is 7 times the bias current, 1.75 uA. The simulated figure is 1.761 uA at tt.

Auto-zero
---------

The op-amp cancels its own input offset through a nulling input. A small nfet pair M14 and M15 (W/L 1/15, about a fifth of the main pair's transconductance, 0.196 to 0.237 over the corners) with its own tail of two repeated units M16 feeds the first stage's outputs d1 and o1. Its gates sit on two MIM stores C2 and C3 (15.7 um square, about 0.5 pF each, bottom plates on vss). While az is high, the inputs are shorted by the section (x joined to vcm), the out-side store is joined to out and the vcm-side store to vcm, and the nulling loop drives out until the first stage is balanced. The stored difference then cancels the offset of both pairs and of the mirror.

Each store is reached through a storage pfet (M17, M18, W/L 0.7/0.5, in the ordinary n-well at vdd) and a far transmission gate (M19 to M22). The middle node between them is held at vcm by M23 and M24 while the switches are open, so that the channel of the storage pfet sees at most the stored correction. The storage pfets open first, on the fall of aze, and the far gates open and the holds close 0.2 us later, on the fall of az. Of three orders tried at 25 mV of either sign at every corner, this one left the smallest residual in schematic runs of the nulling bench (34 uV, against 57 uV with every switch on az and 76 uV with the far gate first). Every twin is drawn alike and sees the same voltages, so that its injection and leakage are common-mode to the nulling pair. The storage pfet is sized for the vo-side store 125 mV to 145 mV below vcm at ss_cold, where a W/L 0.42/1 device measured 27.8 MOhm and left the loop 10 degrees of phase margin. The driver M6 was narrowed from 8 um to 5 um to keep the current density of the mirror diode, which now carries the nulling current too. The layout draws the nulling pair in ABBA order and the out-side store with its switches as the mirror image of the vcm-side one.

The figures below come from ``signoff run signoff/scf_bump.toml`` at the commit that added the auto-zero rows, on the extracted netlist at the five corners. The nulling phase lasts 44 us (the shortest phase at 45 % duty) and the residual is read 100 us after it, with the op-amp as a unity-gain buffer at vcm (benches/opamp_az.sp). The loop margin comes from an AC run with the loop broken at the gate of M14 (benches/opamp_azloop.py).

.. list-table::
   :header-rows: 1

   * - Row
     - Bar
     - Worst figure
   * - Residual offset, no offset injected
     - 0.25 mV
     - -0.0053 mV at ff_hot
   * - Residual offset with mismatch, 16 samples at tt, three sigma
     - 0.25 mV
     - 0.049 mV
   * - Residual offset with 25 mV of either sign injected
     - 0.05 mV
     - -0.041 mV at ff_hot (+25 mV)
   * - Nulling settled in 44 us, against a 300 us phase
     - 0.05 mV
     - below 0.0001 mV at every corner
   * - Phase margin of the nulling loop, 0 and 25 mV of either sign
     - 55 degrees
     - 61.8 degrees at ss_cold (-25 mV)

The hold of the stores over the start-up bench's 20 ms, the hold time and the largest offset that the nulling cancels are not measured yet (``aloe:cell:opamp_autozero``). The kit's junction leakage has no mismatch and does not vary with reverse bias, so a simulated hold can show only the common-mode droop of the stores, never their differential leakage.

With the nulling input, the enabled current is 1.946 uA to 2.019 uA over the corners (1.984 uA at tt), the gain at least 85.6 dB (ss_hot), the normal loop's phase margin at least 60.3 degrees (ff_cold) and the systematic offset at most 0.261 mV (ff_hot), from the same run. The Characterisation section below gives the op-amp before the nulling input was added.

Power-down
----------

When pd is high, M9 pulls ibias to vss, which turns off the bias diode, the tail, the sink and the nulling tail M16. M10 and M11 pull the first-stage output and the mirror gate to vdd, which turns off the mirror and the driver M6. No gate is left floating, and out is not driven. Every nfet that holds off the supply in power-down (M5, M7, M8, M9 and M13) has L = 1 um or more, because an nfet of L = 0.5 um leaks about 1.2 nA per um of width at ff, 125 C and 3.6 V. The sizes reader refuses a shorter length for these devices.

The bias source must also stop in power-down. In the benches it is an ideal current source, which the ``aloe:cell:bias`` item replaces with the block's own reference.

Layout
------

layout/scf_opamp.tcl draws the cell with the kit's device generators, from the parameters that ``aloe-sizer apply`` writes into build/layout/scf_opamp_sizes.tcl. The script stops with an error when a size is missing or out of range, and never draws with default sizes.

The cell is drawn in three rows of transistors with the Miller capacitor above them:

- The bottom nfet row holds the sinks M7 on both sides of the bias diode M8, with the clamp M9.
- The middle nfet row holds the input pair as ABBA fingers in one diffusion (d1, tail, o1, tail, d1), with the tail units of M5 split on both sides, and M13.
- The top pfet row holds the mirror as ABBA fingers (d1, vdd, o1, vdd, d1), the clamps M10 and M11, M12 and the driver M6.

Each row sits inside the generators' guard rings, joined into one ring, with nfet rings tied to vss and the n-well taps to vdd. Short wires run in local interconnect and metal 1, channel tracks in metal 2, and longer trunks in metal 3. The out net reaches the capacitor's metal 3 bottom plate, and the first-stage output reaches its top plate through metal 4. Every port is labelled on metal in the top cell.

Where M1 and M2 (or M3 and M4) have unequal sizes, the generator draws each half as a separate device, still in ABBA order.

In the extracted netlist, inn couples 1.09 fF to ibias and inp only 0.38 fF, because the inn track runs next to the ibias track in one channel. The systematic offset after extraction (below) stays within the stretch bar.

Characterisation
----------------

Every figure below comes from one sign-off run, ``signoff run signoff/scf_bump.toml`` at commit 42c4889 ("Magic generator for scf_opamp"), on the netlist extracted by signoff from the layout (154.7 fF of wiring capacitance) at the five corners of the specification. The bias current is 0.25 uA from an ideal source.

benches/opamp_ac.sp measures the open-loop gain at 1 Hz with the loop closed at DC through 1 TOhm and a feedback factor of 0.5 from two 2 pF capacitors, and the loop gain of the same network with a 3 pF load, broken by a series source at the output. benches/opamp_dc.sp measures the offset of a unity-gain buffer at vdd/2 and the supply currents of an enabled and a powered-down op-amp.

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
     - 92.6
     - 88.9
     - 94.9
     - 95.1
     - 89.4
   * - Phase margin (deg)
     - at least 55
     - 65.6
     - 68.1
     - 66.1
     - 62.6
     - 64.7
   * - Loop unity-gain frequency (kHz)
     - none
     - 253
     - 174
     - 283
     - 359
     - 219
   * - Systematic input offset (mV)
     - within 0.3
     - 0.074
     - 0.106
     - 0.034
     - 0.078
     - 0.173
   * - Supply current, enabled (uA)
     - none
     - 1.761
     - 1.761
     - 1.750
     - 1.763
     - 1.772
   * - Supply current, power-down (nA)
     - none
     - 0.030
     - 0.114
     - 0.026
     - 0.032
     - 0.177

The bars are the plan's op-amp bounds, entered as stretch rows of signoff/scf_bump.toml, so they are printed and do not gate the sign-off. The worst corner is ss_hot for gain (88.9 dB), ff_cold for phase margin (62.6 degrees) and ff_hot for offset (0.17 mV).

As a hand check of the unity-gain frequency, each input device carries 0.25 uA in moderate inversion, which gives a transconductance of about 5 uS. With the Miller capacitor at about 1.27 pF (625 um2 at 2 fF/um2 plus the perimeter) and a feedback factor of 0.5, the loop crosses unity near 310 kHz. The simulated 253 kHz at tt is within 20 % of this, and the feedback factor falls a little below 0.5 with the input capacitance.

Random offset
-------------

With mismatch, 16 samples at tt on the extracted netlist give an input offset of plus or minus 13.8 mV at three sigma (a sigma of 4.6 mV). The same bench on the schematic gave 18 mV at three sigma. This is far larger than the systematic offset, and it matters for the fast start of the filter: at release each section's output can step by twice its op-amp's offset. The start-up bench with mismatch samples is not built yet, so this is an open item (``aloe:study:startup_offset``). Either the release must cancel the offset or the input pair and mirror must grow to about 20 times their area for 1 mV of sigma.
