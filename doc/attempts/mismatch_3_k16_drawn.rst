Gain under mismatch: K = 16, drawn
==================================

Rows gain_c0_mismatch, gain_c1_mismatch, gain_c0_3sigma and gain_c1_3sigma. MB2 at 192/0.6 (K = 16), RB at 8/3 units and MB1 at 12.25/0.6, drawn in the core, which passed ``signoff run signoff/core.toml`` (doc/failures.rst, Gain spread under mismatch from the constant-gm pair). The ac bench at code 0000, over 10 samples before and 30 after:

======= ============================== ==============================
Corner  before: mean shift, sigma (dB) after: mean shift, sigma (dB)
======= ============================== ==============================
tt      +0.006, 0.263                  -0.078, 0.158
ss      +0.230, 0.310                  +0.206, 0.180
ff      -0.060, 0.206                  -0.198, 0.137
======= ============================== ==============================

Mean and 3 sigma reached +0.75 dB at ss and -0.61 dB at ff. THD at code 0000 rose from -44.3 to -43.9 dBc at tt and from -46.0 to -45.7 dBc at ff, and the noise at ff from 5.37 to 5.40 nV/rtHz. Not kept.
