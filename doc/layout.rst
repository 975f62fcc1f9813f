Layout of the core
==================

The core (gulsa_core) is drawn by layout/gulsa_core.tcl in Magic from the kit's own device generators, with every wire placed by the script. ``make gds`` writes build/layout/gulsa_core.gds, ``make layout`` draws it and runs ``signoff run signoff/core.toml`` and the ac bench, and ``make layout-png`` renders doc/gulsa_core.png. The device sizes sit in one table at the top of the script and must follow build/netlist/gulsa_core.spice.

.. image:: gulsa_core.png

Floorplan
---------

The cell is 140 um wide and 148 um high (20692 um2, figure gulsa_core.area_um2 of ``signoff run signoff/core.toml``). From the bottom up it contains:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Block
     - Contents
   * - Tails
     - MTp and MTn in four rows of eight units of 8 fingers, each with its own guard ring on vss. The order p n n p p n n p turns over from row to row.
   * - Lower source straps
     - srcp and srcn on metal 3, fed by the tail drains on metal 4. They join the upper straps on metal 4 beyond both ends of the tails, and carry only the tail current.
   * - Resistor array
     - One res_high_po_1p41 array of 17 units: a dummy, RL1 to RL4, RD0 to RD7, RB1 to RB3, a dummy. The dummies have both ends on vss.
   * - Upper source straps
     - srcn next to the array and srcp above it, both 2.5 um of metal 3 under the whole pair row.
   * - Input pair
     - MIp and MIn in one row of eight units of 16 fingers in one deep n-well, with a two-finger dummy at each end.
   * - Steering
     - inp, inn and the gate buses of the switches on metal 2, then 62 columns of one switch finger with its cascode finger above it, then the cascode gate buses (vcl, gc0 to gc3).
   * - Loads
     - MPCp and MPCn, then MPp and MPn, each as four units in one n-well. MB1 and MB2 sit right of the loads in their own deep n-well.

vdd runs on a metal 4 trunk on the left edge and vss on one on the right edge. outp, outn and rb rise on metal 4 from the bottom ends of RL1, RL4 and RB1.

Matching
--------

The input pair is common-centroid and interdigitated in the order p n n p p n n p. Neighbouring units of one side share a p-well island, so the row holds five islands (p with the left dummy, n n, p p, n n, p with the right dummy), separated by n-well strips inside the deep n-well. Each island's guard ring is strapped on metal 1 to the sources of its units, and each dummy has its drain, gate and source on that ring.

The steering columns alternate between the sides in the order p n n p and so on, from MSA through ML0, MD0 up to MD3. The fingers of one switch share one drain track, so the layout has the schematic's nets.

MPp and MPn, and MPCp and MPCn, are common-centroid in the order p n n p. MB2 is drawn as two halves of two fingers on either side of MB1.

Every unit of the resistor array has the orientation that the schematic gives it. Magic names the top end of a drawn unit as its first pin, so each unit is wired with the schematic's first pin at its top. The degeneration units alternate (RD0 has srcn at its top, RD1 has srcp), and the extracted netlist keeps that order.

P-wells in the deep n-wells
---------------------------

The p-wells are the holes in the n-well inside each deep n-well, as drawn in build/layout/gulsa_core.gds. The level above models each as a junction to the deep n-well at vdd.

.. list-table::
   :header-rows: 1

   * - Net
     - Islands
     - Area (um2)
     - Perimeter (um)
   * - srcp
     - 3
     - 423.5
     - 171.0
   * - srcn
     - 2
     - 376.4
     - 143.5
   * - rb (MB2)
     - 2
     - 103.3
     - 66.9
   * - vss (MB1)
     - 1
     - 41.7
     - 31.9

Straps in series with the degeneration
--------------------------------------

Extraction gives capacitance only, so the resistance between the pair's sources and the degeneration units is estimated by hand from the drawn geometry. The kit's sheet resistances are 0.125 ohm/sq for metal 1 and metal 2 and 0.047 ohm/sq for metal 3 and metal 4. Via fields have tens of cuts and are left out.

.. list-table::
   :header-rows: 1
   :widths: 40 12 18 15 15

   * - Segment
     - Layer
     - Width x length (um)
     - Squares
     - Ohm
   * - Guard-ring bar under each pair unit, current drawn in evenly, two halves
     - metal 1
     - 0.23 x 5.4 each
     - 23.3 each
     - 0.49 a unit
   * - Source stub of a srcp unit down to its strap
     - metal 2
     - 3.0 x 4.2
     - 1.4
     - 0.17
   * - Source stub of a srcn unit down to its strap
     - metal 2
     - 3.0 x 7.2
     - 2.4
     - 0.30
   * - srcp strap from the outer and inner units to the array
     - metal 3
     - 2.5 x 47.6 and 0.6
     - 19.0 and 0.2
     - 0.90 and 0.01
   * - srcn strap from the outer and inner units to the array
     - metal 3
     - 2.5 x 31.3 and 16.9
     - 12.5 and 6.8
     - 0.59 and 0.32
   * - Spread along the strap over the array, each side
     - metal 3
     - 2.5 x 13.2, a third
     - 1.8
     - 0.08
   * - Top end of an RD unit to its strap
     - metal 2
     - 1.31 x 2.5 to 5.5
     - 1.9 to 4.2
     - 0.24 to 0.53
   * - Bottom end of an RD unit up to its strap
     - metal 3 or 4
     - 1.2 x 9.6 to 12.6
     - 8.0 to 10.5
     - 0.38 to 0.49

Each side's four units are in parallel, so a unit's own path counts a quarter, and the eight RD units divide their end connections by eight. The sum is 0.36 ohm on the srcp side, 0.39 ohm on the srcn side and 0.10 ohm at the ends of the RD units, about 0.85 ohm in series with the 147 ohm of Rdeg. At about 0.03 dB for each ohm this lowers the gain by 0.03 dB at every code. This is a hand estimate from the layout and no run contains it.

Verification
------------

``signoff run signoff/core.toml`` passes DRC (the kit's KLayout deck and Magic's full rules), LVS, extraction, the transconductance row and the planted fault, in 36 s. The extracted netlist adds 2677 fF of wiring capacitance (figure gulsa_core.wiring_fF), 141 fF of it on outp and 143 fF on outn.

The core's own bench, tb/core.sp, holds the outputs at 0.55 vdd, biases the core with the voltages that the bias cells give at tt and applies the static gate levels of code 1111. It prints the differential transconductance at 10 MHz.

.. list-table::
   :header-rows: 1

   * - Transconductance (mS)
     - tt
     - ss
     - ff
     - Limit
   * - Schematic (``signoff sim signoff/core.toml gm --schematic``)
     - 3.392
     - 2.829
     - 3.660
     - 2.5 to 4.2
   * - Extracted layout (``signoff sim signoff/core.toml gm``)
     - 3.405
     - 2.809
     - 3.685
     - 2.5 to 4.2

The ac bench of the whole circuit with the extracted core (tt) gives the same gains as the schematic within 0.005 dB, but a -3 dB bandwidth of 97.0 MHz at code 1111 and 103.9 MHz at code 0000, against 123.4 and 138.5 MHz on the schematic. The output wiring is what costs the bandwidth, so the 100 MHz rows are missed at code 1111 with this layout.

Planted fault
-------------

tests/faults/dump_cascode_gate.patch gives the dump cascodes of the heaviest segment (MCD3p, MCD3n) the gate bus gc3 in place of vcl. At code 1111 gc3 sits at vcl, so no simulation at that code sees it. LVS catches it, because vcl then lacks two gates and gc3 has two more.
