Gain at 1.62 V and 85 C: bias strings and vocm
==============================================

Rows gain_c0_low_supply_hot to gain_c4_low_supply_hot. Each change was judged on the ac bench at tt, 1.62 V and 85 C on the schematic (doc/failures.rst, Gain 0.9 to 2.2 dB low at 1.62 V and 85 C).

======================================================= =================================== ==========
Change                                                  Result                              Kept
======================================================= =================================== ==========
lvt cascodes, steering string from the sources' replica code 0000 from -2.2 to -0.86 dB        yes
vocm at 15/26 of vdd instead of 11/20                   code 0000 -0.72 dB, Rout at code    no
                                                        1111 from 91 to 79 kOhm at tt
vcp diode of 1.1 um instead of 0.8 um                   Rout at code 1111 at ss from 86 to  no
                                                        21 kOhm
======================================================= =================================== ==========
