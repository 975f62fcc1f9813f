Design failures
===============

Each entry gives what was seen, its cause and the fix. Figures are from schematic runs at tt unless the entry says otherwise.

Signal path
-----------

Gain of 13 dB at code 1111
   The degeneration was one res_high_po_1p41 instance meant as eight in parallel, and Rdeg came out at 1.2 kOhm instead of 150 Ohm. The kit's xschem symbol writes ``m=@mult``, so an ``m`` attribute never reaches the netlist, and ``mult`` scales only the unit's mismatch. With ``mult=8`` the netlist carries ``m=8``, but ngspice passes it only into the 1p41 wrapper and not into the res_high_po inside, unless another line of the deck calls res_high_po itself with ``m`` or the kit is read after the instance (1199 Ohm against 150 Ohm, ``make resistor-checks``). Fix: separate unit instances, which also gives each unit its own mismatch draw.

Offset of 3 mV input-referred with a symmetric schematic
   With all degeneration units pointing from srcp to srcn, an operating point once showed 1.6 mV between the sources and 50 mV at the output at code 1111, with the opposite sign when every unit was reversed. The units cannot cause it. A res_high_po_1p41 unit is head and body resistance in series with half its capacitance to the body pin (on vss) at each end, and the model has no voltage coefficient, so a unit measures 1199.12 Ohm and the same admittance either way round (``make resistor-checks``). With all nine units one way, the whole circuit's operating point at code 1111 matched the alternating one in every printed digit, and the 1.6 mV was not reproduced, so its cause is not known. Fix: none in the model. The units still alternate for the layout, and with eight units the split is 4:4.

Resistor units with twice their end capacitance
   Once a line of the deck calls sky130_fd_pr__res_high_po with ``m``, as the generated bias cells did, ngspice overwrites the kit's ``m=0.5`` on both end capacitances of every res_high_po in the deck, so an L = 4 unit showed 0.91 fF at each end instead of 0.45 fF (``make resistor-checks``). Fix: every resistor is written with its width's own symbol (res_high_po_1p41, res_high_po_0p35), so no bare res_high_po is left in any deck.

Codes 0001 to 0111 lost up to 9 dB
   The dump drains sat 0.1 V above the steering node, because an NMOS dump cascode with its gate below vdd cannot hold a node near 1 V, so the dump devices ran in triode and took most of the signal current. Fix: the load side got cascodes as well, and both sides' cascodes share the gate vcl, so load and dump devices see the same drain voltage.

Codes with both load and dump segments on lost gain through Rout
   With the load devices' drains on the output, the output swing moves current between load and dump devices through their drain conductance. The output resistance of the array is then 16/(k_load k_dump g_ds), about 4 kOhm at code 0111 with L = 0.15 um devices. Fix: the per-segment load cascodes above, and L = 0.25 um steering devices. Rout at code 0111 rose to 66 kOhm.

Bandwidth at code 0000 fell to 71 MHz at ff with longer cascodes
   The load cascodes of an off segment stayed on, with their sources floating up to the output, so their channel capacitance hung on the output node. Making the cascodes L = 0.5 um for the load and dump split quadrupled it, and the bandwidth at ff fell from 161 to 71 MHz at code 0000 and rose with the code (ac bench). Fix: gulsa_steer drives the gate of each segment's load cascodes to vcl when the segment loads and to 0 V when it dumps (gc0 to gc3), which gave 155 MHz at code 0000.

Load and dump split 1.2 % short at code 0111
   The dump cascodes drain into vdd and the load cascodes into the output, 0.8 V apart, so DIBL of the L = 0.25 um cascodes put the dump drains 8 mV higher and the dump devices took 1.2 % more than their share. The error amplifier had to make up 1.3 % of the diode current and the output common mode sat 34 mV high at tt and 71 mV high at ff (ac bench). Fix: cascodes of L = 0.5 um, 0.4 % at code 0111.

Code 0000 was 0.6 dB low with matched DC currents
   The dump cascodes were first shared by the two sides. Their sources were then an AC ground for the differential signal, while the load cascode sources followed the steering node. The drain conductance of the load devices then cost them 7 % of the signal current. Fix: each side has its own dump cascodes, so load and dump drains move alike.

PMOS loads gave Rout of 29 kOhm at code 1111
   An lvt cascode of L = 0.35 um has an output resistance near 1 kOhm at 1.24 mA. Fix: load source L = 0.8 um and cascode L = 0.5 um, 122 kOhm at code 1111, for 138 fF on each output.

Common-mode loop
----------------

Common-mode loop out of range with a bleed that its replica did not copy
   A first bleed trial of half the tail current doubled the common-mode loop's diode, so that the replica's current set half the load current, but left the trim DAC's replica at its old weight. The loads then carried the trim current at half weight, the integrator ran to its rail and both outputs fell to 0.47 V at code 1111 at tt, 1.62 V and 85 C (ac bench on copies of the extracted core's runs). A second trial halved the replica's tail copies with 1.5 um fingers instead: they gave 0.45 to 0.51 of a full copy over the corners, the narrow-width effect, and the integrator ran out of range at ss and -40 C. Fix: the diode keeps its ratio and the replica gets a bleed copy of its own from vbl, one finger of the bleed's own 3/3 device for each replica unit, so it follows the bleed at every corner.

Outputs held at the supply for 6.5 us after power-up at ss
   With the bleed in place the whole-circuit bench at ss found the outputs at 1.57 V from 3 us after power-up until 9.5 us, through the whole search, and the gain at code 0000 in the first tone window 0.89 dB low. The integrator beside the error amplifier starts at 0 V, where its output stage asks for its whole 20 uA into the diode, that is 80 uA more load current. With the loads at half their former current this was more than the error amplifier could take back, and the integrator's 1 uA into 3 pF needs several us to leave the rail at ss. Fix: the output stage's tail is 10 uA, so the loop holds the outputs from the start, and the integrator's capacitor is 1.5 pF instead of 3 pF, so the halved output stage still settles the common mode in time (0.07 dB at ss on the same bench, and 1496 ns at ss on the model bench's settling from code 1111 to 0000). The smaller range costs DC accuracy: at ff, 1.62 V and -40 C the output common mode sits 30.6 mV above vocm (make crossings). Starting the integrator near its operating point instead would keep the range, and is not built.

Output common mode collapsed at code 0111
   The first replica was a cascoded copy of the steering array draining into the diode. The load source is a regular pfet whose |Vth| is near 1 V, so vgp sits near 0.6 V, below what a cascoded NMOS stack needs. Fix: binary-weighted replica sources, each with its own cascode held at the input pair's density, switched by the gain bits straight into the diode or to vdd.

Replica current 13 % low
   The replica units were 3 um wide while the tail fingers were 12 um, and the kit's narrow-width effect changed the current. Fix: the tails are drawn in 3 um fingers (nf = 64), as the replica units are, and the tail reference in the bias too.

Output common mode 46 to 180 mV from vocm
   The error amplifier alone corrects the replica's error with a current into the diode, so the output common mode moves by that current over its gm of about 55 uS. Its 10 uA tail (5.6 uA at ss) also bounded the correction to about 3 % of the code-1111 load current. The systematic error gave -46 mV at ss and code 1111, and 3 sigma of the replica's mismatch (about 3 % of 300 uA) would give about 180 mV (ac bench). Fix: an integrator beside the error amplifier (1 uA pair of 0.42/16 lvt devices onto 3 pF) drives a second 20 uA transconductor into the diode, so the DC error is the integrator's offset. The error is 3 to 7 mV at every code and corner, the margin at code 0000 is 59 to 63 degrees (loops bench), and over 10 mismatch samples at ss it stays between -5 and 16 mV.

Common-mode loop margin of 43 degrees with the integrator
   A zero near 1 MHz, from 4 uS into 2 pF, cost the loop 15 degrees at code 0000, to 42.7 at ff (loops bench). Fix: 0.42/16 pair devices and 3 pF put the zero near 150 kHz.

Load sources in triode after the tails moved to L = 1 um
   MNV, which sets the current of the vcp diode, mirrored vtn with L = 0.5 um, so when the tails moved to L = 1 um its current fell from 19 to 12 uA. vcp rose, the load sources went into triode at code 1111, and the output common mode fell by 300 mV at tt (ac bench). Fix: MNV is drawn as tail fingers of the tails' own length.

Output common mode 100 mV low at code 1111, and code 1111 lost at ss
   The replica cascodes were split into two narrow halves with their gates on inp and inn. Their narrow fingers put the replica tails' drains 17 mV (tt) to 28 mV (ss) below the real tails' drains, the replica ran 1 to 4.5 % short, and the error amplifier ran out of range. At ss the outputs fell to 0.41 V and the gain at code 1111 to 17.8 dB (ac bench). Fix: one replica cascode per group with the input device's finger width, its gate at the input common mode taken from two 46 kOhm resistors, and the input pair drawn in the same 2.25 um fingers. The output common mode is now 3 mV from vocm at tt and 68 mV below it at ss.

Common-mode loop with 13 degrees of margin at code 0000
   The error amplifier's gm of 170 uS and a 3.2 pF capacitor at the RL tap put the crossover near 30 MHz, above the diode pole at low codes. Fix: an error amplifier of about 70 uS and 9.8 pF, for a crossover of 4.7 to 6.3 MHz and 63 to 82 degrees over the codes.

Trim DAC feed-forward short by half
   The DAC's rep output carried a sixteenth of its current for a diode an eighth of a side's load, while the diode is a quarter. The error amplifier made up 5 uA and the common mode moved. Fix: rep carries an eighth of the DAC current.

Bias
----

Gain 1.2 dB low with the bias in place
   The tail reference was one 8 um finger while the tails had moved to 3 um fingers, so the tails carried 1.0 mA instead of 1.2 mA. The vcas replica also still matched a steering unit of L = 0.15 um, which put the steering node at 0.35 V and the input pair near triode. Fix: a tail reference of three 3 um fingers at 9/8 of I_B, a vcas replica of L = 0.25 um, and eleven units in the steering-node string.

vcd above vdd
   A dump cascode that holds its source at vocm needs a gate near 1.9 V at tt. Fix: vcd is taken 0.19 V above vcas through four resistor units, so the load and dump cascodes hold the steering devices' drains about 0.2 V above the steering node.

Reference loop with positive feedback
   The reference's OTA was connected with its inputs swapped at the top level, which gives 180 degrees at DC. Fix: inp on rb, inn on ra.

Power-up transients stopped near 0.13 V of supply
   Every supply-ramp transient of the whole circuit stopped with a time step too small while the supply passed 0.1 to 0.6 V, and only with the p-well to deep n-well junctions in. One kit pw2dn diode alone ran, and so did the replica branch alone with its junction. The kit's pw2dn model carries rs = 9e-10 Ohm, divided by the area, so each junction adds an inner node on a conductance above 1e10 S. At a supply of 0.1 to 0.2 V every other conductance is near gmin, and the matrix can no longer be solved. The same circuit with rs = 0 ran through (start-up bench at tt, nine junctions). Fix: spice/pw2dn.spice holds the kit's pw2dn junction with its own parameters and corner scaling and without rs, as the cell gulsa_pw2dn, and every junction of the input pair, its replica and the constant-gm pair is back in the schematics.

Bias vcl string out of saturation at 1.62 V and 85 C
   The pmos source that feeds the string from vcd down to vcas had 0.12 V across it at tt, 1.62 V and 85 C, against 0.24 V of vdsat, because vcl sat 0.12 V below the supply. The string then carried 5 uA instead of 6.8 uA, vcas and the steering node fell, and the input pair went into triode (ac bench at that crossing, -2.2 dB at code 0000). Attempt: lvt cascodes and a steering-node string that starts from the replica of the pair's sources, so the pair keeps its drain-source voltage when its vgs falls with temperature. With the other changes of the steering-node reference, vcl fell only from 1.50 to 1.47 V, and the pmos source still has 0.15 V across it against 0.24 V of vdsat (ac bench at that crossing). The gain at code 0000 rose from -2.2 to -0.86 dB, but the crossing still misses; see the crossings in the README. Fix: the string now takes i_b/8 through an nfet mirror into a wide lvt pair (M28, M29, M18, M6, M5), whose vdsat is 0.16 V at ff, 1.62 V and 85 C, and vcl sits lower with the bleed, so the source keeps 53 mV or more (headroom bench on the extracted core).

Gain 0.9 to 2.2 dB low at 1.62 V and 85 C
   At every process, 1.62 V and 85 C, the tail, pair, steering device and cascode need about 0.8 V of vdsat below an output common mode of 0.89 V, and the two PMOS devices about 0.56 V above it, so no device keeps more than a few tens of mV (ac bench at tt, 1.62 V, 85 C, op margins 0.001 to 0.053 V). Three attempts were made, each judged at that crossing on the ac bench at tt. First, lvt cascodes and a steering-node string from the replica of the pair's sources: code 0000 went from -2.2 to -0.86 dB and is kept. Second, vocm at 15/26 of vdd instead of 11/20: -0.72 dB, while the output resistance at code 1111 fell from 91 to 79 kOhm at tt and 60 to 47 kOhm at ff, so it was not kept. Third, a vcp diode of 1.1 um instead of 0.8 um, to give the PMOS cascode more of the PMOS headroom: the output resistance at code 1111 at ss fell from 86 to 21 kOhm, so it was not kept. The crossing stays open. Closing it needs about 0.1 V of vdsat out of the stack, which wider devices would take from the bandwidth.

Gain and bandwidth still low at 1.62 V and 85 C with wider steering units
   With the steering units at 24/0.5 every process still missed the gain rows at 1.62 V and 85 C (down to 22.92 dB at code 1111 and -0.90 dB at code 0000 at ff) and the bandwidth at code 1111 (84 to 87 MHz), and the bandwidth at code 1111 missed at 1.75 V too (88 to 94 MHz), on the ac bench with the extracted core. The headroom bench shows the cause: at ff and 85 C the six devices of a side need 1.39 V of vdsat and 0.15 V of swing, so each keeps 14 to 58 mV, and near that edge the cascodes' gm/gds falls to 4 to 7 and a tail's output resistance to 830 Ohm. Three levers were tried on the schematic at the crossings, each described in doc/headroom.rst: a PMOS cascode of L = 0.35 um with a wider vcp diode, NMOS cascodes of L = 0.35 um, and a regular-threshold vcp diode. Each lost the output resistance or the bandwidth at another corner, and none was kept. No fix within six stacked devices was found, and the crossing stays in the pending list.

Load cascode in triode at the low codes at 1.62 V and 85 C
   vcp was set by a diode on a fixed current, so the load source's voltage grew as its current fell with the code. At ff, 1.62 V and 85 C the load source had 0.63 V across it at code 0000, the PMOS cascode only 0.10 V against 0.15 V of vdsat, and the bandwidth at codes 0000 to 0111 was 96 to 104 MHz, and at ss 94.5 MHz at code 0111 (ac bench on the extracted core, revision 4c13976). An ideal vcp 0.85 V below vdd in a copy of that run raised it to 132 to 146 MHz, so the cascode's bias set it. Fix: the vcp diode in gulsa_cmfb carries a copy of the load current from vgp (1/533 of a load source, mirrored twice) on top of 3.5 uA from vtn, so the load source keeps about 0.29 V at every code at tt. At 1.62 V and 85 C the bandwidth at codes 0000 to 0011 is now 105 MHz or more at tt, ss and ff and at code 0111 99.99 MHz at ss (make crossings, revision 98ff683), and the lowest bandwidth at the sign-off corners rose to 120.4, 111.4 and 129.3 MHz. The gain at code 1111 fell by 0.10 dB at tt and ff, because the load source keeps less voltage there, and the supply rejection without mismatch fell by 0.01 to 0.05 dB, while its worst of 10 mismatch samples rose from 61.5, 59.8 and 61.5 dB to 62.7, 60.7 and 62.6 dB at tt, ss and ff (psrr bench). The bandwidth at code 1111 at 1.62 V and 85 C still misses (82.5 to 97.9 MHz).

Bandwidth at code 0111 at ss, 1.62 V and 85 C just short
   With vcp following the load current and the trim DAC of revision 4ab11a9, make crossings gave 99.99 MHz at code 0111 at ss, 1.62 V and 85 C, and 99.26 MHz with fast transistors and high resistors there (doc/crossings.rst, revision 98ff683). The fixed part of the vcp diode's current (1.5, 1.0 and 0.8 um of tail finger) and the diode's width (0.46, 0.50 and 0.54 um) were varied over nine settings in copies of the ac bench's runs at ss at that crossing and at tt, ss and ff. Every setting that gave 100.5 MHz or more there lowered the gain at code 1111 at tt by 0.06 dB or more, away from nominal. Fix: none. The row for code 0111 at 1.62 V and 85 C stands out of reach with the other rows there.

No bias point meets the gain rows at 1.62 V and 85 C
   To see whether the misses at ff, 1.62 V and 85 C come from where the bias strings put the cascode gates or from the stack itself, vocm, vcp, vcl and vcas were each replaced by an ideal source in a copy of the ac bench's run at that crossing (extracted core, revision 4c13976), over 36 combinations: vocm 0.891, 0.92 and 0.95 V, vcp 0.85, 0.95 and 1.07 V below vdd, vcl 1.444 and 1.50 V, vcas 1.289 and 1.33 V. The best combination still left a gain 1.32 dB below nominal, against 1.67 dB with the bias as built. Of the 30 combinations that raised the gains at codes 0000 to 0011, 29 lost gain or bandwidth at code 1111, and the one that lost neither raised those gains by at most 0.06 dB. The same runs split the loss against tt, 1.8 V and 27 C into three parts. The degenerated pair's transconductance times the load resistance is 0.41 dB low at every code, and 0.45 dB higher at 1.98 V and 85 C, so the constant-gm bias does not hold gm R across the supply when the pair is near triode. The output resistance of each side falls to 64, 36, 21, 14.6 and 21.6 kOhm at codes 0000, 0001, 0011, 0111 and 1111 (against 519, 302, 177, 116 and 93 kOhm at tt), which costs up to 1.18 dB at code 0111, and a vcp that moves by 0.2 V changes it by less than 10 % at that code, so the NMOS side sets it. At code 0000 the load path's share of the signal current is 0.943 of its nominal 1/16 against 0.986 at tt, because the load cascodes drain into the output at 0.89 V and the dump cascodes into vdd. An ideal dump node at 0.891 V recovered 0.30 dB at code 0000 and 0.16 dB at code 0111. Two size changes were run in the same copies at ff, 1.62 V and 85 C and at tt, 1.8 V and 27 C. Input devices twice as wide (480/0.6), with seven or six degeneration units to bring the gain back, raised every gain by the same amount at both points, so the loss at the crossing stayed at 0.91 to 0.97 dB at code 0000: the source rose with the lower vgs, the steering node did not, and the margin went to the tail. Steering devices of 48/1.0 in place of 24/0.5 lost 0.1 to 0.3 dB more at codes 0000 to 0111 at the crossing, and the bandwidth at code 1111 fell from 118.3 to 109.7 MHz at tt and from 85.5 to 67.1 MHz at the crossing. Fix: none in this revision. The result shows that the crossing cannot be met by moving bias voltages within the present stack, and it stays in the pending list.


Gain at code 0000 beyond 0.6 dB in one mismatch sample at ss
   The rows gain_c0_mismatch and gain_c1_mismatch had met at every sample on revision a31d3eb (worst 0.52 dB at ss). After the core was drawn again with the 24 um steering units, sample 6 at ss gave 0.824 dB at code 0000 and 6.698 dB at code 0001 (ac bench, extracted core, 30 samples on revision 6ba04c8), and over those 30 samples the sigma at code 0000 is 0.25 dB at ss, 0.22 dB at tt and 0.17 dB at ff. The steering units carry 0.06 dB of the 0.31 dB at ss (doc/mismatch_groups.rst), so the new worst sample shows the spread of the bias rather than a change that the units brought. Fix: none in this revision. Both rows and the 3-sigma rows stand out of reach with the attempts below.

Gain spread under mismatch from the constant-gm pair
   Over 10 mismatch samples of the ac bench at ss on the extracted core of 6c33a54, codes 0000 and 0001 had a sigma of 0.31 and 0.27 dB, and the mismatch of MB1 and MB2 and of the bias mirror M1 and M2 gave about 0.16 dB each (doc/mismatch_groups.rst). The attempts on the constant-gm pair were judged on the same samples with the sizes edited into the netlist, by the gain at code 0000 without mismatch and by its shift for 1 mV on the gate of each device. MB1 and MB2 at L = 1.8 um with the same W/L (36/1.8 and 144/1.8) halved the pair's term, but raised the mirror's by half and lowered the gain by 0.37 dB at ss. MB1 and MB2 both two or four times wider lowered the gain by 1.0 to 2.3 dB and made every shift 2.5 to 5 times larger. K = 16 with RB at 2.25 units raised the gain by 0.7 dB at ss, and RB at 3.5 units or more stopped the loop, with the gain 1.5 dB low. K = 8 with RB at two units raised the gain by 0.28 dB at ss and left 0.34 dB between ss and ff. K = 16 with RB at 8/3 units kept tt and halved the pair's term, but the gain at ss rose by 0.05 dB and the lowest bandwidth at ss fell from 111.24 to 110.99 MHz (ac bench at ss, extracted core). The last attempt, K = 16, RB at 8/3 units and MB1 at 12.25 um, was drawn and passed ``signoff run signoff/core.toml``. Over 30 samples it cut the sigma at code 0000 to 0.16, 0.18 and 0.14 dB at tt, ss and ff, but the larger K tilts the current over the corners: the gain without mismatch fell by 0.06 dB at tt and 0.13 dB at ff, thd_c0 rose from -44.3 to -43.9 dBc at tt and from -46.0 to -45.7 dBc at ff, and the noise at ff from 5.37 to 5.40 nV/rtHz (thd and noise benches, extracted core). It was not kept. The bias mirror's term belongs to gulsa_bias, and the pair's term stays open.

Bleed gate at 0.2 V from a regular-threshold diode
   The first bleed and its diode were pfet_01v8. At about 6 uA a square that device needs 1.3 to 1.45 V of source-gate voltage (one 12/1 finger at 40 uA needs 1.32 V at tt), so vbl sat at 0.17 to 0.24 V, the tail copy that feeds the diode went into triode and the bleed carried 42 % instead of 50 % of the tail. Fix: the bleed, its diode and the replica's copies are pfet_01v8_lvt (0.81 V for the same finger and current).

THD of -23.6 dBc at code 0000 with a two-thirds bleed
   With the bleed at two thirds of the tail current the steering array carried 0.4 mA against a peak signal current of 0.5 mA at 300 mVppd and code 0000, so every steering device cut off on the troughs (thd bench at tt on the schematic). At half the tail THD at code 0000 was -51.9 dBc at tt but -39.1 dBc at ss and -40 C, where the tail current is lowest and the steering node's impedance rises on each trough against the input device's output resistance. Fix: 41 % at ss and -40 C and 51 % at ff and 85 C, set by the trim reference's copy that the bias subtracts at the bleed's diode (-41.9 dBc at ss and -40 C, clean-clone sign-off run on d02e5c0, against -41.0 dBc before the bleed).

Schematics
----------

Every port of three cells moved
   make_symbol writes the pins in its own order, and xschem then writes the .subckt line in the symbol's order, so the cells' ports no longer matched the top level and nothing converged. Fix: the scripts that type out gulsa_core, gulsa_cmfb and gulsa_steer also write their symbols in the schematic's port order, and make symbols runs only on the drawn cells.

xschem exited with code 10 on the core
   The script placed the input, output and inout ports in one column, so the first port of each kind shorted to the others. Fix: each kind of port has its own column.

Noise, distortion and headroom
------------------------------

Noise of 5.97 nV/rtHz at ff
   The breakdown of the noise bench showed flicker noise at 10 MHz where the plan had none: 2.3 nV/rtHz from each input device (L = 0.3 um) and 1.4 from each tail (L = 0.5 um) at tt. Fix: the pair at 240/0.6 and the tails at 576/1.5 (fingers of 3 um), the load sources at L = 0.9 um, and the trim DAC's units at W/L = 1/16 in strong inversion, which halved its noise. Noise at ff is 5.37 nV/rtHz.

Distortion worse with longer input devices
   The pair at 384/0.8 gave 5.27 nV/rtHz at ff but -37.0 dBc at code 0000 at ss, against -39.4 at 240/0.5 (thd bench). The Fourier transform of the voltage across Rdeg carried the same 1 % of distortion as the output, so the pair's own transfer sets it, and a longer channel is less linear. Fix: L = 0.6 um, the tails 11 % above 24 i_b (5/4 i_b into the tail reference), and a steering node that leaves the pair 70 to 150 mV above vdsat, because the pair's output conductance against the steering node's swing of 0.6 of the input also distorts.

THD of -37.4 dBc with fast transistors and high resistors at -40 C
   At ff with high resistors and capacitors, -40 C and 1.62 V, code 0000 gave -37.4 dBc (thd bench at that crossing). The operating point put the input pair 38 mV above vdsat, against 90 mV at tt, while the cascodes kept 185 mV and the steering devices 124 mV. The steering string's drop follows i_b R, which shrinks at -40 C faster than the pair's vdsat. The Fourier transform of the voltage across Rdeg carried the same 1.4 % as the output, so the pair sets the distortion. Three attempts moved drop into the pair, each judged by the thd bench at that crossing and by the ac bench at tt, ss and ff without mismatch. First, a steering string a third longer (L = 40 um): -41.4 dBc, but the cascodes came within 50 mV of triode at tt, the bandwidth at code 1111 fell to 102.8 MHz at tt and 89.5 MHz at ff, and gain_c3 fell to -0.97 dB from nominal at ff. Second, the same string with the cascode shift a third shorter (L = 22 um), which keeps the cascodes' drop: -41.6 dBc, but the steering devices reached triode at 85 C and gain_c3 fell to -1.0 dB at ff. Third, a sixth on each (L = 35 and 27.5 um): -39.7 dBc, with gain_c3 at -0.55 dB at ff and 113.7 MHz at tt, which leaves 0.05 dB of the gain window, so it was not kept. The crossing stays open. Closing it needs a steering-node reference whose drop does not shrink at -40 C, which the present bias does not have.
 The crossing closed later from the other side: steering units of 24/0.5 instead of 12/0.5 lower the steering devices' vgs, and since vcas comes from a replica of the unit, the steering node rises by the same amount and the input pair gains that margin. THD at code 0000 at that crossing is -38.7 dBc at 1.62 V (thd bench on the extracted core, revision 4c13976), and the margins of the sign-off corners hold (doc/headroom.rst).
Input pair of the preamp in lvt
   lvt input devices gave the preamp its input range at ss, but its offset sigma rose from 0.68 to 1.30 mV (preamp bench, 30 samples). Fix: regular devices of 40/2 and a tail three times as wide, for 0.48 mV and a tail still 0.126 V above vdsat with 0.89 V in at ss.

Layout
------

Extracted bandwidth of 97 MHz at code 1111
   With the first drawn core the whole-circuit bandwidth at tt fell from 123 to 138 MHz on the schematic to 92 to 98 MHz, because the output tracks ran the full width of the steering and load rows and the extraction put 132 to 135 fF of wiring on each output (ac bench, extracted core). Fix: the load columns sit in the middle of the steering array under one 0.5 um track a side, each MPC unit drops to it on metal 3, and fingers share their drains in pairs as the schematic's junction areas assume. Wiring is 55 to 59 fF an output, and the extracted bandwidth at code 1111 is 111 to 117 MHz over the corners.

Whole-circuit runs four times slower on the extracted core
   Magic writes every finger as a device of its own, about 800 for the core, and a calibration run took about 245 s for 8 us against 68 s on the schematic (cal bench at tt). Fix: layout/merge_fingers.tcl writes the fingers of each device as one instance with their junction areas summed and the schematic's device name, and signoff/gulsa.toml simulates that netlist (72 s for the same 8 us, with the same gains and bandwidths within 0.2 MHz).

Circuit fault no longer caught with the core drawn
   The planted fault swapped two gate labels in the core's schematic. Once the core was simulated from its layout, the patched schematic no longer matched the extraction, and the runs gave no value instead of a failing gain. Fix: the fault moved to gulsa_steer, which stays schematic, where the bit-2 load-gate driver takes b2 instead of bn2 and the gain at code 0111 falls from 17.9 to -0.1 dB (ac bench at tt).

Cells from the first cut of each block
--------------------------------------

StrongARM held its output against 4 mV
   The NAND latch behind the StrongARM loaded its two nodes unequally. Fix: an inverter on each node, then a NOR latch.

StrongARM added 2.2 mV of offset sigma
   The 1/0.15 cross-coupled pair and an 8/0.3 input pair were too small. Fix: 2/0.3 and 16/0.5, for 0.31 mV at the preamp input.

Trim DAC bias moved with the code at ff
   An lvt PMOS in the switch drivers leaked about 1 uA from the DAC's own cascode bias at 85 C. Fix: full-swing inputs on both driver rails.

Trim DAC output took 31 ns to settle
   The DAC's cascode bias fell to 0.72 V on a code step with nothing to hold it. Fix: a 200 fF MIM capacitor, 6 ns.

Half-LSB cell above half a step and a short carry step
   The half-LSB cell was 0.513 of the mean trim step at tt, 0.496 at ss and 0.528 at ff (model bench), and the step from trim code 31 to 32 was 4.96 mV against a mean step of 5.90 mV, with 3.65 to 5.89 mV over ten mismatch samples (trim bench at tt, schematic, revision 6c33a54). Each bit's switch is also the cascode of its current source, with its gate at vcas. The switches of bits 5 to 3 were scaled with their current, but those of bits 2 to 0 and of the half cell were all 0.42/0.5, so they ran at a lower current density and held their sources higher, from 0.29 V for bit 5 to 0.51 V for the half cell. The sources of the large bits then sat at their vdsat of 0.28 V, the small bits and the half cell carried 1.5 to 2.5 % more than their share, and the switches' own mismatch moved the large bits' currents (the DAC alone at tt with its outputs held at 0.99 V, schematic). Two partial changes were tried on the DAC alone first. Every source drawn as the same 1/16 unit, with nothing else changed, left the half cell at 0.5125 of a step at tt. Switches scaled with their current and vcas raised by 0.1 V, with the sources still drawn with nf equal to their unit count, gave 0.501 at tt but 0.489 at ss and 0.511 at ff, so the bits did not track over process. A half cell 16.05 um long with both changes gave 0.4996 at tt on the trim bench, too close to half a step. Fix: every source, the reference, the replica and the cascode bias source are the one 1/16 unit with mult, the switches of bits 2 to 0 and of the half cell are 0.42 um wide and 1, 2, 4 and 8 um long so that each runs near the current density of bit 3, Rcas is 200 kOhm, which puts every source 0.37 to 0.41 V above vss at tt, and the half cell's unit is 16.1 um long. On the trim bench (schematic) the half cell is 0.498, 0.498 and 0.499 of the mean step and the carry step 0.99, 1.01 and 0.97 steps at tt, ss and ff, with spans of 181 to 188 mV. Over ten mismatch samples at tt the carry step is 5.08 to 6.29 mV (0.91 to 1.04 steps) and the half cell 0.494 to 0.503 steps, so no sample's search can leave more than 0.54 steps at the carry before the comparator's offset. The model bench fits the half cell at 0.498 of the trim step at tt and ss and 0.499 at ff, and the cal bench at tt ends every one of ten mismatch samples within 2.97 mV at code 1111 (schematic).

Preamp enable could not pass its current at ss
   An nfet_01v8 enable switch left the bias pin at 1.49 V. Fix: nfet_01v8_lvt.

Input short of 38 kOhm at ss
   Regular devices with their gates at 1.0 V barely turn on. Fix: lvt devices of 100 and 200 um, 75 Ohm at ss.

Bias mirror out of the OTA's range
   A pfet_01v8 mirror of W = 10 left vgpb at 0.43 V, and an lvt mirror pushed it above the OTA's output range at ff. Fix: pfet_01v8 W = 32 in moderate inversion.

Reference started twice above 35 C
   A weak start-up sense device turned the start-up back on. Fix: a stronger sense device.

False operating point of the reference between -34 and -27 C
   With equal R2 on both sides a solution at 55 % of the current existed. Fix: the b-side R2 is six units short.

Bias took 3.9 us to start
   The OTA slewed its compensation capacitor on 2.5 uA. Fix: a current-limited pull-down on vgpb until bias_ok.

Bias loop margin of 43 degrees
   The moderate-inversion mirror raised the loop gain. Fix: two resistor units in series with the MIM capacitor, 69 degrees.

Calibration logic
-----------------

Unknown outputs reported for known values
   ``$isunknown`` on a concatenation of a 4-bit and a 6-bit vector returned 1 in Icarus 13. Fix: the check tests the reduction XOR against x.

Clock edges doubled by the bridge
   An adc_bridge with in_low below in_high passes an unknown state, which Icarus takes as a second edge. Fix: one threshold of 0.9 V.

Offset of 37 mV with a tone during the search
   With a 10 MHz tone at the source during the search, 24.7 % of it stays at the pins across the input short, and the comparator, which decides every 2 tone periods, trims the tone's value at one phase along with the offset. At full scale at code 1111 the offset after calibration reached 37.0 mV, and at a third of full scale 13.0 mV (make calibration-tone at tt, worst of eight phases). Fix: none in the circuit. The datasheet requires the input to be muted during a search and gives the measured table.

Real-number model
-----------------

Output common mode falling to 0.1 V after a change of code at ss
   The model bench's settling run steps the code from 1111 to 0000. At ss the output common mode fell from 0.90 to 0.10 V within 100 ns, overshot to 1.16 V and came within 10 mV of its final value only 1.8 us after the change (model bench at ss). At tt it first rose by 0.42 V and settled in about 0.25 us. A single time constant taken from the first fall (28 ns at tt) described neither run. Fix in the model: its time constant is taken from the 10 mV settling time of a 3 us run. The circuit is not changed and the cause is not analysed. The row cm_settling holds the settling below 2 us, because ready rises 47 clocks (2.35 us) after a change of code. The cal bench makes the same change, and its searches at code 0000 still ended within 2.9 mV in every sample at ss in the clean-clone run of 940b1b5.

THD record read the input
   model/records.tcl first passed the tone bench's file to meas/thd.tcl, which reads the first data column, so it measured the input and printed -210 dBc at every amplitude. Fix: the output is written to a file of its own first.
