Gain under mismatch: wider constant-gm devices and other K
==========================================================

Rows gain_c0_mismatch, gain_c1_mismatch, gain_c0_3sigma and gain_c1_3sigma. Judged as in mismatch_1_long_pair.rst (doc/failures.rst, Gain spread under mismatch from the constant-gm pair).

* MB1 and MB2 two or four times wider: the gain fell by 1.0 to 2.3 dB and every per-mV shift grew 2.5 to 5 times.
* K = 16 with RB at 2.25 units: the gain rose by 0.7 dB at ss. RB at 3.5 units or more stopped the bias loop.
* K = 8 with RB at two units: the gain rose by 0.28 dB at ss and left 0.34 dB between ss and ff.

None was kept.
