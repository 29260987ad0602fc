Sizing bench
============

``aloe-sizer evaluate`` simulates the two filter sections at schematic level at every corner of the specification and judges the sizing constraints of the plan. It takes the op-amp's sizes file and reads the switch sizes beside it (scf_tgate, scf_xswitch, scf_xswitch_s2, scf_xswitch_hold and scf_xswitch_top), writes each device's width, length and unit count into the section netlists that xschem wrote to build/xschem, and runs every deck through spicelib's batch runner. The Optuna study of the sizing step will call the same code once per trial.

::

    make netlists
    aloe-sizer evaluate sizes/scf_opamp.toml
    aloe-sizer evaluate sizes/scf_opamp.toml --corners tt,ss_cold --jobs 4

The command prints its progress, then a table of the constraints by corner, in which ``*`` marks the worst corner of each row, and writes every figure as JSON (evaluation.json in the run folder, or ``--json PATH``). Each evaluation takes a new run folder under build/evaluate (``--folder`` names one), and every ngspice run has its own folder in it, so evaluations started together never share files.

Runs
----

Every corner is loaded as signoff loads it: the kit's section of the corner's process from sky130.lib.spice, with the corner's resistor and capacitor files swapped in, because the kit's ss and ff sections carry nominal passives (finding S4). The circuits are those of the section benches in benches/, so that the figures can be compared with ``signoff sim --schematic``.

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - Analysis
     - Gives
   * - step
     - benches/section_settle.sp, both sections from one 1 V step at the start of p1, 45 % duty
     - tran to 247 us, 50 ns maximum step
     - settle time of each section, supply current over the period before the step
   * - release (four)
     - benches/section_release.sp at din = +0.8 V and -0.8 V, 45 % and 55 % duty
     - tran of the preset, its release and 30 periods, reltol 1e-5, 0.5 us maximum step
     - release error of section 1 and of out, settled offset at out
   * - loop
     - each section with its switches frozen in p1, the preset's p1 and the nulling phase (aloe_sizer/loops.py, shared with benches/section_loop.py)
     - ac, 0.1 Hz to 100 MHz
     - loop gain, phase margin and crossover of six loops, open-loop gain at 1 Hz in p1
   * - dc
     - the op-amp as a buffer, and a second op-amp on 3.0 V held at each output level by a unity loop
     - op, then ac at 1 Hz at 59 output levels
     - systematic offset, gm of M1 and M3 for the offset sigma, gain along the output range
   * - nulling (two)
     - benches/opamp_az.sp with four sigma of offset of either sign in series with inp
     - tran of a 44 us and of a 300 us nulling
     - residual after the nulling and its settling

The dc run at tt comes first, because the offset sigma that it gives sets the offset of the nulling runs at every corner. The sigma comes from the Pelgrom table (doc/scf_opamp.rst, Offset from the Pelgrom table) with the transconductances of the pair and the mirror at tt. A whole evaluation is 45 runs at five corners, nine at one.

Constraints
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - Bound
     - How it is measured
   * - settle_us
     - at most 35 us
     - Time until vo stays within 1 mV of its end-of-phase value after the step, the slower section. A step more than 2 % from the ideal one reads 50 us.
   * - release_mv
     - within 2 mV
     - Largest error at out of the end-of-p1 samples after release against the settled value, worst of din and duty. (A + B n) p^n + C is fitted to the first 30 samples with p = C2/(C2 + CR2) from the ratios, and the largest of (A + B n) p^n over 200 periods is taken, because an error that steps both sections alike peaks about 24 periods after release.
   * - settled_offset_mv
     - within 10 mV
     - The fitted settled value C at out less vdd/2 and the cascade's DC gain times din, worst of din. The bound is the specification's offset row. At 125 C it holds the leakage term into x.
   * - pm_deg
     - at least 55 degrees
     - Phase margin of the worst of the six frozen loops.
   * - gain_db
     - at least 80 dB
     - -v(vo)/v(x gate) at 1 Hz with the section frozen in p1, the lower section.
   * - offset_mv
     - within 0.3 mV
     - out less vcm of the op-amp as a buffer with its stores at vcm.
   * - nulling_residual_mv
     - within 0.05 mV
     - Output error after a 44 us nulling with four sigma of offset injected, either sign. This is the nulling range's bound, so it holds when the range covers four sigma.
   * - nulling_settle_mv
     - within 0.05 mV
     - The residual after 44 us less the residual after a 300 us nulling.
   * - swing_v
     - at least 1.25 V
     - The smaller excursion from 1.5 V at a 3.0 V supply over which the op-amp's open-loop gain at 1 Hz stays above 60 dB. At 60 dB a 1.25 V output in a loop of feedback factor 0.5 lies about 2.5 mV from its ideal value.

The objective is idd_ua, the supply current of both sections with their bias sources, averaged over one clock period with the input at vdd/2, at its highest corner. A margin is the distance inside the bound, and the worst corner of a row is the one with the least margin.

A run that crashes, reports an ngspice error, stops at its limit of time points (twenty times the points of its maximum step, through ``stop after``), lacks a vector or writes a raw file that can't be read fails the whole evaluation. The command then exits with status 1 and its reason, and its JSON holds ``"feasible": false`` and the reason, never a figure. A missing ngspice, a missing or garbled sizes or ratios file and a missing section netlist fail in the same way.

spicelib on this machine
------------------------

The runner uses spicelib 1.6.4 with ngspice 45. spicelib's ngspice class sets the compatibility mode kiltpsa, so the runner sets hsa, as the kit's spinit and signoff do, and the run's log shows it. spicelib runs ``ngspice -b -r FILE``, under which ngspice refuses ``.meas`` in the netlist and writes no raw file for a control block. Every deck therefore ends in a control block that writes the vectors it needs after each analysis to raw files of its own (``write``), which spicelib's RawRead reads. The decks are written whole and never edited through SpiceEditor, which refuses element names that begin with a lower-case letter. One ngspice thread runs for each run (``set num_threads=1`` and OMP_NUM_THREADS), and ``--jobs`` runs at a time, the number of cores by default.

Hand-picked sizes
-----------------

The table below is the output of ``aloe-sizer evaluate sizes/scf_opamp.toml --jobs 4`` on this machine, held to four cores, at the commit that tightened the tolerance of the dc run (the one that added the comparisons with the op-amp benches).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - Worst
     - Margin
   * - settle_us
     - 14.43
     - 16.49
     - 15.59
     - 12.76
     - 13.25
     - ss_hot
     - 18.51
   * - release_mv
     - 2.015
     - -0.885
     - 2.059
     - 2.235
     - -4.103
     - ff_hot
     - -2.103 (misses)
   * - settled_offset_mv
     - -0.691
     - 3.572
     - 0.233
     - -1.381
     - 3.537
     - ss_hot
     - 6.428
   * - pm_deg
     - 50.81
     - 53.35
     - 54.80
     - 48.01
     - 51.27
     - ff_cold
     - -6.99 (misses)
   * - gain_db
     - 86.65
     - 82.15
     - 86.16
     - 88.86
     - 83.81
     - ss_hot
     - 2.15
   * - offset_mv
     - 0.073
     - 0.059
     - 0.011
     - 0.116
     - 0.208
     - ff_hot
     - 0.093
   * - nulling_residual_mv
     - -0.0131
     - -0.0082
     - -0.0097
     - -0.0141
     - -0.0134
     - ff_cold
     - 0.036
   * - nulling_settle_mv
     - below 1e-6 at every corner
     -
     -
     -
     -
     - ff_hot
     - 0.05
   * - swing_v
     - 1.359
     - 1.315
     - 1.372
     - 1.380
     - 1.320
     - ss_hot
     - 0.065
   * - idd_ua
     - 4.406
     - 4.363
     - 4.272
     - 4.475
     - 4.520
     - ff_hot
     - (objective)

The hand-picked design misses two constraints. The release error at out reaches -4.10 mV at ff_hot (din +0.8 V) against 2 mV, and the phase margin falls to 48.0 degrees at ff_cold, in section 1's preset p1 (50.8 degrees at tt), against 55. The offset sigma from the Pelgrom table is 9.04 mV at tt, so 36.2 mV was injected in the nulling runs. The 45 runs took 97 s, and ngspice spent 367 s of CPU in them, of which 26 s (7 %) went to reading, expanding and parsing the netlist and the model cards, as ngspice's rusage reports them. Because loading is this small a share, the tool loads the kit's whole library section and no subset of it (finding M11).

The table and the paragraph above are for 5 um units. With the 8 um units that derive chose, the same command (at commit dd3ff55, held to three cores with ``--jobs 3``, 100 s) gives the hand-picked op-amp these worst corners: settle 22.45 us (ss_hot), release error 1.183 mV at out (tt), which now holds both the printed 2 mV and the plan's schematic line of 1.4 mV, settled offset 1.609 mV (ff_hot) and phase margin 40.94 degrees (ff_cold, section 1's preset p1), which misses by 14.1 degrees, because out drives 2.5 times the capacitance. Gain, offset, nulling, swing and supply do not depend on the unit and read as in the table.

Comparisons
-----------

tests/test_evaluate_runs.py runs ``aloe-sizer evaluate`` at tt, as CI does, and compares it with the section benches run by ``signoff sim --schematic`` at tt without mismatch samples. The settle times (13.93 us and 14.43 us) and the six phase margins agree to the printed digits. The release bench runs 60 periods at ngspice's default tolerance and fits them, and its figures lay within 25 % of the evaluate step's with 5 um units (section 1 -2.07 mV against -2.26 mV at din +0.8 V and 45 % duty, at the commit that shortened the release bench). With 8 um units the errors at tt are small and out lies 28 % apart (0.951 mV from the bench against 0.686 mV at din +0.8 V and 45 %), a listed miss (``aloe:test:release_evaluate_tt``). A 200-period run at the evaluate step's own tolerance (din -0.8 V, 45 % duty) gives -2.074 mV for section 1 and 1.939 mV at out, against -2.209 mV and 2.015 mV from the fit, within the 0.2 mV that the test allows. The supply of both sections (4.406 uA against 4.410 uA), the systematic offset (0.0728 mV) and the nulling residual at four sigma (-0.0131 mV against -0.0136 mV at 37 mV) agree with the supply, op-amp and nulling benches, and the open-loop gain in section 1 (86.65 dB) equals that of the op-amp alone driven differentially. The op-amp's AC bench reads 87.34 dB, because its input common mode moves with half the output, so that comparison is a listed miss (``aloe:test:opamp_gain_common_mode``). The settled offset agrees with the offset bench at ss_hot within 25 % (3.10 mV against 2.63 mV at din +0.8 V). At tt the offset is a fraction of a millivolt and the three figures differ (the fit -0.69 mV, a 200-period run at reltol 1e-5 -0.98 mV, the bench at its default tolerance -1.27 mV), so that comparison is a listed miss (``aloe:test:settled_offset_tt``). The 30-sample fit leaves out a slow drift of out that a 200-period run still shows between periods 100 and 150 (-0.19 mV), and 60 samples bring the fitted settled value within 0.09 mV of the long run's. The drift stays (-0.14 mV) with gmin lowered from 1e-15 to 1e-18, so it is not the simulator's leakage of the stores, and its source is not found yet. The same file runs two evaluations at once and checks that their figures equal those of the lone one, and that a missing ngspice, a crashed run and a garbled sizes file fail with their reason. tests/test_evaluate.py holds the worst-corner choice, the bounds, the phase margin of a two-pole loop against its hand figure and the swing and release fits on made-up records.
