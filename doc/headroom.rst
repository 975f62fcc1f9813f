Headroom of the signal path
===========================

Each side of the signal path is a stack of six devices between the supplies: the tail (MT), the input device (MI), the steering device (MSA or a load unit), its lvt cascode (MCA or MCL), the lvt PMOS cascode (MPC) and the PMOS load source (MP). The output sits between the NMOS and PMOS halves at vocm, 23/40 of the supply (11/20 before the bleed), and the 300 mVppd of the THD rows swings each output by 75 mV either way. The constant-gm bias holds gm·R, so the tail current rises where mobility falls and the resistors are low: 1.2 mA at tt and 27 C, 1.0 mA with fast transistors and high resistors at -40 C, and 1.71 mA with fast transistors and low resistors at 85 C. Every vdsat in the stack follows that current.

Bleed into the steering nodes
-----------------------------

The stack now shares the supply differently. A PMOS current source (MBLp, MBLn, pfet_01v8_lvt, 192/3 in 64 fingers of 3 um) feeds about half of the tail current into each steering node (snp, snn). The input device still carries the whole tail current and its whole signal current, because the bleed is a high-impedance source, but the steering array, the NMOS cascodes and the loads carry only the rest. Their vdsat falls with that current, so the devices above the steering node need less of the supply. The load sources and the PMOS cascodes are narrower for the same reason (440/1.08 and 240/0.5), which takes capacitance off the outputs.

The bleed's gate vbl comes from gulsa_bias. A copy of the tail (M30, 2 of its 192 fingers, same length), with its drain held near the tails' own by M31, feeds a one-finger lvt diode (M32), and each bleed has 64 such fingers. A copy of 0.35 of the trim reference's own source (M33, taken from rg) is subtracted at the diode. The branch carries 13 uA at tt. The trim reference's current follows 1/R, while the tail current follows 1/(mu R^2), so the subtraction takes a larger share of the diode's current when cold: the bleed is 40 % of the tail with fast transistors and high resistors at 1.62 V and -40 C and 51 % at ff, 1.62 V and 85 C (headroom bench, extracted core, revision f25fa76). A share above 47 % at ss and -40 C starves the steering array on the signal's troughs at code 0000 and THD there rises above its signed-off -41 dBc (doc/failures.rst). The common-mode loop's replica in gulsa_cmfb has its own bleed copy from vbl, one 3/3 finger for each replica unit, so the replica takes out exactly the share that never reaches the loads, whatever the bleed's ratio does over process and temperature. The loop's diode stays a quarter of one side's load.

The other changes that the freed headroom allows:

* The tails are 576/1.1 instead of 576/1.5, and so is every copy of vtn, which lowers their vdsat by about 25 mV at the current of ff and 85 C.
* vocm is 23/40 of the supply instead of 11/20, 40 mV higher at 1.62 V, which moves room from the PMOS half to the NMOS half where the input device needs it.
* The vcas replica M17 is twice as wide, the steering string's units are 28 um instead of 30 and the shift string to vcl is shorter (units of 22.5 um instead of 33), so the steering node and the NMOS cascodes share the margin at 85 C.
* The source of the vcl string is a wide lvt pair fed through an nfet mirror (M28, M29, M18, M6, M5), because a source on vgpb had 0.15 V across it against 0.24 V of vdsat at 1.62 V and 85 C.

The table gives current, vdsat and margin (vds less vdsat) of each device of side p at code 1111, without signal, before the change (revision 42e9ee1) and after it (revision f25fa76), at the two crossings, from the headroom bench's operating point on the extracted core.

=========================== =================== =================== =================== ===================
Device                      ff, 1.62 V, 85 C,   ff, 1.62 V, 85 C,   ff_rc_high, 1.62 V, ff_rc_high, 1.62 V,
                            before              after               -40 C, before       -40 C, after
                            uA / vdsat / margin uA / vdsat / margin uA / vdsat / margin uA / vdsat / margin
=========================== =================== =================== =================== ===================
tail MT                     1723 / 204 / 30     1718 / 179 / 58     934 / 107 / 132     891 / 94 / 151
input device MI             1723 / 194 / 58     1718 / 192 / 96     934 / 103 / 47      891 / 100 / 103
steering unit MSA           108 / 152 / 31      53 / 116 / 60       59 / 79 / 112       33 / 65 / 96
NMOS cascode MCA            108 / 213 / 14      53 / 159 / 82       59 / 108 / 215      33 / 87 / 259
PMOS cascode MPC            1767 / 349 / 44     882 / 296 / 57      970 / 182 / 322     568 / 164 / 295
PMOS source MP              1767 / 272 / 53     882 / 254 / 68      970 / 164 / 46      568 / 164 / 38
bleed MBL                   none                879 / 665 / 428     none                358 / 350 / 820
=========================== =================== =================== =================== ===================

The steering-node reference (tail_drain in gulsa_bias) is the drain of a replica of the input device whose gate is the input common mode (icm, taken from the inputs through the 46 kOhm pair in gulsa_cmfb), so it sits at the tails' own drain voltage at every corner. It used to take its gate from a string that carried i_b R, and it then sat 79 mV below the tails' drain with fast transistors and high resistors at -40 C and 39 mV below at ss and -40 C, against 3 mV at ff and 85 C. With the bleed that left the input device 30 mV at the first of those crossings and its gain at code 1111 0.14 dB short, and under mismatch the i_b R of the string moved the steering node enough to take the input device to 20 mV in two of 10 samples at ss and -40 C (gain -1.15 dB at code 0000). Note that the tail reference now follows the input common mode, so the tails carry their current only once the preceding stage sets it.

The bandwidth at code 1111 at low supply
----------------------------------------

The pole that moves between 1.98 and 1.62 V at 85 C is the output node's own. Its resistance hardly changes, but its capacitance grows by 145 to 236 fF, most of it in the NMOS load cascodes and the rest in the PMOS cascode. vcl is referred to ground (vcas plus the shift string) while the output sits at 0.55 vdd, so from 1.98 to 1.62 V at tt the output falls 197 mV and vcl only 86 mV, and the load cascodes reach the edge of triode (margin 150 to 31 mV at tt, 111 to 14 mV at ff). Their gm/gds falls from 25 to 8.5 at tt, their own gate-drain capacitance grows from 4.5 to 24.7 fF for 80 um, and the output then sees the capacitance of the cascode sources and the steering node through them. The bias lines themselves do not matter: an ideal vcl of the same value left the bandwidth unchanged.

These figures come from copies of the ac bench's runs on the extracted core of revision 42e9ee1 at tt, ss and ff, 85 C, 1.62 and 1.98 V, with zero-volt sources on every branch at outp to split the output admittance at 100 MHz, and with one device group at a time made ideal:

=========================================== =============== ===============
Copy, tt, 85 C, code 1111                   1.62 V (MHz)    1.98 V (MHz)
=========================================== =============== ===============
as built                                    89.5            115.2
NMOS load cascodes ideal                    134.0           145.1
PMOS load branch removed at AC              110.1           145.6
both                                        199.1           200.7
=========================================== =============== ===============

=============================== =============== =============== ===============
Output node at 100 MHz, 85 C    tt              ss              ff
=============================== =============== =============== ===============
NMOS cascodes, 1.98 to 1.62 V   123 to 254 fF   118 to 223 fF   139 to 297 fF
PMOS cascode, 1.98 to 1.62 V    134 to 185 fF   132 to 172 fF   142 to 220 fF
total, 1.98 to 1.62 V           573 to 756 fF   566 to 711 fF   597 to 834 fF
=============================== =============== =============== ===============

A bleed alone does not mend this, because it does not move vcl and the cascodes' gm falls with their current (87.4, 82.0 and 94.0 MHz at tt, ss and ff). Lowering vcl without a bleed only moves the little margin from the cascode to the steering device, and the gain at code 0000 then falls by 0.5 to 0.9 dB. The change built above does both: the bleed frees about 100 mV of the NMOS stack at that crossing, vcl moves down into it, and the cascodes are narrower and the PMOS devices half as wide, so the output carries less capacitance to begin with.

Stack before the bleed
----------------------

The table gives each device's vdsat and its margin (vds less vdsat) at code 1111 and 1.62 V, without signal, from the headroom bench (tb/headroom.sp, ``signoff sim sweeps/gulsa_sweeps.toml headroom --corner CORNER --at vdd=1.62 --at temp=TEMP --samples 0``) on the extracted core of revision 4c13976. The PMOS rows at code 0000 are in brackets where they differ.

=========================== ============= ============= ============= =============
Device                      ff, 85 C      ff, 85 C      ff_rc_high,   ff_rc_high,
                            vdsat (mV)    margin (mV)   -40 C vdsat   -40 C margin
=========================== ============= ============= ============= =============
tail MT, 576/1.5            204           30            107           132
input device MI, 240/0.6    194           58            103           47
steering unit, 24/0.5       152           30            79            112
NMOS cascode, lvt 10/0.5    213           14            108           215
PMOS cascode, lvt 320/0.5   358 (149)     -40 (-54)     182           300
PMOS source, 640/0.9        270 (99)      131 (527)     163           68
=========================== ============= ============= ============= =============

At ff and 85 C the six vdsat add up to 1.39 V. With 150 mV of swing the stack needs 1.54 V of the 1.62 V, which leaves 80 mV for six margins. Near the edge of saturation a device has little output resistance left: the headroom bench's operating point at that crossing gives an intrinsic gain gm/gds of 6.9 for the NMOS cascode and 3.7 to 5.3 for the PMOS cascode, and 830 Ohm of output resistance for a tail against the 75 Ohm of Rdeg/2 at its source. The output resistance of each side at code 1111 falls from 93 kOhm at tt and 1.8 V to 22 kOhm there, and every code loses 0.9 to 1.7 dB. At -40 C with fast transistors and high resistors the current is low and the stack has room, but the steering-node reference, whose drop follows i_b R, leaves the input device only 47 mV above vdsat, and its output conductance against the steering node's swing adds to the third harmonic at code 0000.

Wider steering units
--------------------

The steering units are 24/0.5 instead of 12/0.5, one finger a unit as before, with the vcas replica in gulsa_bias widened with them. Their capacitance sits on the steering node and the cascode sources, not on the outputs, and their vdsat falls by about 45 mV (197 to 152 mV at ff and 85 C). Because the replica was widened too, vcas falls with the units' vgs and the steering node moves little: at the cold crossing the input device's margin rose only from 38 to 47 mV, while THD at code 0000 there improved from -37.4 to -38.7 dBc. How much of that gain comes from the 9 mV and how much from the lower impedance of the wider units at the steering node was not separated.

Two side effects were estimated and not simulated. The area of a unit doubles to 12 um2, but the lower vdsat raises gm/I, so the mismatch variance of the steering ratio falls by about a sixth and not by half. A unit that dumps adds its drain current noise to the steering node, and at code 0111, where half the units dump, this adds an estimated 30 % to the noise power of the steering devices. The noise row is judged at code 1111, where no unit dumps.

At the sign-off corners on the extracted core, every margin that the specification asks to hold holds or improves (ac, thd and noise benches at tt, ss and ff): the lowest bandwidth is 118.3, 111.2 and 122.3 MHz against 116.7, 111.2 and 116.4, THD at code 0000 is -44.3, -41.0 and -46.0 dBc against -43.2, -40.5 and -44.6, and the noise is 5.26, 4.82 and 5.37 nV/rtHz against 5.26, 4.83 and 5.39. THD at code 0000 with fast transistors, high resistors and -40 C is -38.7 dBc at 1.62 V.

The load cascode's gate vcp was later made to follow the load current. Its diode in gulsa_cmfb carries a copy of the load current taken from vgp (1/533 of a load source, mirrored twice) and 3.5 uA from vtn, so the load source keeps about 0.29 V at every code at tt instead of up to 0.63 V (code 0000 at ff, 1.62 V and 85 C), and the cascode gets the rest. At 1.62 V and 85 C this brought the bandwidth at codes 0000 to 0011 above 105 MHz at tt, ss and ff, at code 0111 at ss from 94.5 to 99.99 MHz, and at code 1111 from 83.8, 80.4 and 85.5 MHz to 89.5, 82.5 and 97.9 MHz (make crossings on revision 98ff683). At the sign-off corners the lowest bandwidth rose to 120.4, 111.4 and 129.3 MHz, THD at code 0000 is -44.4, -41.1 and -46.6 dBc, the noise 5.23, 4.82 and 5.33 nV/rtHz and the power at tt 6.022 mW against 6.033 mW (ac, thd, noise and power benches on the extracted core, without mismatch). The gain at code 1111 fell by 0.10 dB at tt and ff.

Levers tried on the schematic
-----------------------------

Each was run on the ac and headroom benches at ff, tt and ss_rc_low at 1.62 V and 85 C, at ff_rc_high and ss at 1.62 V and -40 C, and at tt at 1.8 V and 27 C.

* PMOS cascode at L = 0.35 um and a wider vcp diode (1.5/0.5 lvt). The cascode's vdsat fell by 60 mV and the bandwidth at ff and 85 C rose from 91 to 115 MHz at code 1111, but the load source lost its margin at tt and 27 C (74 mV), the output resistance at code 1111 fell from 92 to 40 kOhm and the gain at code 1111 from 23.95 to 23.67 dB. Not kept.
* NMOS cascodes at L = 0.35 um as well. No gain at 85 C beyond the line above, and a lower output resistance. Not kept.
* A regular-threshold vcp diode (4/0.5), so that vcp follows the load source's threshold. vcp fell too far, the PMOS cascode went into triode at every corner and the bandwidth fell to 58 MHz at ff and 85 C. Not kept.
* A steering-node string a sixth or a twelfth longer. THD at the cold crossing improved to -41.1 or -40.0 dBc, but the gain at ss rose to +0.29 or +0.24 dB at code 0000 and the bandwidth at ss fell below its signed-off 111.2 MHz. Not kept.

Neither the load cascode's bias nor the steering-node string can be placed to suit both ends of the temperature range, because the lvt PMOS cascode's vdsat rises 2.0 times from -40 to 85 C while the load source's rises 1.7 times, and the string's drop follows i_b R rather than the input device's vdsat.
