Bandwidth at code 0111 at 1.62 V and 85 C: vcp diode settings
=============================================================

Row bw_c3_low_supply_hot. The fixed part of the vcp diode's current (1.5, 1.0 and 0.8 um of tail finger) and the diode's width (0.46, 0.50 and 0.54 um) over nine settings, in copies of the ac bench's runs on revision a6d69a3 at ss, 1.62 V and 85 C and at tt, ss and ff (doc/failures.rst, Bandwidth at code 0111 at ss, 1.62 V and 85 C just short). The built setting is 1.5 and 0.50.

============= ============= ===================== ======================
Fixed (um)    Width (um)    code 0111, ss (MHz)   gain_c4 at tt (dB)
============= ============= ===================== ======================
0.8           0.46          100.60                23.80
0.8           0.50          101.16                23.66
0.8           0.54          101.74                23.48
1.0           0.46          100.28                23.85
1.0           0.50          100.84                23.73
1.0           0.54          101.35                23.57
1.5           0.46          99.25                 23.93
1.5           0.50          99.99                 23.87
1.5           0.54          100.51                23.78
============= ============= ===================== ======================

Each setting that reached 100.5 MHz moved the gain at code 1111 at tt 0.06 dB or more further below nominal. None was kept.
