scf_caparray1 and scf_caparray2
===============================

Each first-order section keeps its four capacitors in one array of equal ``cap_mim_m3_1`` units of 5 um by 5 um: C1 from vi to x, C2 from vo to x, CR1 from a to b and CR2 from d to c. ``scf_caparray1`` holds section 1 (C1 = C2 = 50 units, CR1 = 1, CR2 = 2) and ``scf_caparray2`` section 2 (C1 = C2 = 50, CR1 = 4, CR2 = 2). Both cells are drawn from one schematic, xschem/scf_caparray.sch, and one generator, layout/scf_caparray.tcl, with the counts and the placement map of sizes/scf_caparray1.toml or sizes/scf_caparray2.toml.

The units are placed in common centroid. The switched units CR1 and CR2 sit in the centre row, in point-symmetric pairs about the centre cell, and a capacitor with an odd count puts its odd unit on the centre cell. C1 and C2 fill the rest of the array as a checkerboard, also in point-symmetric pairs, so that the centroid of every capacitor falls on the centre of the array. Positions left over are grounded dummies, and a full ring of grounded dummies surrounds the array.

Ports
-----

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
   * - x
     - x side
     - Top plates of C1 and C2, the summing node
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
   DDDABABDDDD
   DBABABABABD
   DABABABABAD
   DBABABABABD
   DABABABABAD
   DBABABABABD
   DADSDRDSDAD
   DBABABABABD
   DABABABABAD
   DBABABABABD
   DABABABABAD
   DBABABABABD
   DDDDBABADDD
   DDDDDDDDDDD

In the centre row, every run of switched units of one capacitor has a dummy on its west and on its east side, so that no other net faces its plates across a column gap. The centre row of section 2 is DADSDRRDRRDSDAD, in an array of 15 by 11 positions with the ring. The grid is the smallest one of odd rows and columns that holds the units with at least one column of C1 and C2 on either side of the centre row. Spare positions are taken from the outermost pairs and never from the centre row or the units beside it that carry x past the centre row.

``place`` refuses a count that is not a whole number of at least 1, more than one capacitor with an odd count, and an array that needs more than 19 by 19 positions with its ring. The sizes reader refuses a map whose letter counts differ from the device counts, whose outer ring is not all dummies, or that holds an unknown letter.

Plates and wiring
-----------------

Terminal c0 of the kit's ``cap_mim_m3_1`` is the top plate (capm, joined to metal 4 by the MIM contact) and c1 the bottom plate (metal 3). The schematic's netlist and Magic's extraction both list the top plate first. Every top plate faces x, b or c and every bottom plate faces vi, vo, a or d, as the section "Sections" of aloe-sizer architecture orients them against parasitics.

The driven-side nets leave the array on the west side and reach their ports at the south edge, and the x-side nets leave on the north side. The two never run side by side:

- Each bottom plate drops through a via2, between its MIM and the kit's via3 column, onto a metal 2 track under its row. The tracks run west under the dummy ring to metal 3 trunks for vi, vo, a and d outside the ring, which run south to the ports. Only the centre row carries the a and d tracks, so these never pass under another row. The vss tracks end on a substrate tap ring around the array.
- The top plates of C1 and C2 are joined on metal 4 by straps between stacked units and across the row gaps, except the gaps beside the centre row, where a strap would run along the bottom plates of the switched units. The units above and below the switched units cover their own bottom plates with metal 4 on x towards the centre row.
- Each run of switched units joins its top plates on metal 4 north of the plates and takes them north on one metal 5 wire, which crosses the array over the top plates of x. A metal 5 plane on x covers the north half of the array with a slot for each wire, so that the wires' edges see x and not the bottom plates below. Beyond the ring the wires of b and of c are joined on metal 4, and one wire of each goes on to the north edge.
- Every dummy ties its top plate to its bottom plate with metal 4, and the ring's bottom plates form one metal 3 ring on vss.

The rows beside the centre row are moved out by 1.4 um on both sides, which keeps the centroids in place and keeps the switched units' plates further from x. The pitch is 8.10 um by 6.60 um, set by the 1.34 um that the kit requires from a MIM to foreign metal 3.

Layout figures
--------------

These figures come from ``signoff run signoff/scf_bump.toml --only drc,lvs,pex`` and ``signoff extract signoff/scf_bump.toml scf_caparray1 scf_caparray2`` at commit 800b170. Both cells passed drc in both decks, lvs with sizes (165 devices and 8 ports, in the configured port order) and pex.

.. list-table::
   :header-rows: 1

   * - Figure
     - scf_caparray1
     - scf_caparray2
   * - Outline (um)
     - 93.39 by 111.20
     - 125.79 by 84.80
   * - Area (um2)
     - 10,392
     - 10,672
   * - Wiring capacitance (fF)
     - 998.9
     - 1,022.7

The extracted netlist, build/extracted/CELL.spice, keeps the port names as net names and has no other nets. Each unit is an instance of ``sky130_fd_pr__cap_mim_m3_1`` with its top plate first, the dummies included with both plates on vss, and the wiring capacitances stand as lines ``Cw<n> NET1 NET2 FARADS`` between ports. Every capacitance between a driven-side and an x-side net, and a and d to x, as the extraction gave them (fF):

.. list-table::
   :header-rows: 1

   * - Nets
     - scf_caparray1
     - scf_caparray2
   * - a to b
     - 2.757
     - 11.858
   * - d to c
     - 5.534
     - 5.534
   * - a to c
     - 0.0035
     - 0.0035
   * - d to b
     - 0.0141
     - 0.0877
   * - vi to b
     - 0.0675
     - 0.2664
   * - vi to c
     - 0.1217
     - 0.1148
   * - vo to b
     - 0.0916
     - 0.1513
   * - vo to c
     - 0.1886
     - 0.1629
   * - a to x
     - 0.0747
     - 0.1441
   * - d to x
     - 0.1045
     - 0.1118

Note that a to b and d to c lie across the switched capacitors' own plates, in parallel with CR1 and CR2. Most of them is each unit's top-plate metal 4 over its own bottom plate, which every C1 and C2 unit carries too (vi to x is 195.7 fF over the 50 units of C1 in scf_caparray1). Every other pair of a driven-side and an x-side net stays below the 0.5 fF that finding S7 of the Design review of the scf_bump plan sets, the largest being vi to b of scf_caparray2 at 0.27 fF. The a to x and d to x couplings act as further CR1 and CR2 and stay below 0.15 fF.

Building
--------

``make views`` writes the sized schematic copies and the layout parameters with ``aloe-sizer apply``, netlists both schematics and runs the generator once for each cell, with the cell's name in CELL. The generator stops with an error when the units differ in size, when the map is missing or disagrees with the counts, or when the unit leaves no room for a via, and never draws a default array.
