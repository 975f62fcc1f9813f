Design review
=============

The plan was reviewed once before design work, by reviewers who had only the specification and the plan, and a second time by reading the plan against the specification. The first whole circuit was then reviewed by reading its netlists, benches, logic, run logs and waveforms. The tables keep each finding, its severity, the fix as built and the row, bench or run that now covers it. Figures of the first two tables are from schematic runs at tt and name their bench. Figures of the third name their corner and bench, and come from the sign-off configuration, where the core is simulated from its extracted layout and every other cell from its schematic.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 7 8 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix as built
     - Covered by
   * - DR-1
     - fatal
     - Uncascoded loads leave Rout near 7 to 11 kOhm at code 1111, so the gain misses 23.48 dB and the codes spread by up to 2.5 dB.
     - Cascoded PMOS loads (L = 0.9 um source, L = 0.5 um lvt cascode) and an lvt cascode on every steering segment, switched off with its segment. Rout at code 1111 is 92 kOhm at tt and 60 kOhm at ff (ac bench, extracted core), below the planned 120 kOhm, and the gain rows hold with it.
     - rows gain_c0 to gain_c4; the ac bench prints rout_kohm
   * - DR-2
     - serious
     - Load drains at vocm and dump drains at vdd split the current unevenly at code 0000.
     - Load and dump devices each have a cascode, all with the gate vcl, and each side has its own dump cascodes. Both drains of every steering device then sit at the same voltage and move alike.
     - rows gain_c0 to gain_c3, stretch rows step_c1 to step_c4
   * - DR-3
     - serious
     - A plain common-mode loop follows the PMOS gm, which changes with the code, and loses its margin at code 0000.
     - A current-mode loop. A replica of the steered current, switched by the gain bits, and the error amplifier's current feed a cascoded PMOS diode that sets vgp for loads four times its size, so the loop gain does not follow the code. A 9.8 pF capacitor sits at the RL tap, and an integrator beside the error amplifier removes the DC error (L-1 below). Margins are 59 to 87 degrees over the five codes and three corners (loops bench).
     - rows pm_cm_c0 and pm_cm_c4; the loops bench prints all five codes
   * - DR-4
     - serious
     - A trim span that follows the constant-gm current falls below 160 mV at ss.
     - gulsa_iref, a current-mode bandgap whose current times a resistor unit is flat, sets the DAC. The span is 186.8 mV each way at tt (trim bench).
     - rows trim_up, trim_down, pm_ref, startup
   * - DR-5
     - serious
     - A trim found at code 1111 and held as a fixed voltage leaves a large offset at code 0000.
     - Superseded by R2-1 below. The trim current no longer scales with the code, and the search runs at the code in use.
     - the cal bench prints the trimmed offset at every code
   * - DR-6
     - serious
     - A search started at the supply's 90 % point runs on a bias that is still starting.
     - The logic waits for bias_ok, and rst_n is released 5 us after the supply reaches 90 %.
     - the cal and system benches release rst_n at exactly that bound; make slow-ramp powers up over 100 us at tt, ss and ff and records the offset, the clocks and the start-up in doc/slow_ramp.rst
   * - DR-7
     - serious
     - A new gain code applied at ready leaves the output invalid for several clocks.
     - The code in use is applied when calibration starts, 48 clocks before ready, and the common-mode loop crosses over at 4.7 to 6.3 MHz, so it settles well within 8 clocks.
     - row cal_clocks; the system bench measures each tone after ready
   * - DR-8
     - minor
     - A truncating search leaves up to one LSB of residual.
     - A half-LSB cell in the trim DAC is on during the search only, so the residual is within half an LSB.
     - row offset; the logic bench's cases 0.05 and 0.01 trim steps either side of each code boundary (row logic). On the model at tt the half-LSB cell is 0.513 of the mean trim step, so the 63 cases 0.01 steps above a boundary end one code higher with up to 0.51 steps of residual, and they stay in as listed misses
   * - DR-9
     - serious
     - The gain budget was held against the wrong bound and left out the tail mirror's drain-voltage error.
     - The tail reference carries its current with its drain held near the tails' drain by a replica of the input device. The gain is centred by the pair's width at a tail current of 26.7 i_b, with eight degeneration units.
     - rows gain_c0 to gain_c4
   * - DR-10
     - minor
     - The CI estimate left out the planted faults and the drawn core.
     - The one planted fault so far aims at the ac bench, which takes seconds a corner.
     - .ci/run prints its wall time

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 7 8 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix as built
     - Covered by
   * - R2-1
     - serious
     - A trim found at code 1111 does not cancel the offset at lower codes, because load-mismatch offset falls more slowly than the steered current, and only code 1111 is measured.
     - The trim DAC's current is independent of the code, the search runs at the code in use, and a change of gain_in drops ready and runs the search again.
     - the cal bench prints the trimmed offset at all five codes

Review of the first whole circuit
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 8 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix as built
     - Covered by
   * - L-1
     - serious
     - At ss and code 1111 the output common mode sat 68 mV below vocm, because the error amplifier's 10 uA tail corrected only about 3 % of the load current. The preamp then worked below its input range, and 3 of 10 searches at ss failed.
     - An integrator beside the error amplifier supplies the DC correction through a second transconductor of 20 uA, so the output common mode is held to the integrator's offset. The preamp's tail is three times as wide and its pair twice as large, so its tail stays 0.13 V above vdsat with 0.89 V in at ss and its input range reaches down to 0.75 V. The cal bench prints the trim code and the trimmed offset of every sample at all five codes.
     - rows cm_error_c0 to cm_error_c4 (ac bench, at most 30 mV either way), offset, cal_ready and preamp_offset; the cal bench's trim_code and offset figures at every code
   * - L-2
     - serious
     - THD at code 0000 was -37.0 dBc at ss, all of it third order.
     - A supply step at ss from 1.62 to 1.98 V moved it by 0.4 dB only (thd bench), and the voltage across Rdeg carried the same distortion as the output, so it is the pair's own transfer and not headroom. The tails run 11 % higher (5/4 i_b into the tail reference), the pair is 240/0.6, and the steering-node reference follows the pair's sources, so the pair's drain-source voltage does not fall with its vgs. The reference's drop follows i_b R, so with fast transistors and high resistors at -40 C the pair keeps only 38 mV above vdsat, and THD at code 0000 misses at that crossing (-37.4 dBc). Three attempts to move drop into the pair cost the gain or the bandwidth at ff, and that crossing stands in the pending list.
     - rows thd_c0 and thd_c4 at every corner; make crossings
   * - L-3
     - serious
     - The always-on steering unit of 4/0.25 (1 um2) set the gain at code 0000 with about 0.6 dB at 3 sigma, and no gain row ran mismatch.
     - Steering units of 12/0.5 (6 um2) at the same current density. The spread that remains over 10 samples moves all five codes together, so it comes from the bias and the resistors rather than the steering units.
     - rows gain_c0_mismatch and gain_c1_mismatch, 10 samples at every corner (ac bench)
   * - L-4
     - serious
     - Noise was 5.97 nV/rtHz at ff against a plan of 3.9.
     - The noise bench prints its breakdown by device group. Flicker noise of the pair and the tails at 10 MHz was the gap. The pair at 240/0.6, the tails at 576/1.5, the load sources at L = 0.9 um and trim DAC units in strong inversion bring it to at most 5.4 nV/rtHz.
     - row noise at every corner, and the noise bench's noise_GROUP_nv figures
   * - L-5
     - minor
     - Supply rejection was 44.9 dB in one sample at ss.
     - In the worst sample at ss the rejection is 82 dB at 1 kHz and falls to 60 dB above 5 MHz. The path is the load gates: at high frequency vgp no longer follows vdd, so the load sources' source-gate voltage carries the supply and their mismatch turns the common-mode current into a differential one. In a test copy, 200 pF from vgp to vdd raised the rejection at 20 MHz from 60.4 to 84.5 dB, while the same capacitor on vcp or vcas changed nothing, and cutting the common-mode integrator's output stage changed it by 0.5 dB (psrr bench, ss, sample 5). No change was aimed at it. With the changes above the worst sample is 60 dB or more at every corner. The psrr bench's comment and the README say that it finds its trim by an ideal search on DC operating points, not by the logic.
     - row psrr, 10 samples at every corner, on the extracted core
   * - L-6
     - serious
     - The p-well to deep n-well junctions of the input pair, its replica and the constant-gm pair were left out, because every supply-ramp transient stopped near 0.13 V.
     - The kit's pw2dn model has a series resistance of 9e-10 Ohm over the area, which puts a node on a conductance above 1e10 S and stalls the solver when every other conductance is near gmin. The project's gulsa_pw2dn is the kit's junction without that resistance. The junctions are back in every bench, with the core's areas as drawn.
     - every bench; row startup; make slow-ramp
   * - L-7
     - minor
     - The cal and system benches read their offset and tone windows without looking at ready, and the trim register reset to 000000, about -190 mV on the output while rst_n was low.
     - Both benches count the windows in which ready is below half the supply, and every measure starts from a failing value because a failed meas keeps its old value. With ready 7 clocks late both rows failed while the offset and gain rows still passed. The trim register resets to 100000.
     - rows cal_ready and system_ready; the cal bench prints offset_reset_mv
   * - L-8
     - serious
     - gain_in drove the restart compare and the gain register without a synchroniser, so an edge within the compare's skew could load a new code on the old trim with ready high.
     - gain_in passes through two flops, and a code is acted on only when both stages agree. The two synchroniser clocks count towards the settle wait, so ready still comes 50.2 clocks after release and 48.2 clocks after a change.
     - rows cal_clocks, cal_ready and system_ready; the logic bench's cases of gain_in changed mid-search, within a clock of ready, skewed across a clock edge and glitched (row logic), and the planted fault that drops the agreement of the two stages, caught by six of them
   * - L-9
     - minor
     - The logic's output bridges swung to 1.98 V at every corner, 0.36 V above the kit buffers' supply at 1.62 V.
     - The bridges swing from 0 to 1 V and a B-source scales each level by the supply ahead of its buffer.
     - the cal and system benches at ss, which read ready and the trim against half the supply
   * - L-10
     - minor
     - A failure note said that ngspice drops m on the kit's resistor subcircuits, while plain ngspice multiplied.
     - The kit's xschem symbol writes m from mult, and ngspice passes m into the 1p41 wrapper but not into res_high_po inside it unless another line calls res_high_po with m. The note is corrected. The hunt also found that a bare res_high_po in a deck doubles every unit's end capacitance, so every resistor is now written with its width's own symbol.
     - make resistor-checks
   * - L-11
     - minor
     - The note on the orientation of the degeneration units gave no cause in the kit's model.
     - One unit measures the same either way round, and the whole circuit with all units one way matched the alternating one, so the 1.6 mV was not reproduced and its cause is not known. The note says so. Eight units split 4:4.
     - make resistor-checks
   * - L-12
     - serious
     - A capacitance-only extraction cannot see the straps in series with Rdeg, at about 0.03 dB an ohm.
     - The straps are estimated by hand at 1.1 Ohm, 0.03 dB less gain at every code, and the metal from RL to the output tracks at 6 to 7 Ohm since the steering row grew with its 24 um units, 0.025 dB more. The estimate and its geometry are in Layout of the core, section Straps in series with the degeneration.
     - hand estimate in the layout document; no run
   * - L-13
     - serious
     - The input short in gulsa_calsw is about 75 Ohm at ss and 40 Ohm at tt across a 100 Ohm differential source, so 29 to 43 % of the source's signal stays at the pins during a search. A full-scale tone at code 1111 then puts about 64 mV of tone on the comparator, which trims the tone and not the offset, and the system bench hides it because its tone is gated by ready.
     - Measured rather than fixed. With a 10 MHz tone during the search at tt, 24.7 % of the source's tone stays at the pins, and the offset after calibration reached 13.0, 24.9 and 37.0 mV at a third, two thirds and all of full scale, at the worst of eight tone phases. By estimate, a short that left under 2 % of the tone at the pins would need switches about sixteen times wider. The datasheet states that the input must be muted from a change of gain_in or the release of rst_n until ready rises, with the measured table. The system bench's tone now runs through every search, and its gain rows still hold (0.175 dB at tt), while its offset at code 1111 rises from 0.9 to 7.0 mV.
     - make calibration-tone (doc/calibration_tone.rst); the system bench with its tone running (row system); the datasheet's calibration section

Review of the headroom note
---------------------------

The headroom note (doc/headroom.rst, revision 7a7ccfb) was reviewed with only the specification beside it, by a review that had no part in the note or the circuit. It worked through the headroom at both crossings, the common-mode loop's range, start-up and the bandwidth with the real load. Note that the wider steering units had been built before the review, so its findings could change only what came after. It found no fault in the note's sums, in its comparison with the sign-off figures, in the saturation of the stack at the cold crossing at code 1111 or in the bandwidth cost of the wider units (under 1 %). Start-up could not be judged from the note. The responses below name the run that answers each finding.

.. list-table::
   :header-rows: 1
   :widths: 7 8 30 30 25

   * - Id
     - Severity
     - Finding
     - Response
     - Covered by
   * - AR-1
     - serious
     - The budget leaves out the swing of the input device's source at code 0000. At 0.5 mA of peak signal current the sources move by about 37 mV and the steering node by about 20 mV, so the NMOS half needs 934 to 960 mV against a vocm of 891 mV. A vocm raised at code 0000 only was proposed.
     - Tested with ideal sources rather than built. In a copy of the ac bench's run at ff, 1.62 V and 85 C, a vocm of 0.95 V with vcl and vcas raised brought code 0000 to -0.44 dB, but codes 0001 to 1111 still missed by 0.6 to 1.4 dB, so a vocm for code 0000 alone cannot close the crossing.
     - doc/failures.rst, No bias point meets the gain rows at 1.62 V and 85 C; pending rows *_low_supply_hot
   * - AR-2
     - serious
     - The hot crossing is limited by the PMOS cascode's bias rather than the stack's height (729 mV for the PMOS half against 703 mV needed, 891 mV for the NMOS half against 838 mV). A cascode in triode adds about 0.67 pF to each output, which explains the lost bandwidth. vcp from vocm through an lvt PMOS replica was proposed.
     - Built in another form. With an ideal vcp 0.85 V below vdd the bandwidth at codes 0000 to 0011 at that crossing rose from 96 to 104 MHz to 132 to 146 MHz, but code 1111 lost 1.5 dB, so vcp must differ with the code. The vcp diode now carries a copy of the load current taken from vgp, so the load source keeps about 0.29 V at every code and the cascode gets the rest. The bandwidth at codes 0000 to 0011 at 1.62 V and 85 C is now 105 MHz or more at tt, ss and ff, at code 0111 it is 99.99 MHz at ss, and at code 1111 it rose to 82.5 to 97.9 MHz, still short (make crossings, revision 98ff683). The output resistance at code 0111 moved by less than 10 % with vcp, so the NMOS side sets the gain at codes 0001 to 0111, and the lost gain has three parts, none of them vcp (doc/headroom.rst, What remains).
     - rows bw_c0_range to bw_c2_range; pending rows *_low_supply_hot
   * - AR-3
     - serious
     - The note's conclusion that the stack needs about 0.3 V more is not derived, and the levers are judged against the recorded figures rather than the limits.
     - The sentence is gone. The note now splits the loss at that crossing into Gm times RL, the load share and the output resistance, each measured, and reports the bias-point search. The levers stay judged against the sign-off figures, because those margins must hold or improve, which is stricter than the limits.
     - doc/headroom.rst, What remains
   * - AR-4
     - moderate
     - The output resistances are not labelled per side (92 to 40 kOhm per side costs 0.28 dB). An equal loss of 0.9 to 1.2 dB at every code needs a code-independent loss of Gm of at least 0.3 dB, so the tail current and gm R at the crossing should be measured.
     - Labelled per side. Gm times RL is 7.75 at ff, 1.62 V and 85 C against 8.13 at tt, 0.41 dB low at every code, with 1.72 mA in each tail, and 0.45 dB higher at 1.98 V and 85 C.
     - doc/headroom.rst, What remains
   * - AR-5
     - moderate
     - The mechanism given for the wider units contradicts itself: with the vcas replica widened with the units, the steering node should hold, not rise.
     - Correct. The input device's margin at the cold crossing rose only from 38 to 47 mV. The note now says so, and says that the share of the THD improvement due to the lower impedance at the steering node was not separated.
     - doc/headroom.rst, Change built; thd_c0 at the crossings
   * - AR-6
     - minor
     - The mismatch variance of the steering ratio falls by about 16 %, not by half, because (gm/I) squared rises 1.68 times while the area doubles.
     - Corrected in the note as an estimate. Gain under mismatch is judged by its own rows.
     - rows gain_c0_mismatch and gain_c1_mismatch
   * - AR-7
     - minor
     - The wider units add noise at mid codes, about 30 % of the steering devices' noise power at code 0111. No binding row is affected.
     - Stated in the note as an estimate. The noise row is judged at code 1111, where no unit dumps.
     - row noise

Review over the supply and temperature range
--------------------------------------------

The findings below came from the crossings of process, supply and temperature, the mismatch runs and the logic bench, read against the specification's range of 1.62 to 1.98 V and -40 to 85 C. L-16, L-17 and L-19 concern gain changes while the signal runs, and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 7 8 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix as built
     - Covered by
   * - L-14
     - serious
     - At 1.62 V and 85 C every process missed the gain rows and the bandwidth at code 1111 (make crossings on revision 9967e6e). The worst gain was 15.81 dB at code 0111 at ff, 2.25 dB low, and the bandwidth at code 1111 was 75.2 MHz with fast transistors and high resistors and 78.6 to 88.1 MHz at the other processes.
     - Steering units of 24/0.5, and a load cascode gate that follows the load current. The bandwidth at codes 0000 to 0011 now meets its rows at 1.62 V and 85 C at every process. The gain rows and the bandwidth at code 1111 still miss there (make crossings on revision 98ff683: worst gain 16.49 dB at code 0111 at ff, 1.57 dB below nominal, and at code 1111 82.5 MHz at ss and 82.8 MHz with fast transistors and high resistors; code 0111 reaches 99.99 MHz at ss). The loss was split into Gm times RL, the load share and the output resistance, and ideal bias points over 36 combinations left the best gain 1.32 dB low, so the rows stand out of reach after the attempts in doc/failures.rst.
     - rows gain_c0_cold to gain_c4_hot, bw_c3_cold, bw_c3_hot, bw_c4_cold and bw_c4_hot at tt, ss and ff; bw_c0_range to bw_c2_range; rows *_low_supply_hot, out of reach and pending; make crossings (doc/crossings.rst); doc/headroom.rst
   * - L-15
     - serious
     - With fast transistors, high resistors and capacitors at -40 C, THD at code 0000 was -37.4 dBc at 1.62 V and -37.8 dBc at 1.98 V, because the steering-node reference left the input pair 38 mV above vdsat.
     - Steering units of 24/0.5 instead of 12/0.5, with the vcas replica widened with them. THD at code 0000 at that corner is -38.73 dBc at 1.62 V and -39.06 dBc at 1.98 V, and every other crossing is at -40.07 dBc or better (make crossings on revision 98ff683). The margin at that corner is 0.7 dB.
     - rows thd_c0_range and thd_c4_range at tt, ss and ff; make crossings for the two crossed corners (doc/crossings.rst)
   * - L-16
     - serious
     - A change of code from 0000 to 1111 at ss throws the output common mode to 1.571 V and it settles within 10 mV only after 2172 ns (model bench's settling deck, step reversed).
     - Not built. It belongs to the work on gain changes while the signal runs.
     - row cm_settling for the change from 1111 to 0000 only
   * - L-17
     - minor
     - The settling fit takes its final value 3.0 us after the step while the integrator still drifts, so the signed-off 1805 ns is about 1923 ns.
     - Not built. It belongs to the work on gain changes while the signal runs.
     - row cm_settling, with the short window
   * - L-18
     - serious
     - Over 10 samples at ss, codes 0000 and 0001 had a mean of +0.18 dB and a sigma of 0.19 dB, so mean plus 3 sigma was 0.74 dB against 0.6 dB, and tt and ff reached -0.57 and -0.55 dB at minus 3 sigma. After the core was drawn again, sample 6 at ss gave 0.824 dB.
     - Not fixed. A mismatch run by device group (sweeps/mismatch_groups.tcl) found the bias mirror M1 and M2 and the constant-gm pair MB1 and MB2 at about 0.16 dB each of the 0.31 dB sigma at ss, the steering units at 0.06 dB. Three changes of the constant-gm pair each cut the pair's term but moved or tilted the gain over the corners, and the last, drawn and extracted, worsened THD and noise, so none was kept. Over 30 samples on revision 6ba04c8, mean and 3 sigma reach 0.945 dB at ss and -0.664 dB at tt at code 0000, and ff meets the rows. The rows stand out of reach.
     - rows gain_c0_3sigma and gain_c1_3sigma (30 samples, mean and 3 sigma at tt, ss and ff), gain_c0_mismatch and gain_c1_mismatch (10 samples, every sample); doc/mismatch_groups.rst
   * - L-19
     - serious
     - Every change of gain_in runs a 47-clock search with the input shorted, so 2.35 us of signal are lost at each AGC step and the search trims the IF signal into the offset.
     - Not built. It belongs to the work on gain changes while the signal runs. The datasheet requires the input to be muted during a search.
     - the system bench with its tone through every search; doc/calibration_tone.rst
   * - L-20
     - minor
     - At ff the gains at codes 0011 and 0111 sat 0.30 and 0.40 dB below nominal, while ss sat 0.18 dB above.
     - Partly. The gains at codes 0011 and 0111 at ff are now 0.19 and 0.28 dB below nominal, after the wider steering units, but code 1111 at ff and tt sits 0.27 and 0.21 dB below after the load cascode gate change, and code 0000 at ss 0.19 dB above (ac bench on the extracted core, revision a6d69a3, without mismatch). The aim of 0.15 dB is not met and stands in the pending list. With the bleed, the PMOS devices of half the width and the reference on the input common mode, every code at tt, ss and ff lies within 0.13 dB of nominal without mismatch (largest -0.127 dB at code 1111 at ff, clean-clone sign-off run on f25fa76), so the aim is met; the spread under mismatch is L-24.
     - rows gain_c0 to gain_c4; the README's results table
   * - L-21
     - minor
     - The half-LSB cell was 0.513 of the mean trim step at tt (0.496 at ss, 0.528 at ff, model bench), and the step from trim code 31 to 32 was 4.96 mV against a mean of 5.99 mV at code 1111 (trim bench). Mismatch sample 9 at tt ended its calibration at 4.14 mV, 0.69 of a step, and the 63 logic cases 0.01 steps above a code boundary were listed misses.
     - The minimum-size switches of the small bits had held their sources above those of the large bits, whose sources sat at the edge of triode, and sources drawn with different finger counts did not track over process. Every source, the reference, the replica and the cascode bias source are now one W/L = 1/16 unit with mult, and the half cell is one such unit 16.1 um long. The switches of bits 2 to 0 and of the half cell are 0.42 um wide and 1, 2, 4 and 8 um long, and Rcas is 200 kOhm, so every source stays in saturation. On the schematic the half cell is 0.498 to 0.499 of the trim step at tt, ss and ff (model and trim benches) and the carry step 0.97 to 1.01 steps. Over 10 mismatch samples at tt the carry step is 0.91 to 1.04 steps, and the cal bench ends every sample within 2.97 mV at code 1111, at most 0.2 mV beyond half a step, which is within the comparator's offset.
     - row trim_half (trim bench at tt, ss and ff); row logic with no listed misses; row offset
   * - L-30
     - minor
     - The README called ss_rc_low and ff_rc_high skewed processes, read as sf and fs.
     - Now named crossed corners; the README says sf and fs are not among them and that sf fails at code 1111 at 1.62 V.
     - README

Review of the bleed change
--------------------------

The change of the signal stack (doc/headroom.rst, Bleed into the steering nodes) was reviewed before it was committed, by a review that had only the specification and the design note and had no part in either. It worked the headroom at ff, 1.62 V and 85 C on the schematic of that time, ran the psrr and ac benches there with 10 mismatch samples, and estimated the bleed's offset and the vbl pole by hand. It did not run the noise, thd, power, loops, startup, cal and trim benches, nor the cold crossings. At that time the bleed was meant to carry three quarters of the tail current. The responses name the run that answers each finding.

.. list-table::
   :header-rows: 1
   :widths: 7 8 30 30 25

   * - Id
     - Severity
     - Finding
     - Response
     - Covered by
   * - AR-8
     - moderate
     - The bleed copy's drain was not held at the tails' own: M30 sat at 154 mV against 238 mV, in triode, and the bleed was 0.69 of the tail instead of 0.75, so its share moved with process and temperature.
     - M31 now has its body at its source and the input device's density, as M10 does, and the bleed's share is set on purpose to fall when cold: a copy of the trim reference's source is taken out at the bleed's diode. The share is 40 % with fast transistors and high resistors at 1.62 V and -40 C, 41 % at ss and -40 C, 47 % at tt and 51 % at ff, 1.62 V and 85 C (headroom bench, extracted core, revision d02e5c0). A larger share at the cold corners starved the steering array on the signal's troughs (doc/failures.rst, THD of -23.6 dBc at code 0000 with a two-thirds bleed). The replica in gulsa_cmfb takes its bleed copy from vbl, so the common-mode loop follows whatever share the bleed has.
     - rows thd_c0_range, cm_error_c0 to cm_error_c4, headroom_c0 and headroom_c4
   * - AR-9
     - minor
     - The note's figures came from a two-thirds trial, not from the schematic as built.
     - The note now gives the built circuit's operating points on the extracted core and one share for each corner.
     - doc/headroom.rst
   * - AR-10
     - moderate
     - At ff, 1.62 V and 85 C one of 10 mismatch samples gave -0.71 dB at code 0000, and the spread was about 0.2 dB sigma at every code.
     - Found and mended. Under mismatch the steering node moved by up to about 40 mV against the input device's source, because its reference, tail_drain in gulsa_bias, took its gate from a string that carried i_b R from the bias mirror. The input device, which kept 54 mV at ss and -40 C, then reached 20 mV in two of 10 samples there, and one sample gave -1.15 dB at code 0000 (ac bench, extracted core, revision bf4a602). The bleed had made this worse than before, because the steering array's impedance is higher at its lower current. tail_drain now comes from a replica of the input device whose gate is the input common mode, so it sits at the tails' own drain voltage at every corner and sample. Over 30 samples the gain at codes 0000 and 0001 now stays inside its window at tt, ss and ff (-0.23 to 0.58 dB and 5.74 to 6.48 dB at ss), and mean and 3 sigma meet it at tt and ff and reach 0.78 dB at ss (clean-clone sign-off run on f25fa76).
     - rows gain_c0_mismatch and gain_c1_mismatch (met); gain_c0_3sigma and gain_c1_3sigma (pending at ss)

Review of the whole-range work
------------------------------

Held when the rows over the supply and temperature range had landed (main at 42e9ee1), by reading the pending list, doc/headroom.rst, doc/mismatch_groups.rst, the attempt records and doc/failures.rst, with a clean-clone CI run and copies of the ac bench's runs at ff and ss, 1.62 V and 85 C. The figures of the responses name their runs. L-24 and L-29 concern the gain spread under mismatch and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 7 8 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix as built
     - Covered by
   * - L-22
     - serious
     - The gain rows at 1.62 V and 85 C stood out of reach after attempts that all kept the six-device stack, while a bleed of half the tail current into the steering nodes, tried on copies of the ac bench's run, brought ff code 0111 from 16.49 to 17.55 dB.
     - A bleed of about half the tail current into each steering node, whose share falls when cold, with its own copy in the common-mode loop's replica, tails and every vtn copy at L = 1.1 um, load sources 440/1.08 and cascodes 240/0.5, vocm at 23/40 of the supply, and a vcl string fed from an lvt pair. The steering-node reference follows the input common mode (AR-10). Every gain row at 1.62 V and 85 C is met at tt, ss and ff on the extracted core, the closest 0.04 dB inside its window (23.52 dB at ff, code 1111), and out_of_reach is gone from these rows (clean-clone sign-off run on f25fa76). With fast transistors, high resistors, 1.62 V and -40 C the gain at code 1111 was 23.34 dB before the reference moved to the input common mode and 24.04 dB after it (ac bench at that crossing). make crossings on revision 2913cbf meets every locked row at 19 of the 20 crossings; with fast transistors, high resistors and capacitors at 1.62 V and 85 C the bandwidth at code 1111 is 97.0 MHz, and that crossing stays open in signoff/pending (doc/crossings.rst).
     - rows gain_c0_low_supply_hot to gain_c4_low_supply_hot; make crossings (doc/crossings.rst)
   * - L-23
     - serious
     - The bandwidth at code 1111 at 1.62 V and 85 C missed (82.5 MHz at ss, 97.9 MHz at ff), a bleed alone did not bring it back, and the pole that moved was not known.
     - The pole is the output node's own. From 1.98 to 1.62 V at 85 C its capacitance grows by 145 to 236 fF, most of it in the NMOS load cascodes, which reach the edge of triode because vcl is referred to ground and the output to 0.55 vdd, and the rest in the PMOS cascode (doc/headroom.rst, The bandwidth at code 1111 at low supply). The bleed frees the room that the cascodes need, and the smaller PMOS devices take capacitance off the outputs. The bandwidth at code 1111 at 1.62 V and 85 C is now above 100 MHz at tt, ss and ff (100.49 MHz at ss, the closest), and at the sign-off corners the lowest rose from 120.6, 111.8 and 129.3 MHz to 130.5, 119.0 and 146.0 MHz (ac bench, extracted core, clean-clone sign-off run on f25fa76).
     - rows bw_c3_low_supply_hot and bw_c4_low_supply_hot; doc/headroom.rst
   * - L-24
     - serious
     - The gain spread at ss was listed out of reach although the bias mirror and the constant-gm pair were never changed together.
     - The joint change is not built. The reference on the input common mode (AR-10) brought the 10-sample rows inside their window at every corner, and mean and 3 sigma still reach 0.78 dB at ss.
     - rows gain_c0_mismatch, gain_c1_mismatch, gain_c0_3sigma and gain_c1_3sigma, pending
   * - L-25
     - moderate
     - bw_c3_low_supply_hot cited the vcp change, which was kept, as one of its three attempts.
     - The rows over 1.62 V and 85 C are met and cite no attempt. The record of the vcp change says that it was kept and is no attempt.
     - signoff/gulsa.toml; doc/attempts/hot_bandwidth_vcp_tracking.rst
   * - L-26
     - serious
     - The source of the vcl and vcas string in gulsa_bias had 0.15 V across it against 0.24 V of vdsat at tt, 1.62 V and 85 C, and no row watched device margins.
     - The string takes i_b/8 through an nfet mirror into a wide lvt pair (M28, M29, M18, M6, M5), and the headroom bench prints the smallest margin over every conducting device of the signal stack and of the strings that set vcl, vcas, vcp and vocm, with the bleed and its bias. The project's rows headroom_c0 and headroom_c4 need 50 mV at tt, ss and ff over 1.62 and 1.98 V and -40 and 85 C. headroom_c0 is met at all 12 points (50.7 mV or more). headroom_c4 misses at two: the load source MPp keeps 40.8 mV at ff, 1.62 V and -40 C and 46.1 mV at tt, 1.62 V and -40 C (clean-clone sign-off run on f25fa76), and it stands in the pending list.
     - rows headroom_c0 (met) and headroom_c4 (pending)
   * - L-27
     - serious
     - A bleed whose share the replica did not copy drove the common-mode loop's integrator past its range, and the outputs collapsed to about 0.14 V at ff.
     - The replica has a bleed copy of its own from vbl in every unit. The outputs sit within 18 mV of vocm at every code and corner without mismatch (ac bench, extracted core). A first build held the outputs at 1.57 V for 6.5 us after power-up at ss, because the integrator, which starts at 0 V, asked for more than the loads at their new current could absorb; its output stage now carries 10 uA instead of 20 uA and its capacitor is 1.5 pF instead of 3 pF, so the common mode settles within 10 mV in 1.5 us at ss after a change from code 1111 to 0000 (doc/failures.rst).
     - rows cm_error_c0 to cm_error_c4, pm_cm_c0, pm_cm_c4, cm_settling and system
   * - L-28
     - moderate
     - .ci/run stopped before any test where the first python3 is the distribution's own and refuses pip (PEP 668).
     - .ci/run installs matplotlib into a virtual environment under build/ where the system's python has none, and the datasheet target uses that python. Tried on a clean clone with /usr/bin/python3 first on PATH, an empty HOME and CI=true, running the install part and an import in that python.
     - .ci/run
   * - L-29
     - moderate
     - The mismatch attempts were judged on the gain rows alone, not on sigma and centre apart.
     - Not built. It belongs to the work on the gain spread.
     - doc/mismatch_groups.rst
