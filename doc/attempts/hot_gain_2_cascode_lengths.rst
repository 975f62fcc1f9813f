Gain and bandwidth at 1.62 V and 85 C: cascode lengths and vcp diode
====================================================================

Rows gain_c0_low_supply_hot to gain_c4_low_supply_hot, bw_c3_low_supply_hot and bw_c4_low_supply_hot. With the steering units at 24/0.5, each lever was run on the ac and headroom benches at ff, tt and ss_rc_low at 1.62 V and 85 C, at ff_rc_high and ss at 1.62 V and -40 C, and at tt at 1.8 V and 27 C, on the schematic (doc/headroom.rst, Levers tried on the schematic).

================================================== ============================================== ====
Change                                             Result                                         Kept
================================================== ============================================== ====
PMOS cascode L = 0.35 um, vcp diode 1.5/0.5 lvt    bandwidth at code 1111 at ff, 85 C from 91 to  no
                                                   115 MHz, but Rout at code 1111 at tt from 92
                                                   to 40 kOhm and gain_c4 from 23.95 to 23.67 dB
NMOS cascodes L = 0.35 um as well                  no gain at 85 C, lower Rout                    no
regular-threshold vcp diode 4/0.5                  PMOS cascode in triode at every corner,        no
                                                   58 MHz at ff, 85 C
================================================== ============================================== ====
