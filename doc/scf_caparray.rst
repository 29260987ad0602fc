scf_caparray1 and scf_caparray2
===============================

Each first-order section keeps its four capacitors in one array of equal ``cap_mim_m3_1`` units of 8 um by 8 um (133.26 fF at the kit's nominal coefficients): C1 from vi to t1, C2 from vo to t2, CR1 from a to b and CR2 from d to c. ``scf_caparray1`` holds section 1 (C1 = C2 = 50 units, CR1 = 1, CR2 = 2) and ``scf_caparray2`` section 2 (C1 = C2 = 50, CR1 = 4, CR2 = 2). Both cells are drawn from one schematic, xschem/scf_caparray.sch, and one generator, layout/scf_caparray.tcl, with the counts, the unit's side and the placement map of sizes/scf_caparray1.toml or sizes/scf_caparray2.toml. The side comes from ``unit_um`` in the target through sizes/scf_bump_ratios.toml, and the generator takes every pitch and shift from it, so a new side needs only ``make derive place views``.

In normal operation the section's switches join t1 and t2 to its summing node x, so that C1 and C2 act as one capacitor each between their driven net and x. During the fast-start preset the same top plates are switched to vcm, apart from x, while C1 tracks vi and C2 tracks vo. t1 and t2 therefore always stand at one potential, at x or at vcm.

The units are placed in common centroid. The switched units CR1 and CR2 sit in the centre row, in point-symmetric pairs about the centre cell, and a capacitor with an odd count puts its odd unit on the centre cell. C1 and C2 fill the rest of the array as a checkerboard, also in point-symmetric pairs, so that the centroid of every capacitor falls on the centre of the array. The wires of b and c leave the centre row northwards over the middle column, so the middle column, the rest of the centre row and the positions beside the switched units in the rows next to the centre row hold grounded dummies. Positions left over are grounded dummies too, and a full ring of grounded dummies surrounds the array.

Ports
-----

The ports are listed in the order of the schematic and the sign-off configuration.

.. list-table::
   :header-rows: 1

   * - Port
     - Side
     - Description
   * - vi
     - driven
     - Bottom plates of C1, the section input
   * - vo
     - driven
     - Bottom plates of C2, the op-amp output
   * - t1
     - x side
     - Top plates of C1, joined to x in normal operation and held at vcm in the preset
   * - t2
     - x side
     - Top plates of C2, joined to x in normal operation and held at vcm in the preset
   * - a
     - driven
     - Bottom plates of CR1, switched between vi and vcm
   * - b
     - x side
     - Top plates of CR1, switched between x and vcm
   * - c
     - x side
     - Top plates of CR2, switched between x and vcm
   * - d
     - driven
     - Bottom plates of CR2, switched between vo and vcm
   * - vss
     - ground
     - Both plates of every dummy, and the substrate tie

Placement map
-------------

You write both maps with ``aloe-sizer place`` (or ``make place``) from the unit counts in sizes/scf_bump_ratios.toml. The map lists the rows from north to south, with A for C1, B for C2, R for CR1, S for CR2 and D for a dummy. The map of section 1 is:

.. code-block:: text

   DDDDDDDDDDD
   DABABDBADDD
   DBABADABABD
   DABABDBABAD
   DBABADABABD
   DABABDBABAD
   DBABADABABD
   DABDDDDDBAD
   DDDSDRDSDDD
   DABDDDDDBAD
   DBABADABABD
   DABABDBABAD
   DBABADABABD
   DABABDBABAD
   DBABADABABD
   DDDABDBABAD
   DDDDDDDDDDD

In the centre row, every run of switched units of one capacitor has a dummy on its west and on its east side, so that no other net faces its plates across a column gap, and every other position is a dummy. The middle column holds dummies in every row but the centre row, and the rows beside the centre row hold dummies from the first to the last switched unit. The centre row of section 2 is DDDSDRRDRRDSDDD, in an array of 15 by 13 positions with the ring. The grid is the smallest one of odd rows and columns that holds C1 and C2 besides these dummies, with at least one column on either side of the switched units for the wires of t1 and t2. Spare positions are taken from the outermost pairs and never from the rows beside the centre row outside the switched units' columns.

``place`` refuses a count that is not a whole number of at least 1, more than one capacitor with an odd count, and an array that needs more than 19 by 19 positions with its ring. The sizes reader refuses a map whose letter counts differ from the device counts, whose outer ring is not all dummies, or that holds an unknown letter. The generator refuses a map with a unit other than a dummy in the middle column off the centre row.

Plates and wiring
-----------------

Terminal c0 of the kit's ``cap_mim_m3_1`` is the top plate (capm, joined to metal 4 by the MIM contact) and c1 the bottom plate (metal 3). The schematic's netlist and Magic's extraction both list the top plate first. Every top plate faces t1, t2, b or c and every bottom plate faces vi, vo, a or d, as the section "Sections" of aloe-sizer architecture orients them against parasitics.

The driven-side nets leave the array on the west side and reach their ports at the south edge, and the x-side nets leave on the north side. The two never run side by side:

- Each bottom plate drops through a via2, between its MIM and the kit's via3 column, onto a metal 2 track under its row. The tracks run west under the dummy ring to metal 3 trunks for vi, vo, a and d outside the ring, which run south to the ports. Every row other than the centre row has four tracks: vi and vo 0.5 um either side of the row's centre line, and a track of vss 1 um either side. In the extraction a track 1 um off the centre line couples to the wires of b and c where it passes under the middle column, and one 0.5 um off does not. The centre row carries a and d 1 um either side of its centre line, with a track of vss 2 um either side, so a and d never pass under another row. The vss tracks end on a substrate tap ring around the array.
- Each gap between two rows holds one metal 4 strap, on t1 and t2 in turn outwards from the centre row, with t1 just south of it and t2 just north. Every row therefore has a strap of each net beside it, and C1 and C2 stay two separate networks in the checkerboard. Each top plate of C1 and C2 reaches the strap of its own net across one gap and covers the edge of its bottom plate on the other gap with its own metal 4.
- A metal 5 plane on t1 covers the south half of the array and one on t2 the north half. t1 goes north on a metal 5 wire in the first column inside the ring and t2 in the last, and every strap takes a via4 to the plane or the wire of its net. The wiring of t1 is the mirror image of that of t2 about the centre of the array, so that both nets see about the same wiring capacitance.
- Each run of switched units joins its top plates on metal 4 just north of the plates, across the whole width of the run. b and c go north on two metal 5 wires over the middle column, c 1.6 um west and b 1.6 um east of its centre, through one slot of the t2 plane. A run on the middle column takes its via4 to its wire directly. The other runs of a net join on a metal 4 lane north of the centre row, the lane of b nearest the row, and the lane takes a via4 to the wire of its net. The lanes keep 2 um from the runs, because nearer the lane of c couples to the bottom plates of CR1 below it.
- Every dummy ties its top plate to its bottom plate with metal 4, and the ring's bottom plates form one metal 3 ring on vss. The dummies of the centre row, and in every other row the dummies around the middle column, are covered in metal 4 on vss that reaches over the column gaps on both sides, so that the wires and lanes of b and c do not see the metal 2 tracks in the gaps.

The rows beside the centre row are moved out by the same distance on both sides, which keeps the centroids in place and leaves room north of the centre row for the runs, the lanes and the strap of t2: 5.1 um in ``scf_caparray1``, with one lane, and 6.6 um in ``scf_caparray2``, with two (at least 2.4 um). The pitch is the unit's side plus the room for its vias and the 1.34 um that the kit requires from a MIM to foreign metal 3. The generator reports 11.10 um by 9.60 um with 8 um units in ``make views`` at commit dd3ff55 (8.10 um by 6.60 um with 5 um units). The shifts do not depend on the side, because the runs, the lanes and the strap take the same room north of the centre row.

The metal 4 on vss sits between b or c and the bottom plates only, inside the array, which has no vcm port. b and c already faced several fF of vss in the array before it was added (2.95 fF and 9.74 fF in ``scf_caparray1``, 6.94 fF and 10.67 fF in ``scf_caparray2``, from ``signoff extract signoff/scf_bump.toml scf_caparray1 scf_caparray2`` at commit 2152812), and vss does not move during the preset.

The placement and the shields are there for the preset. During the preset's last p1 the top plates of C1 and C2 sit on vcm, so b and c are summed with CR1 and CR2 alone, while vo (and in section 2 also vi) moves. Any capacitance from vi or vo to b or c then moves the preset by its share of CR2, as the plan explains in section "The preset's summing node". In the layout at commit 2152812 the wires of b and c rose over the C1 and C2 units above each run, and vi and vo to b and c lay between 0.11 fF and 0.26 fF in both arrays.

Layout figures
--------------

These figures come from ``signoff run signoff/scf_bump.toml -j 8`` and ``make views checks`` (which runs ``signoff extract signoff/scf_bump.toml`` on both arrays and both sections) at commit dd3ff55, with 8 um units. Both cells passed drc in both decks, lvs with sizes (187 and 195 devices and 9 ports, in the configured port order) and pex, and so did both sections. The figures in parentheses are those of the 5 um units from the same commands at commit ec5e0e2, whose generator is the one used here. The outline is the bounding box of the top cell in the run's GDS, and the area is signoff's figure. The 5 um outlines are Magic's own report, which is 0.06 um narrower (126.39 um and 170.79 um wide at commit dd3ff55). The wiring capacitance of t1 and of t2 is the sum of every extracted wiring capacitance on that net, t1 to t2 included.

.. list-table::
   :header-rows: 1

   * - Figure
     - scf_caparray1
     - scf_caparray2
   * - Outline (um)
     - 126.45 by 176.80 (93.39 by 125.80)
     - 170.85 by 141.40 (125.79 by 102.40)
   * - Area (um2)
     - 22,356 (11,756)
     - 24,158 (12,887)
   * - Wiring capacitance (fF)
     - 2,592.3 (1,487.8)
     - 2,742.5 (1,578.2)
   * - Wiring capacitance of t1 (fF)
     - 1,019.0 (534.9)
     - 1,070.6 (565.3)
   * - Wiring capacitance of t2 (fF)
     - 1,006.0 (526.3)
     - 1,063.5 (560.7)
   * - t1 to t2 (fF)
     - 372.3 (196.7)
     - 382.2 (203.2)
   * - b to vss (fF)
     - 17.73 (11.81)
     - 17.19 (11.75)
   * - c to vss (fF)
     - 21.10 (14.28)
     - 18.61 (12.84)

The extracted netlist, build/extracted/CELL.spice, keeps the port names as net names and has no other nets. Each unit is an instance of ``sky130_fd_pr__cap_mim_m3_1`` with its top plate first, the dummies included with both plates on vss, and the wiring capacitances stand as lines ``Cw<n> NET1 NET2 FARADS`` between ports. The capacitances between a driven-side and an x-side net outside C1 and C2, as the extraction at commit dd3ff55 gave them (fF), are below, with those of the 5 um units at commit ec5e0e2 in brackets. A pair that the extraction leaves out is given as 0.

.. list-table::
   :header-rows: 1

   * - Nets
     - scf_caparray1
     - scf_caparray2
   * - a to b
     - 6.705 (3.077)
     - 27.347 (12.256)
   * - d to c
     - 13.338 (5.916)
     - 13.334 (5.914)
   * - vi to b
     - 0 (0)
     - 0 (0)
   * - vi to c
     - 0 (0)
     - 0 (0)
   * - vo to b
     - 0 (0)
     - 0 (0)
   * - vo to c
     - 0 (0)
     - 0 (0)
   * - a to c
     - 0.0214 (0.0177)
     - 0.0261 (0.0185)
   * - d to b
     - 0 (0)
     - 0.0100 (0.0123)
   * - a to t1
     - 0.0163 (0.0148)
     - 0.0422 (0.0377)
   * - a to t2
     - 0.0027 (0.0019)
     - 0.0066 (0.0046)
   * - d to t1
     - 0.0323 (0.0288)
     - 0.0213 (0.0191)
   * - d to t2
     - 0.0060 (0.0044)
     - 0.0036 (0.0026)

Note that a to b and d to c lie across the switched capacitors' own plates, in parallel with CR1 and CR2. Most of them is each unit's top-plate metal 4 over its own bottom plate, which every C1 and C2 unit carries too (vi to t1 is 365.1 fF over the 50 units of C1 in ``scf_caparray1``, 168.8 fF with 5 um units). With 5 um units the metal 4 that joins each run across the north edge of its plates added 0.3 fF to 0.4 fF to each of these four figures, which was not measured again. a to c and d to b are charged in p1 and emptied in p2 like CR1 and CR2, in normal operation and in the preset alike, so they move the ratios and not the preset. The couplings of a and d to t1 and t2 act as further CR1 and CR2 in normal operation only, because t1 and t2 sit on vcm during the preset, so they are kept small as well. Every pair stays below the 0.5 fF that finding S7 of the Design review of the scf_bump plan sets, the largest being a to t1 at 0.042 fF in ``scf_caparray2``. The larger units leave every pair within 0.01 fF of its 5 um figure, because the wiring near the switched units' plates is the same.

In the checkerboard each bottom plate of C1 also faces top plates of C2, and each bottom plate of C2 those of C1. vi to t2 is 59.8 fF in ``scf_caparray1`` and 61.5 fF in ``scf_caparray2``, and vo to t1 is 56.9 fF and 59.5 fF (41.2 fF, 42.3 fF, 39.2 fF and 41.0 fF with 5 um units). Because t1 and t2 always stand at one potential, this wiring is charged and emptied like C1 and C2 themselves. ``aloe-sizer check coupling`` therefore prints it as part of C1 and C2 and does not hold it to the 0.5 fF, and ``aloe-sizer check ratios`` counts it into C1 and C2 with every other capacitance from their driven plates to the x side. The ratios check (``make check-ratios`` at commit dd3ff55) gave these deviations from the unit counts (%), with those of the 5 um units in brackets:

.. list-table::
   :header-rows: 1

   * - Ratio
     - Section 1
     - Section 2
   * - CR1/C1
     - -1.236 (-1.895)
     - -1.212 (-2.041)
   * - CR2/C2
     - -1.280 (-2.137)
     - -1.343 (-2.244)
   * - C1/C2
     - -0.004 (-0.006)
     - -0.010 (-0.020)

The extracted cascade lies +0.0266 dB from the drawn units at 20 Hz, its worst check frequency, within the 0.1 dB bound (+0.0539 dB with 5 um units). The wiring of b and c grows more slowly than the units, so the ratios lie nearer their counts.

Building
--------

``make views`` writes the sized schematic copies and the layout parameters with ``aloe-sizer apply``, netlists both schematics and runs the generator once for each cell, with the cell's name in CELL. The generator stops with an error when the units differ in size, when the map is missing or disagrees with the counts, when the unit leaves no room for a via, when a top plate has no strap of its net beside it, when the middle column holds a unit other than a dummy off the centre row, when the middle column lies within two columns of the wire of t1 or t2, when the runs and lanes of b and c leave no room for the strap north of the centre row, or when a run would have to cross the lane of the other net, and never draws a default array.
