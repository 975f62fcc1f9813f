Bandwidth at 1.62 V and 85 C: vcp following the load current
============================================================

This change was kept, so it is no attempt against these rows, and the rows no longer cite it (L-25 in doc/design_review.rst). Rows bw_c3_low_supply_hot and bw_c4_low_supply_hot. The vcp diode in gulsa_cmfb carries a copy of the load current from vgp and 3.5 uA from vtn (built, revision 639bce3; doc/failures.rst, Load cascode in triode at the low codes at 1.62 V and 85 C). make crossings on revision 98ff683, extracted core:

============ ====================== ======================
Process      code 0111 (MHz)        code 1111 (MHz)
============ ====================== ======================
tt           112.2                  89.46
ss           99.99                  82.53
ff           129.3                  97.86
============ ====================== ======================

Before the change, at ss, code 0111 gave 94.5 MHz and code 1111 80.4 MHz. Kept, and still short.
