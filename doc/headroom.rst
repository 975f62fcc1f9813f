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

Bleed into the steering nodes
-----------------------------

The stack's headroom is now shared differently. A PMOS current source (MBLp, MBLn, pfet_01v8_lvt, 192/3 in 64 fingers of 3 um) feeds about two thirds of the tail current into each steering node (snp, snn). The input device still carries the whole tail current and its whole signal current, because the bleed is a high-impedance source, but the steering array, the NMOS cascodes and the loads carry only the remaining third. Their vdsat falls with that current, so the stack above the steering node needs less of the supply, and the load sources and cascodes can be half as wide for the same density, which halves the capacitance that the PMOS cascodes put on the outputs.

The bleed's gate vbl comes from gulsa_bias. A 3/64 copy of a tail (M30, same 3 um fingers and length) with its drain held at the tails' own drain voltage by M31 feeds a 4-finger lvt diode (M32), and each bleed is 16 of those diodes. Every copy of vtn shares the tails' length. The common-mode loop's replica in gulsa_cmfb gets a bleed copy of its own, one finger of the same 3/3 device from vbl per replica unit, so the replica takes out exactly the share that never reaches the loads, whatever the bleed's ratio does over process and temperature. The loop's diode keeps its ratio of a quarter of one side's load.

The other changes that the freed headroom allows:

* The tails are 576/1.0 instead of 576/1.5 (and so are every copy of vtn), which lowers their vdsat by about 30 mV at the current of ff and 85 C.
* The NMOS cascodes are 8.5 um a finger instead of 10, for less capacitance on the outputs, and vcl sits about 40 mV lower (shift string units 26 um long instead of 33).
* The vcas replica M17 is twice as wide, so the steering node sits where the pair and the steering devices share the margin.
* The load sources are 320/0.9 and the load cascodes 160/0.5, and the common-mode diode is a quarter of them.

The table gives current, vdsat and margin (vds less vdsat) of each device of side p at code 1111, without signal, before the change (revision 42e9ee1) and after it, at the two crossings. The figures come from the headroom bench's operating point on copies of its run on the extracted core of 42e9ee1, with the devices changed in the netlist (a trial before the circuit was built), so the drawn figures follow in the sign-off run.

=========================== =================== =================== =================== ===================
Device                      ff, 1.62 V, 85 C,   ff, 1.62 V, 85 C,   ff_rc_high, 1.62 V, ff_rc_high, 1.62 V,
                            before              after               -40 C, before       -40 C, after
                            uA / vdsat / margin uA / vdsat / margin uA / vdsat / margin uA / vdsat / margin
=========================== =================== =================== =================== ===================
tail MT                     1723 / 204 / 30     1736 / 173 / 63     934 / 107 / 132     941 / 92 / 147
input device MI             1723 / 194 / 58     1736 / 193 / 100    934 / 103 / 47      941 / 103 / 56
steering unit MSA           108 / 152 / 31      34 / 100 / 71       59 / 79 / 112       18 / 54 / 105
NMOS cascode MCA            108 / 213 / 14      34 / 145 / 53       59 / 108 / 215      18 / 75 / 271
PMOS cascode MPC            1767 / 349 / 44     596 / 294 / 99      970 / 182 / 322     332 / 153 / 357
PMOS source MP              1767 / 272 / 53     596 / 227 / 98      970 / 164 / 46      332 / 138 / 65
bleed MBL                   none                1184 / 750 / 337    none                644 / 445 / 774
=========================== =================== =================== =================== ===================

The trial (MCD dump cascodes left at 10 um a finger, vcl moved by an ideal source) gave, on the ac bench at every combination of tt, ss and ff with 1.62 and 1.98 V and -40 and 85 C, gains within 0.42 dB of nominal at every code, the worst -0.419 dB at code 0000 at ff, 1.62 V and 85 C, and a lowest bandwidth of 101 MHz (code 1111, ss, 1.62 V, 85 C). At tt, 1.8 V and 27 C the bandwidth at code 1111 rose from 120.6 to 142 MHz and the noise bench gave 5.13 against 5.23 nV/rtHz, the bleeds adding 1.17 nV/rtHz and the loads falling from 2.70 to about 1.9.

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

