Gain and bandwidth at 1.62 V and 85 C: ideal bias points and sizes
==================================================================

Rows gain_c0_low_supply_hot to gain_c4_low_supply_hot and bw_c4_low_supply_hot. Copies of the ac bench's run at ff, 1.62 V and 85 C on the extracted core of revision 4c13976, with vocm, vcp, vcl and vcas replaced by ideal sources (doc/failures.rst, No bias point meets the gain rows at 1.62 V and 85 C).

* 36 combinations of vocm (0.891, 0.92, 0.95 V), vcp (0.85, 0.95, 1.07 V below vdd), vcl (1.444, 1.50 V) and vcas (1.289, 1.33 V): the best left a gain 1.32 dB below nominal, against 1.67 dB as built. The bandwidth at code 1111 passed 100 MHz only where its gain fell to 22.6 dB or lower.
* Input devices of 480/0.6 with seven or six degeneration units: the loss against tt stayed at 0.91 to 0.97 dB at code 0000.
* Steering devices of 48/1.0: 0.1 to 0.3 dB more loss at codes 0000 to 0111, and code 1111 at 67.1 MHz at the crossing.
