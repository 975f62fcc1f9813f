Layout of the core
==================

The core (gulsa_core) is drawn by layout/gulsa_core.tcl in Magic from the kit's own device generators, with every wire placed by the script. ``make gds`` writes build/layout/gulsa_core.gds, ``make layout`` draws it and runs ``signoff run signoff/core.toml`` and the ac bench, and ``make layout-png`` renders doc/gulsa_core.png. The device sizes and the cascode model sit at the top of the script and must follow build/netlist/gulsa_core.spice.

.. image:: gulsa_core.png

Floorplan
---------

The cell is 155.2 um wide and 225.8 um high (35008 um2, figure gulsa_core.area_um2 of ``signoff run signoff/core.toml`` on revision f25fa76). From the bottom up it contains:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Block
     - Contents
   * - Tails
     - MTp and MTn in eight rows of eight units of 6 fingers (L 1.1 um), each with its own guard ring on vss. The order p n n p p n n p turns over from row to row.
   * - Lower source straps
     - srcp and srcn on metal 3, fed by the tail drains on metal 4. They join the upper straps on metal 4 near both ends of the straps, clear of rb, and carry only the tail current.
   * - Resistor array
     - One res_high_po_1p41 array of 17 units: a dummy, RL1 to RL4, RD0 to RD7, RB1 to RB3, a dummy. The dummies have both ends on vss.
   * - Upper source straps
     - srcn next to the array and srcp above it, both 2.5 um of metal 3 under the whole pair row.
   * - Input pair
     - MIp and MIn in one row of eight units of 16 fingers in one deep n-well, with a two-finger dummy at each end.
   * - Bleeds
     - MBLp and MBLn in four rows of four units of 8 fingers (3 um by 3 um) in one n-well on vdd, which keeps 4.6 um from the pair's deep n-well. Each unit has its own guard ring, tied to its sources and to a metal 1 vdd line under its row. The gates take vbl on metal 1 over each row, and these lines are joined on metal 2 at the left end of the rows, where the port vbl is placed.
   * - Steering
     - The gate buses of the switches on metal 2, the switch row, the cascode row above it and the cascode gate buses (vcl, gc0 to gc3).
   * - Loads
     - MPCp and MPCn right above the cascode gate buses, then MPp and MPn, each as four units of 6 fingers in one n-well. MB1 and MB2 sit right of the loads in their own deep n-well.

vdd runs on a metal 4 trunk on the left edge and vss on one on the right edge. rb leaves RB1 on metal 4, turns right under the pair, rises beside the bleed rows and the steering array and turns back left to MB2.

The drain bar of each bleed unit rises on its own 0.8 um column of metal 3 to the snp or snn track over the switches, beside the risers of the pair. The four units of one column rise 6 um apart, so each column passes over the units above its own without a contact. No bleed riser crosses an output net.

The steering array has one column for each single-finger device and one double column for each pair of fingers. A pair shares its drain diffusion in the switch and in the cascode, so the junction areas on outp, outn and the switch drains are those that the schematic assumes. The load columns (MSA, ML0 to ML3 and their cascodes) fill the middle 46 um, and the dump columns take both ends.

Output wiring
-------------

outp and outn each have one 0.5 um metal 2 track over the load cascodes and nowhere else. outn runs near the bottom of the cascode diffusion and outp near its top, 7.5 um apart, with the vdd track of the dump cascodes between them. Each MPC unit has its own drain bar on metal 2 along the bottom of its diffusion, and drops to its track on metal 3. RL1 and RL4 reach the tracks on 0.5 um of metal 4. Apart from the vdd track, 3.1 um away, no wire runs along these nets.

Metal 1 covers a drain or source contact only where a track takes it off. This holds for the cascode drains, the switch and cascode sources, the drains of MPC and MP and the sources of MPC (a 3 um patch in the middle of the finger). The full contact stays on local interconnect, and the sources of MP, the pair and the tails keep metal 1 over their whole length. The resistance that this adds sits at the drains and sources of cascodes (the switches are cascodes of the pair too) and at the drains of the loads, where it changes no current ratio.

The source of each MPC unit rises on metal 3 to the drain bar of the MP unit above it. The two p units at the ends of the rows are joined on metal 2 between the rows, and the two n units in the middle share their bars.

Matching
--------

The input pair is common-centroid and interdigitated in the order p n n p n p p n, which maps onto itself when turned by 180 degrees with p and n exchanged. Neighbouring units of one side share a p-well island, so the row holds six islands (p with the left dummy, n n, p, n, p p, n with the right dummy), separated by n-well strips inside the deep n-well. Each island's guard ring is strapped on metal 1 to the sources of its units, and each dummy has its drain, gate and source on that ring. The two sides get three islands each, of the same sizes.

The steering groups are placed from the middle out, the p and n groups of one finger pair on mirrored columns, and the side on the left alternates from group to group.

MPp and MPn, and MPCp and MPCn, are common-centroid in the order p n n p. MB2 is drawn as two halves of two fingers on either side of MB1.

MBLp and MBLn are common-centroid in two dimensions. The outer rows have the order p n n p and the inner rows n p p n, so both sides have the same centroid in x and in y. Like the loads, the bleed rows have no dummies.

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
     - 444.6
     - 177.7
   * - srcn
     - 3
     - 444.6
     - 177.7
   * - rb (MB2)
     - 2
     - 125.5
     - 75.7
   * - vss (MB1)
     - 1
     - 49.7
     - 36.1

Straps in series with the degeneration
--------------------------------------

Extraction gives capacitance only, so the resistance between the pair's sources and the degeneration units is estimated by hand from the drawn geometry. The kit's sheet resistances are 0.125 ohm/sq for metal 1 and metal 2 and 0.047 ohm/sq for metal 3 and metal 4. Via fields have tens of cuts and are left out. Each segment is weighted by the square of the share of the signal current that it carries, so a path that one of four units uses alone counts a sixteenth.

.. list-table::
   :header-rows: 1
   :widths: 40 12 18 15 15

   * - Segment
     - Layer
     - Length (um)
     - Ohm
     - Weighted (ohm)
   * - Guard-ring bar under a pair unit, current drawn in evenly, both sides of the stub
     - metal 1
     - 5.6 each side, 0.23 wide
     - 0.51 (0.7 for the two middle units, whose stubs sit off centre)
     - 0.14 a side
   * - Source stub of a srcp unit down to its strap
     - metal 2
     - 4.2, 3.0 wide
     - 0.17
     - 0.04
   * - Source stub of a srcn unit down to its strap
     - metal 2
     - 7.2, 3.0 wide
     - 0.30
     - 0.08
   * - Strap from the units to the array, each side
     - metal 3
     - 48.4 and 16.0 at a quarter of the current, 5.9 and 20.3 at half
     - 0.91, 0.30, 0.11 and 0.38
     - 0.20 a side
   * - Spread along the strap over the array, each side
     - metal 3
     - 13.2, a third
     - 0.08
     - 0.16 for both
   * - Ends of the RD units to their straps
     - metal 2, 3 or 4
     - 2.5 to 12.6
     - 0.6 to 1.0 a unit
     - 0.10

The pair, the straps and the resistor array lie below the bleed rows and the steering row, so they did not move when the bleed rows were added. The sum is about 1.1 ohm in series with the 150 ohm of Rdeg (eight units of 1199 ohm in parallel at tt). At about 0.03 dB for each ohm this lowers the gain by 0.03 dB at every code. The metal 4 from RL1 and RL4 to the output tracks (104.5 and 98.5 um, 0.5 um wide, which pass the bleed rows) adds 9.8 and 9.3 ohm to the 2398 ohm of RL on each side, which raises the gain by 0.035 dB. These are hand estimates from the layout, and no run contains them.

Verification
------------

``signoff run signoff/core.toml`` passes DRC (the kit's KLayout deck and Magic's full rules), LVS, extraction, the transconductance row and the planted fault. The extracted netlist adds 3583 fF of wiring capacitance (figure gulsa_core.wiring_fF of the same run on revision f25fa76). The nets of the signal path carry (sums of the capacitors on each net in build/extracted/gulsa_core.spice):

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
     - Largest parts (fF)
   * - outp
     - 52.7
     - xp 10.4, vcp 7.0, vss 6.4, vdd 4.9
   * - outn
     - 58.6
     - xn 10.4, vcp 7.0, vss 6.5, vdd 5.1
   * - xp
     - 66.3
     - vdd 26.5, vgp 17.4, outp 10.4, vcp 10.2
   * - xn
     - 62.0
     - vdd 23.8, vgp 17.3, outn 10.4, vcp 9.2
   * - snp
     - 270.9
     - snn 40.1, vbl 38.0, vss 30.1, srcp 28.9
   * - snn
     - 270.8
     - snp 40.1, vbl 36.9, vss 30.6, srcn 28.8
   * - vbl
     - 298.9
     - vdd 213.7, snp 38.0, snn 36.9, vss 6.2

Most of what is left on the outputs lies inside the devices, between the local interconnect of the drain contacts and the neighbouring sources and gates of MPC and the load cascodes.

The core's own bench, tb/core.sp, holds the outputs at vocm (23/40 of the supply), biases the core with the voltages that the bias cells give at tt, feeds vbl from a 7/192 tail copy and a five-finger bleed diode, which sets each bleed at 7/15 of its tail, near the 47 % that gulsa_bias gives at tt, and applies the static gate levels of code 1111. It prints the differential transconductance at 10 MHz.

.. list-table::
   :header-rows: 1

   * - Transconductance (mS)
     - tt
     - ss
     - ff
     - Limit
   * - Schematic (``signoff sim signoff/core.toml gm --schematic``, revision 6e9b5d6)
     - 3.356
     - 2.700
     - 3.778
     - 2.5 to 4.2
   * - Extracted layout (``signoff run signoff/core.toml``, revision 6e9b5d6)
     - 3.368
     - 2.677
     - 3.806
     - 2.5 to 4.2

The ac bench of the whole circuit was run with the extracted core (``signoff sim signoff/gulsa.toml ac --samples 0``, whose gulsa_core entry names build/layout/gulsa_core.gds) and with the schematic core (the same command with ``--schematic``), both without mismatch, on revision f25fa76 (the extracted figures are those of its clean-clone sign-off run). Gains are at 10 MHz.

.. list-table::
   :header-rows: 1

   * - Code
     - Corner
     - Gain, schematic (dB)
     - Gain, extracted (dB)
     - Bandwidth, schematic (MHz)
     - Bandwidth, extracted (MHz)
   * - 0000
     - tt
     - -0.049
     - -0.036
     - 155.2
     - 138.9
   * - 0001
     - tt
     - 5.964
     - 5.976
     - 154.4
     - 138.3
   * - 0011
     - tt
     - 11.971
     - 11.983
     - 153.0
     - 137.2
   * - 0111
     - tt
     - 17.970
     - 17.982
     - 150.0
     - 134.9
   * - 1111
     - tt
     - 23.949
     - 23.963
     - 144.1
     - 130.5
   * - 0000
     - ss
     - 0.062
     - 0.073
     - 138.6
     - 124.3
   * - 0001
     - ss
     - 6.074
     - 6.085
     - 138.1
     - 123.9
   * - 0011
     - ss
     - 12.087
     - 12.098
     - 137.2
     - 123.3
   * - 0111
     - ss
     - 18.086
     - 18.098
     - 135.3
     - 121.9
   * - 1111
     - ss
     - 24.057
     - 24.070
     - 131.3
     - 119.0
   * - 0000
     - ff
     - -0.061
     - -0.049
     - 178.3
     - 159.3
   * - 0001
     - ff
     - 5.951
     - 5.964
     - 177.1
     - 158.3
   * - 0011
     - ff
     - 11.953
     - 11.965
     - 174.8
     - 156.5
   * - 0111
     - ff
     - 17.950
     - 17.962
     - 170.3
     - 153.0
   * - 1111
     - ff
     - 23.940
     - 23.953
     - 161.3
     - 146.0

The extraction costs 7.7 to 9.5 % of the bandwidth and moves the gain by at most 0.02 dB.

Planted fault
-------------

tests/faults/dump_cascode_gate.patch gives the dump cascodes of the heaviest segment (MCD3p, MCD3n) the gate bus gc3 in place of vcl. At code 1111 gc3 sits at vcl, so no simulation at that code sees it. LVS catches it, because vcl then lacks two gates and gc3 has two more.
