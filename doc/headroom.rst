Headroom of the signal path
===========================

Each side of the signal path is a stack of six devices between the supplies: the tail (MT), the input device (MI), the steering device (MSA or a load unit), its lvt cascode (MCA or MCL), the lvt PMOS cascode (MPC) and the PMOS load source (MP). The output sits between the NMOS and PMOS halves at vocm = 0.55 vdd, and the 300 mVppd of the THD rows swings each output by 75 mV either way. The constant-gm bias holds gm·R, so the tail current rises where mobility falls and the resistors are low: 1.2 mA at tt and 27 C, 1.0 mA with fast transistors and high resistors at -40 C, and 1.71 mA with fast transistors and low resistors at 85 C. Every vdsat in the stack follows that current.

Stack at the two crossings
--------------------------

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

Change built
------------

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

What remains
------------

At 1.62 V and 85 C the gain rows and the bandwidth at code 1111 still miss at one or more of tt, ss and ff (worst gain 1.58 dB below nominal at code 0111 at ff, bandwidth at code 1111 82.7 MHz at ss, ac bench on the extracted core with vcp following the load current).

The ac bench's run at ff, 1.62 V and 85 C on the extracted core of revision 4c13976 was taken apart against tt, 1.8 V and 27 C by measuring, in copies of its deck with zero-volt sources in the core, at 10 MHz the input device's signal current, the load path's share of it and the output resistance. The table gives the three parts of the loss.

=============================== ============ ============ ====================================
Part                            ff, 85 C     tt, 27 C     Loss at ff, 85 C
=============================== ============ ============ ====================================
Gm times RL (each side)         7.75         8.13         0.41 dB at every code
Load share at code 0000         0.943/16     0.986/16     0.39 dB at code 0000
Output resistance, code 0111    14.6 kOhm    116 kOhm     1.18 dB (0.18 dB at tt)
Output resistance, code 1111    21.6 kOhm    93 kOhm      0.81 dB (0.22 dB at tt)
=============================== ============ ============ ====================================

Gm times RL is 0.45 dB higher at 1.98 V and 85 C, so the constant-gm bias holds gm R only while the input device has room. The load share falls because the load cascodes drain into the output at 0.89 V and the dump cascodes into vdd. The output resistance at codes 0001 to 0111 is set by the NMOS side, since moving vcp by 0.2 V changes it by less than 10 %.

Ideal sources in place of vocm, vcp, vcl and vcas, over 36 combinations in a copy of that run, left the best gain 1.32 dB below nominal (doc/failures.rst). The crossing cannot be met by where the bias strings place the gates. It needs less vdsat in the stack at that current, or a stack that shares the supply differently, for example a folded load or a dump path that drains into a node at the output common mode. Neither is built.
