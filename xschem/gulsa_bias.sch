v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=32 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {i_b into mb1, high threshold keeps vgpb
within the ota output range at ff} 130 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=nb1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vgpb}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=M2 W=32 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {i_b into mb2} 610 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 30 0 1 {name=l5 lab=nb2}
C {devices/lab_pin.sym} 460 0 0 0 {name=l6 lab=vgpb}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 500 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M3 W=35.6 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {8.9/8 i_b into the tail reference, which also
takes the i_b/8 of the steering string, so the
tails run 10 % above 24 i_b for THD} 1090 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 30 0 1 {name=l9 lab=vtn}
C {devices/lab_pin.sym} 940 0 0 0 {name=l10 lab=vgpb}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=M4 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {i_b/4} 1570 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l13 lab=cas_gate}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l14 lab=vgpb}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2880 0 0 0 {name=M7 W=6.4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {10 uA out} 3010 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2900 30 0 1 {name=l17 lab=ib_cm}
C {devices/lab_pin.sym} 2860 0 0 0 {name=l18 lab=vgpb}
C {devices/lab_pin.sym} 2900 -30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 2900 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3360 0 0 0 {name=M8 W=12.8 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {20 uA out} 3490 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3380 30 0 1 {name=l21 lab=ib_pre}
C {devices/lab_pin.sym} 3340 0 0 0 {name=l22 lab=vgpb}
C {devices/lab_pin.sym} 3380 -30 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 3380 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3840 0 0 0 {name=M9 W=9 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.28 i_b against M20,
sets the bias_ok threshold} 3970 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3860 30 0 1 {name=l25 lab=sense}
C {devices/lab_pin.sym} 3820 0 0 0 {name=l26 lab=vgpb}
C {devices/lab_pin.sym} 3860 -30 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 3860 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4320 0 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=6 spiceprefix=X}
T {dominant pole of the bias loop, 7.6 pF} 4450 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4320 -30 0 1 {name=l29 lab=zero}
C {devices/lab_pin.sym} 4320 30 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 260 0 0 {name=M10 W=10.125 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input device replica (input pair density,
body at source) on the input common mode,
so tail_drain is the tails' own drain voltage} 1090 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 230 0 1 {name=l31 lab=vtn}
C {devices/lab_pin.sym} 940 260 0 0 {name=l32 lab=icm}
C {devices/lab_pin.sym} 980 290 0 1 {name=l33 lab=tail_drain}
C {devices/lab_pin.sym} 980 260 0 1 {name=l34 lab=tail_drain}
C {sky130_fd_pr/nfet_01v8.sym} 960 780 0 0 {name=M11 W=27 L=1.1 nf=9 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail reference, 3 um fingers as the tails,
9/192 of a tail at 5/4 i_b, drain near 0.23 V} 1090 770 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 750 0 1 {name=l35 lab=tail_drain}
C {devices/lab_pin.sym} 940 780 0 0 {name=l36 lab=vtn}
C {devices/lab_pin.sym} 980 810 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 980 780 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 780 0 0 {name=M12 W=3 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {mb1 at a quarter, so cas_gate is
vgs_in + i_b r for the cascodes
M13, M15 and M31} 1570 770 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 750 0 1 {name=l39 lab=cas_diode}
C {devices/lab_pin.sym} 1420 780 0 0 {name=l40 lab=cas_diode}
C {devices/lab_pin.sym} 1460 810 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1460 780 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5280 260 0 0 {name=M13 W=1.2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cascode, keeps the drain
of M14 near tail_drain} 5410 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5300 230 0 1 {name=l43 lab=ib_ota}
C {devices/lab_pin.sym} 5260 260 0 0 {name=l44 lab=cas_gate}
C {devices/lab_pin.sym} 5300 290 0 1 {name=l45 lab=ota_bias_drain}
C {devices/lab_pin.sym} 5300 260 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5280 520 0 0 {name=M14 W=4.5 L=1.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {10 uA, the narrow-width
effect included} 5410 510 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5300 490 0 1 {name=l47 lab=ota_bias_drain}
C {devices/lab_pin.sym} 5260 520 0 0 {name=l48 lab=vtn}
C {devices/lab_pin.sym} 5300 550 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 5300 520 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5760 260 0 0 {name=M15 W=1.2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5780 230 0 1 {name=l51 lab=ib_ota_ref}
C {devices/lab_pin.sym} 5740 260 0 0 {name=l52 lab=cas_gate}
C {devices/lab_pin.sym} 5780 290 0 1 {name=l53 lab=ref_bias_drain}
C {devices/lab_pin.sym} 5780 260 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5760 520 0 0 {name=M16 W=4.5 L=1.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5780 490 0 1 {name=l55 lab=ref_bias_drain}
C {devices/lab_pin.sym} 5740 520 0 0 {name=l56 lab=vtn}
C {devices/lab_pin.sym} 5780 550 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 5780 520 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=M28 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {i_b/8} 2050 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l59 lab=string_ref}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l60 lab=vgpb}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l62 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 520 0 0 {name=M29 W=3 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {long for matching} 2050 510 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1940 490 0 1 {name=l63 lab=string_ref}
C {devices/lab_pin.sym} 1900 520 0 0 {name=l64 lab=string_ref}
C {devices/lab_pin.sym} 1940 550 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1940 520 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 520 0 0 {name=M18 W=3 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as M29} 2530 510 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 490 0 1 {name=l67 lab=string_bias}
C {devices/lab_pin.sym} 2380 520 0 0 {name=l68 lab=string_ref}
C {devices/lab_pin.sym} 2420 550 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 2420 520 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=M6 W=20 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt, near weak inversion for a small vdsat} 2530 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l71 lab=string_bias}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l72 lab=string_bias}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 260 0 0 {name=M5 W=20 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as M6} 2530 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 290 0 1 {name=l75 lab=vcd}
C {devices/lab_pin.sym} 2380 260 0 0 {name=l76 lab=string_bias}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 2420 260 0 1 {name=l78 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 260 0 0 {name=M17 W=5.04 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {steering unit replica at i_b/8,
twice the width for the units' share
behind the bleed} 2050 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1940 230 0 1 {name=l79 lab=vcas}
C {devices/lab_pin.sym} 1900 260 0 0 {name=l80 lab=vcas}
C {devices/lab_pin.sym} 1940 290 0 1 {name=l81 lab=steer}
C {devices/lab_pin.sym} 1940 260 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6240 780 0 0 {name=M30 W=6 L=1.1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2/192 of a tail, same fingers} 6370 770 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6260 750 0 1 {name=l83 lab=bleed_drain}
C {devices/lab_pin.sym} 6220 780 0 0 {name=l84 lab=vtn}
C {devices/lab_pin.sym} 6260 810 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 6260 780 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6240 520 0 0 {name=M31 W=2.7 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input device density, body at source as M10,
holds the copy's drain near the tails' own} 6370 510 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6260 490 0 1 {name=l87 lab=vbl}
C {devices/lab_pin.sym} 6220 520 0 0 {name=l88 lab=cas_gate}
C {devices/lab_pin.sym} 6260 550 0 1 {name=l89 lab=bleed_drain}
C {devices/lab_pin.sym} 6260 520 0 1 {name=l90 lab=bleed_drain}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6240 260 0 0 {name=M32 W=3 L=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {one of a bleed's 64 fingers} 6370 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6260 290 0 1 {name=l91 lab=vbl}
C {devices/lab_pin.sym} 6220 260 0 0 {name=l92 lab=vbl}
C {devices/lab_pin.sym} 6260 230 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 6260 260 0 1 {name=l94 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6720 260 0 0 {name=M33 W=2.8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.35 x the reference's own source} 6850 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6740 290 0 1 {name=l95 lab=vbl}
C {devices/lab_pin.sym} 6700 260 0 0 {name=l96 lab=rg}
C {devices/lab_pin.sym} 6740 230 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 6740 260 0 1 {name=l98 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4800 0 0 0 {name=M19 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {about 0.3 uA} 4930 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4820 30 0 1 {name=l99 lab=startup}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l100 lab=vss}
C {devices/lab_pin.sym} 4820 -30 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 4820 0 0 1 {name=l102 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4800 260 0 0 {name=M21 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {startup falls once mb1 conducts} 4930 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4820 230 0 1 {name=l103 lab=startup}
C {devices/lab_pin.sym} 4780 260 0 0 {name=l104 lab=nb1}
C {devices/lab_pin.sym} 4820 290 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 4820 260 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4320 260 0 0 {name=M23 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {holds sense low at zero current} 4450 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4340 230 0 1 {name=l107 lab=sense}
C {devices/lab_pin.sym} 4300 260 0 0 {name=l108 lab=startup}
C {devices/lab_pin.sym} 4340 290 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 4340 260 0 1 {name=l110 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3840 260 0 0 {name=M20 W=12 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {one finger of mb2 with rb x 4, below
the final i_b it sinks more than M9 gives} 3970 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3860 230 0 1 {name=l111 lab=sense}
C {devices/lab_pin.sym} 3820 260 0 0 {name=l112 lab=nb1}
C {devices/lab_pin.sym} 3860 290 0 1 {name=l113 lab=replica_source}
C {devices/lab_pin.sym} 3860 260 0 1 {name=l114 lab=replica_source}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4320 520 0 0 {name=M24 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt, so that ok_n follows vdd early in
the ramp and bias_ok stays low} 4450 510 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4340 550 0 1 {name=l115 lab=ok_n}
C {devices/lab_pin.sym} 4300 520 0 0 {name=l116 lab=sense}
C {devices/lab_pin.sym} 4340 490 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 4340 520 0 1 {name=l118 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4320 780 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4340 750 0 1 {name=l119 lab=ok_n}
C {devices/lab_pin.sym} 4300 780 0 0 {name=l120 lab=sense}
C {devices/lab_pin.sym} 4340 810 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 4340 780 0 1 {name=l122 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4800 520 0 0 {name=M26 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4820 550 0 1 {name=l123 lab=bias_ok}
C {devices/lab_pin.sym} 4780 520 0 0 {name=l124 lab=ok_n}
C {devices/lab_pin.sym} 4820 490 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 4820 520 0 1 {name=l126 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4800 780 0 0 {name=M27 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4820 750 0 1 {name=l127 lab=bias_ok}
C {devices/lab_pin.sym} 4780 780 0 0 {name=l128 lab=ok_n}
C {devices/lab_pin.sym} 4820 810 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 4820 780 0 1 {name=l130 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3360 260 0 0 {name=M22 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pulls vgpb down with about 20 uA until
bias_ok, the slow ota closes the last 20 %} 3490 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3380 230 0 1 {name=l131 lab=vgpb}
C {devices/lab_pin.sym} 3340 260 0 0 {name=l132 lab=ok_n}
C {devices/lab_pin.sym} 3380 290 0 1 {name=l133 lab=vss}
C {devices/lab_pin.sym} 3380 260 0 1 {name=l134 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1160 0 0 {name=R1 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1130 0 1 {name=l135 lab=cas_gate}
C {devices/lab_pin.sym} 0 1190 0 1 {name=l136 lab=shift_1}
C {devices/lab_pin.sym} -20 1160 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 140 1160 0 0 {name=R2 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 140 1130 0 1 {name=l138 lab=shift_1}
C {devices/lab_pin.sym} 140 1190 0 1 {name=l139 lab=shift_2}
C {devices/lab_pin.sym} 120 1160 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 280 1160 0 0 {name=R3 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 1130 0 1 {name=l141 lab=shift_2}
C {devices/lab_pin.sym} 280 1190 0 1 {name=l142 lab=shift_3}
C {devices/lab_pin.sym} 260 1160 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 1160 0 0 {name=R4 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l144 lab=shift_3}
C {devices/lab_pin.sym} 420 1190 0 1 {name=l145 lab=shift_4}
C {devices/lab_pin.sym} 400 1160 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 1160 0 0 {name=R5 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 1130 0 1 {name=l147 lab=shift_4}
C {devices/lab_pin.sym} 560 1190 0 1 {name=l148 lab=shift_5}
C {devices/lab_pin.sym} 540 1160 0 0 {name=l149 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 1160 0 0 {name=R6 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1130 0 1 {name=l150 lab=shift_5}
C {devices/lab_pin.sym} 700 1190 0 1 {name=l151 lab=shift_6}
C {devices/lab_pin.sym} 680 1160 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 840 1160 0 0 {name=R7 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1130 0 1 {name=l153 lab=shift_6}
C {devices/lab_pin.sym} 840 1190 0 1 {name=l154 lab=shift_7}
C {devices/lab_pin.sym} 820 1160 0 0 {name=l155 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 980 1160 0 0 {name=R8 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 1130 0 1 {name=l156 lab=shift_7}
C {devices/lab_pin.sym} 980 1190 0 1 {name=l157 lab=shift_8}
C {devices/lab_pin.sym} 960 1160 0 0 {name=l158 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1120 1160 0 0 {name=R9 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 1130 0 1 {name=l159 lab=shift_8}
C {devices/lab_pin.sym} 1120 1190 0 1 {name=l160 lab=shift_9}
C {devices/lab_pin.sym} 1100 1160 0 0 {name=l161 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1260 1160 0 0 {name=R10 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 1130 0 1 {name=l162 lab=shift_9}
C {devices/lab_pin.sym} 1260 1190 0 1 {name=l163 lab=shift_10}
C {devices/lab_pin.sym} 1240 1160 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 1160 0 0 {name=R11 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 1130 0 1 {name=l165 lab=shift_10}
C {devices/lab_pin.sym} 1400 1190 0 1 {name=l166 lab=shift_11}
C {devices/lab_pin.sym} 1380 1160 0 0 {name=l167 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1540 1160 0 0 {name=R12 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1540 1130 0 1 {name=l168 lab=shift_11}
C {devices/lab_pin.sym} 1540 1190 0 1 {name=l169 lab=shift_12}
C {devices/lab_pin.sym} 1520 1160 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1680 1160 0 0 {name=R13 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 1130 0 1 {name=l171 lab=shift_12}
C {devices/lab_pin.sym} 1680 1190 0 1 {name=l172 lab=shift_13}
C {devices/lab_pin.sym} 1660 1160 0 0 {name=l173 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1820 1160 0 0 {name=R14 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 1130 0 1 {name=l174 lab=shift_13}
C {devices/lab_pin.sym} 1820 1190 0 1 {name=l175 lab=shift_14}
C {devices/lab_pin.sym} 1800 1160 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1960 1160 0 0 {name=R15 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1960 1130 0 1 {name=l177 lab=shift_14}
C {devices/lab_pin.sym} 1960 1190 0 1 {name=l178 lab=cas_diode}
C {devices/lab_pin.sym} 1940 1160 0 0 {name=l179 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1470 0 0 {name=R16 L=28 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1440 0 1 {name=l180 lab=steer}
C {devices/lab_pin.sym} 0 1500 0 1 {name=l181 lab=steer_1}
C {devices/lab_pin.sym} -20 1470 0 0 {name=l182 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 140 1470 0 0 {name=R17 L=28 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 140 1440 0 1 {name=l183 lab=steer_1}
C {devices/lab_pin.sym} 140 1500 0 1 {name=l184 lab=steer_2}
C {devices/lab_pin.sym} 120 1470 0 0 {name=l185 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 280 1470 0 0 {name=R18 L=28 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 1440 0 1 {name=l186 lab=steer_2}
C {devices/lab_pin.sym} 280 1500 0 1 {name=l187 lab=steer_3}
C {devices/lab_pin.sym} 260 1470 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 1470 0 0 {name=R19 L=28 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 1440 0 1 {name=l189 lab=steer_3}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l190 lab=steer_4}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l191 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 1470 0 0 {name=R20 L=28 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 1440 0 1 {name=l192 lab=steer_4}
C {devices/lab_pin.sym} 560 1500 0 1 {name=l193 lab=steer_5}
C {devices/lab_pin.sym} 540 1470 0 0 {name=l194 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 1470 0 0 {name=R21 L=28 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1440 0 1 {name=l195 lab=steer_5}
C {devices/lab_pin.sym} 700 1500 0 1 {name=l196 lab=tail_drain}
C {devices/lab_pin.sym} 680 1470 0 0 {name=l197 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1780 0 0 {name=R70 L=22.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1750 0 1 {name=l198 lab=vcd}
C {devices/lab_pin.sym} 0 1810 0 1 {name=l199 lab=cascode_shift_1}
C {devices/lab_pin.sym} -20 1780 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 140 1780 0 0 {name=R71 L=22.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 140 1750 0 1 {name=l201 lab=cascode_shift_1}
C {devices/lab_pin.sym} 140 1810 0 1 {name=l202 lab=cascode_shift_2}
C {devices/lab_pin.sym} 120 1780 0 0 {name=l203 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 280 1780 0 0 {name=R72 L=22.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 1750 0 1 {name=l204 lab=cascode_shift_2}
C {devices/lab_pin.sym} 280 1810 0 1 {name=l205 lab=vcas}
C {devices/lab_pin.sym} 260 1780 0 0 {name=l206 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 2090 0 0 {name=R80 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2060 0 1 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 0 2120 0 1 {name=l208 lab=vocm_hi_1}
C {devices/lab_pin.sym} -20 2090 0 0 {name=l209 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 140 2090 0 0 {name=R81 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 140 2060 0 1 {name=l210 lab=vocm_hi_1}
C {devices/lab_pin.sym} 140 2120 0 1 {name=l211 lab=vocm_hi_2}
C {devices/lab_pin.sym} 120 2090 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 280 2090 0 0 {name=R82 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 2060 0 1 {name=l213 lab=vocm_hi_2}
C {devices/lab_pin.sym} 280 2120 0 1 {name=l214 lab=vocm_hi_3}
C {devices/lab_pin.sym} 260 2090 0 0 {name=l215 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 2090 0 0 {name=R83 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 2060 0 1 {name=l216 lab=vocm_hi_3}
C {devices/lab_pin.sym} 420 2120 0 1 {name=l217 lab=vocm_hi_4}
C {devices/lab_pin.sym} 400 2090 0 0 {name=l218 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 2090 0 0 {name=R84 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 2060 0 1 {name=l219 lab=vocm_hi_4}
C {devices/lab_pin.sym} 560 2120 0 1 {name=l220 lab=vocm_hi_5}
C {devices/lab_pin.sym} 540 2090 0 0 {name=l221 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 2090 0 0 {name=R85 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 2060 0 1 {name=l222 lab=vocm_hi_5}
C {devices/lab_pin.sym} 700 2120 0 1 {name=l223 lab=vocm_hi_6}
C {devices/lab_pin.sym} 680 2090 0 0 {name=l224 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 840 2090 0 0 {name=R86 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 2060 0 1 {name=l225 lab=vocm_hi_6}
C {devices/lab_pin.sym} 840 2120 0 1 {name=l226 lab=vocm_hi_7}
C {devices/lab_pin.sym} 820 2090 0 0 {name=l227 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 980 2090 0 0 {name=R87 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 2060 0 1 {name=l228 lab=vocm_hi_7}
C {devices/lab_pin.sym} 980 2120 0 1 {name=l229 lab=vocm_hi_8}
C {devices/lab_pin.sym} 960 2090 0 0 {name=l230 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1120 2090 0 0 {name=R88 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 2060 0 1 {name=l231 lab=vocm_hi_8}
C {devices/lab_pin.sym} 1120 2120 0 1 {name=l232 lab=vocm_hi_9}
C {devices/lab_pin.sym} 1100 2090 0 0 {name=l233 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1260 2090 0 0 {name=R89 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 2060 0 1 {name=l234 lab=vocm_hi_9}
C {devices/lab_pin.sym} 1260 2120 0 1 {name=l235 lab=vocm_hi_10}
C {devices/lab_pin.sym} 1240 2090 0 0 {name=l236 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 2090 0 0 {name=R90 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 2060 0 1 {name=l237 lab=vocm_hi_10}
C {devices/lab_pin.sym} 1400 2120 0 1 {name=l238 lab=vocm_hi_11}
C {devices/lab_pin.sym} 1380 2090 0 0 {name=l239 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1540 2090 0 0 {name=R91 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1540 2060 0 1 {name=l240 lab=vocm_hi_11}
C {devices/lab_pin.sym} 1540 2120 0 1 {name=l241 lab=vocm_hi_12}
C {devices/lab_pin.sym} 1520 2090 0 0 {name=l242 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1680 2090 0 0 {name=R92 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 2060 0 1 {name=l243 lab=vocm_hi_12}
C {devices/lab_pin.sym} 1680 2120 0 1 {name=l244 lab=vocm_hi_13}
C {devices/lab_pin.sym} 1660 2090 0 0 {name=l245 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1820 2090 0 0 {name=R93 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 2060 0 1 {name=l246 lab=vocm_hi_13}
C {devices/lab_pin.sym} 1820 2120 0 1 {name=l247 lab=vocm_hi_14}
C {devices/lab_pin.sym} 1800 2090 0 0 {name=l248 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1960 2090 0 0 {name=R94 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1960 2060 0 1 {name=l249 lab=vocm_hi_14}
C {devices/lab_pin.sym} 1960 2120 0 1 {name=l250 lab=vocm_hi_15}
C {devices/lab_pin.sym} 1940 2090 0 0 {name=l251 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2100 2090 0 0 {name=R95 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 2060 0 1 {name=l252 lab=vocm_hi_15}
C {devices/lab_pin.sym} 2100 2120 0 1 {name=l253 lab=vocm_hi_16}
C {devices/lab_pin.sym} 2080 2090 0 0 {name=l254 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 2240 0 0 {name=R96 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2210 0 1 {name=l255 lab=vocm_hi_16}
C {devices/lab_pin.sym} 0 2270 0 1 {name=l256 lab=vocm}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l257 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 2550 0 0 {name=R97 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2520 0 1 {name=l258 lab=vocm}
C {devices/lab_pin.sym} 0 2580 0 1 {name=l259 lab=vocm_lo_1}
C {devices/lab_pin.sym} -20 2550 0 0 {name=l260 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 140 2550 0 0 {name=R98 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 140 2520 0 1 {name=l261 lab=vocm_lo_1}
C {devices/lab_pin.sym} 140 2580 0 1 {name=l262 lab=vocm_lo_2}
C {devices/lab_pin.sym} 120 2550 0 0 {name=l263 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 280 2550 0 0 {name=R99 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 2520 0 1 {name=l264 lab=vocm_lo_2}
C {devices/lab_pin.sym} 280 2580 0 1 {name=l265 lab=vocm_lo_3}
C {devices/lab_pin.sym} 260 2550 0 0 {name=l266 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 2550 0 0 {name=R100 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 2520 0 1 {name=l267 lab=vocm_lo_3}
C {devices/lab_pin.sym} 420 2580 0 1 {name=l268 lab=vocm_lo_4}
C {devices/lab_pin.sym} 400 2550 0 0 {name=l269 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 2550 0 0 {name=R101 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 2520 0 1 {name=l270 lab=vocm_lo_4}
C {devices/lab_pin.sym} 560 2580 0 1 {name=l271 lab=vocm_lo_5}
C {devices/lab_pin.sym} 540 2550 0 0 {name=l272 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 2550 0 0 {name=R102 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 2520 0 1 {name=l273 lab=vocm_lo_5}
C {devices/lab_pin.sym} 700 2580 0 1 {name=l274 lab=vocm_lo_6}
C {devices/lab_pin.sym} 680 2550 0 0 {name=l275 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 840 2550 0 0 {name=R103 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 2520 0 1 {name=l276 lab=vocm_lo_6}
C {devices/lab_pin.sym} 840 2580 0 1 {name=l277 lab=vocm_lo_7}
C {devices/lab_pin.sym} 820 2550 0 0 {name=l278 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 980 2550 0 0 {name=R104 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 2520 0 1 {name=l279 lab=vocm_lo_7}
C {devices/lab_pin.sym} 980 2580 0 1 {name=l280 lab=vocm_lo_8}
C {devices/lab_pin.sym} 960 2550 0 0 {name=l281 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1120 2550 0 0 {name=R105 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 2520 0 1 {name=l282 lab=vocm_lo_8}
C {devices/lab_pin.sym} 1120 2580 0 1 {name=l283 lab=vocm_lo_9}
C {devices/lab_pin.sym} 1100 2550 0 0 {name=l284 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1260 2550 0 0 {name=R106 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 2520 0 1 {name=l285 lab=vocm_lo_9}
C {devices/lab_pin.sym} 1260 2580 0 1 {name=l286 lab=vocm_lo_10}
C {devices/lab_pin.sym} 1240 2550 0 0 {name=l287 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 2550 0 0 {name=R107 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 2520 0 1 {name=l288 lab=vocm_lo_10}
C {devices/lab_pin.sym} 1400 2580 0 1 {name=l289 lab=vocm_lo_11}
C {devices/lab_pin.sym} 1380 2550 0 0 {name=l290 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1540 2550 0 0 {name=R108 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1540 2520 0 1 {name=l291 lab=vocm_lo_11}
C {devices/lab_pin.sym} 1540 2580 0 1 {name=l292 lab=vocm_lo_12}
C {devices/lab_pin.sym} 1520 2550 0 0 {name=l293 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1680 2550 0 0 {name=R109 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 2520 0 1 {name=l294 lab=vocm_lo_12}
C {devices/lab_pin.sym} 1680 2580 0 1 {name=l295 lab=vocm_lo_13}
C {devices/lab_pin.sym} 1660 2550 0 0 {name=l296 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1820 2550 0 0 {name=R110 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 2520 0 1 {name=l297 lab=vocm_lo_13}
C {devices/lab_pin.sym} 1820 2580 0 1 {name=l298 lab=vocm_lo_14}
C {devices/lab_pin.sym} 1800 2550 0 0 {name=l299 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1960 2550 0 0 {name=R111 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1960 2520 0 1 {name=l300 lab=vocm_lo_14}
C {devices/lab_pin.sym} 1960 2580 0 1 {name=l301 lab=vocm_lo_15}
C {devices/lab_pin.sym} 1940 2550 0 0 {name=l302 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2100 2550 0 0 {name=R112 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 2520 0 1 {name=l303 lab=vocm_lo_15}
C {devices/lab_pin.sym} 2100 2580 0 1 {name=l304 lab=vocm_lo_16}
C {devices/lab_pin.sym} 2080 2550 0 0 {name=l305 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 2700 0 0 {name=R113 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2670 0 1 {name=l306 lab=vocm_lo_16}
C {devices/lab_pin.sym} 0 2730 0 1 {name=l307 lab=vocm_lo_17}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l308 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 140 2700 0 0 {name=R114 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 140 2670 0 1 {name=l309 lab=vocm_lo_17}
C {devices/lab_pin.sym} 140 2730 0 1 {name=l310 lab=vocm_lo_18}
C {devices/lab_pin.sym} 120 2700 0 0 {name=l311 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 280 2700 0 0 {name=R115 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 2670 0 1 {name=l312 lab=vocm_lo_18}
C {devices/lab_pin.sym} 280 2730 0 1 {name=l313 lab=vocm_lo_19}
C {devices/lab_pin.sym} 260 2700 0 0 {name=l314 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 2700 0 0 {name=R116 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 2670 0 1 {name=l315 lab=vocm_lo_19}
C {devices/lab_pin.sym} 420 2730 0 1 {name=l316 lab=vocm_lo_20}
C {devices/lab_pin.sym} 400 2700 0 0 {name=l317 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 2700 0 0 {name=R117 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 2670 0 1 {name=l318 lab=vocm_lo_20}
C {devices/lab_pin.sym} 560 2730 0 1 {name=l319 lab=vocm_lo_21}
C {devices/lab_pin.sym} 540 2700 0 0 {name=l320 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 2700 0 0 {name=R118 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 2670 0 1 {name=l321 lab=vocm_lo_21}
C {devices/lab_pin.sym} 700 2730 0 1 {name=l322 lab=vocm_lo_22}
C {devices/lab_pin.sym} 680 2700 0 0 {name=l323 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 840 2700 0 0 {name=R119 L=30 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 2670 0 1 {name=l324 lab=vocm_lo_22}
C {devices/lab_pin.sym} 840 2730 0 1 {name=l325 lab=vss}
C {devices/lab_pin.sym} 820 2700 0 0 {name=l326 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 3010 0 0 {name=R54 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2980 0 1 {name=l327 lab=replica_source}
C {devices/lab_pin.sym} 0 3040 0 1 {name=l328 lab=replica_1}
C {devices/lab_pin.sym} -20 3010 0 0 {name=l329 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 140 3010 0 0 {name=R55 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 140 2980 0 1 {name=l330 lab=replica_1}
C {devices/lab_pin.sym} 140 3040 0 1 {name=l331 lab=replica_2}
C {devices/lab_pin.sym} 120 3010 0 0 {name=l332 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 280 3010 0 0 {name=R56 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 2980 0 1 {name=l333 lab=replica_2}
C {devices/lab_pin.sym} 280 3040 0 1 {name=l334 lab=replica_3}
C {devices/lab_pin.sym} 260 3010 0 0 {name=l335 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 3010 0 0 {name=R57 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 2980 0 1 {name=l336 lab=replica_3}
C {devices/lab_pin.sym} 420 3040 0 1 {name=l337 lab=replica_4}
C {devices/lab_pin.sym} 400 3010 0 0 {name=l338 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 3010 0 0 {name=R58 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 2980 0 1 {name=l339 lab=replica_4}
C {devices/lab_pin.sym} 560 3040 0 1 {name=l340 lab=replica_5}
C {devices/lab_pin.sym} 540 3010 0 0 {name=l341 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 3010 0 0 {name=R59 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 2980 0 1 {name=l342 lab=replica_5}
C {devices/lab_pin.sym} 700 3040 0 1 {name=l343 lab=vss}
C {devices/lab_pin.sym} 680 3010 0 0 {name=l344 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 3320 0 0 {name=RZ1 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 3290 0 1 {name=l345 lab=vgpb}
C {devices/lab_pin.sym} 0 3350 0 1 {name=l346 lab=zero_1}
C {devices/lab_pin.sym} -20 3320 0 0 {name=l347 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 140 3320 0 0 {name=RZ2 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 140 3290 0 1 {name=l348 lab=zero_1}
C {devices/lab_pin.sym} 140 3350 0 1 {name=l349 lab=zero}
C {devices/lab_pin.sym} 120 3320 0 0 {name=l350 lab=vss}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=nb1}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=nb2}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vgpb}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=vtn}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=vcas}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=vcd}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=vocm}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=bias_ok}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=ib_ota}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=ib_cm}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=ib_pre}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=ib_ota_ref}
C {devices/opin.sym} -400 480 0 0 {name=p13 lab=vbl}
C {devices/ipin.sym} -400 520 0 0 {name=p14 lab=rg}
C {devices/ipin.sym} -400 560 0 0 {name=p15 lab=icm}
C {devices/iopin.sym} -400 600 0 0 {name=p16 lab=vdd}
C {devices/iopin.sym} -400 640 0 0 {name=p17 lab=vss}
T {level shift, i_b/4 x 15 units} -20 1070 0 0 0.25 0.25 {}
T {i_b/8 through this string holds the steering node about 0.25 V
above the pair sources, whatever their vgs} -20 1380 0 0 0.25 0.25 {}
T {vcd sits i_b/8 x 3 units above vcas, so the
steering devices keep about 0.2 V across them} -20 1690 0 0 0.25 0.25 {}
T {vocm = 23/40 vdd, about 6 uA} -20 2000 0 0 0.25 0.25 {}
T {4 x rb in units, for the bias_ok replica} -20 2920 0 0 0.25 0.25 {}
T {zero of the bias loop near the nb2 pole} -20 3230 0 0 0.25 0.25 {}
