Gain under mismatch: constant-gm pair at L = 1.8 um
===================================================

Rows gain_c0_mismatch, gain_c1_mismatch, gain_c0_3sigma and gain_c1_3sigma. MB1 and MB2 at 36/1.8 and 144/1.8 (the same W/L as 12/0.6 and 48/0.6), judged on the 10 samples at ss of revision 6c33a54 with the sizes edited into the netlist (doc/failures.rst, Gain spread under mismatch from the constant-gm pair). The pair's term halved, the bias mirror's rose by half, and the gain without mismatch fell by 0.37 dB at ss. Not kept.
