v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -650 -400 0 0 {name=p1 lab=cm}
C {devices/ipin.sym} -650 -380 0 0 {name=p2 lab=vocm}
C {devices/ipin.sym} -650 -360 0 0 {name=p3 lab=vtn}
C {devices/ipin.sym} -650 -340 0 0 {name=p4 lab=vbl}
C {devices/ipin.sym} -650 -320 0 0 {name=p5 lab=inp}
C {devices/ipin.sym} -650 -300 0 0 {name=p6 lab=inn}
C {devices/ipin.sym} -650 -280 0 0 {name=p7 lab=b3}
C {devices/ipin.sym} -650 -260 0 0 {name=p8 lab=b2}
C {devices/ipin.sym} -650 -240 0 0 {name=p9 lab=b1}
C {devices/ipin.sym} -650 -220 0 0 {name=p10 lab=b0}
C {devices/ipin.sym} -650 -200 0 0 {name=p11 lab=ibias}
C {devices/opin.sym} -500 -400 0 0 {name=p12 lab=vgp}
C {devices/opin.sym} -500 -380 0 0 {name=p13 lab=vcp}
C {devices/opin.sym} -500 -360 0 0 {name=p14 lab=icm}
C {devices/iopin.sym} -350 -400 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} -350 -380 0 0 {name=p16 lab=vss}
T {written by gulsa_cmfb.tcl} -600 -500 0 0 0.2 0.2 {}
T {replica, weight 1} -200 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MRTa W=9 L=1.1 nf=3 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 lab=rsa}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=vtn}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
T {1/64 of a tail, same 3 um fingers} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=MRBa W=3 L=3 nf=1 model=pfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 230 0 0 {name=l21 lab=rca}
C {devices/lab_pin.sym} 380 200 0 0 {name=l22 lab=vbl}
C {devices/lab_pin.sym} 420 170 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 420 200 0 0 {name=l24 lab=vdd}
T {1/64 of a bleed, same 3 um fingers} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MRCa W=3.75 L=0.6 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 170 0 0 {name=l25 lab=rca}
C {devices/lab_pin.sym} 780 200 0 0 {name=l26 lab=icm}
C {devices/lab_pin.sym} 820 230 0 0 {name=l27 lab=rsa}
C {devices/lab_pin.sym} 820 200 0 0 {name=l28 lab=rsa}
T {input device finger at its density, holds the tail drain} 840 240 0 0 0.2 0.2 {}
C {gulsa_pw2dn.sym} 1200 200 0 0 {name=DWa area=12 perim=15 spiceprefix=X}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l29 lab=rsa}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l30 lab=vdd}
T {own p-well in the deep n-well} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MRSa W=2 L=0.15 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l31 lab=vgp}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l33 lab=rca}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l34 lab=vss}
T {always on, matches the switches} 1640 240 0 0 0.2 0.2 {}
T {replica, weight 1} -200 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MRT0 W=9 L=1.1 nf=3 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 0 {name=l35 lab=rs0}
C {devices/lab_pin.sym} -20 400 0 0 {name=l36 lab=vtn}
C {devices/lab_pin.sym} 20 430 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l38 lab=vss}
T {1/64 of a tail, same 3 um fingers} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=MRB0 W=3 L=3 nf=1 model=pfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 430 0 0 {name=l39 lab=rc0}
C {devices/lab_pin.sym} 380 400 0 0 {name=l40 lab=vbl}
C {devices/lab_pin.sym} 420 370 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 420 400 0 0 {name=l42 lab=vdd}
T {1/64 of a bleed, same 3 um fingers} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MRC0 W=3.75 L=0.6 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 370 0 0 {name=l43 lab=rc0}
C {devices/lab_pin.sym} 780 400 0 0 {name=l44 lab=icm}
C {devices/lab_pin.sym} 820 430 0 0 {name=l45 lab=rs0}
C {devices/lab_pin.sym} 820 400 0 0 {name=l46 lab=rs0}
T {input device finger at its density, holds the tail drain} 840 440 0 0 0.2 0.2 {}
C {gulsa_pw2dn.sym} 1200 400 0 0 {name=DW0 area=12 perim=15 spiceprefix=X}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l47 lab=rs0}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l48 lab=vdd}
T {own p-well in the deep n-well} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MRS0 W=2 L=0.15 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l49 lab=vgp}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l50 lab=b0}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l51 lab=rc0}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l52 lab=vss}
T {switch to the diode} 1640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MRD0 W=2 L=0.15 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l54 lab=b0n}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l55 lab=rc0}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l56 lab=vss}
T {switch to vdd, keeps the source running} 2040 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 400 0 0 {name=MIPb0 W=1 L=0.15 nf=1 model=pfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l57 lab=b0n}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l58 lab=b0}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l60 lab=vdd}
T {inverter} 2440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=MINb0 W=0.5 L=0.15 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 370 0 0 {name=l61 lab=b0n}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l62 lab=b0}
C {devices/lab_pin.sym} 2820 430 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2820 400 0 0 {name=l64 lab=vss}
T {inverter} 2840 440 0 0 0.2 0.2 {}
T {replica, weight 2} -200 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MRT1 W=18 L=1.1 nf=6 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 0 {name=l65 lab=rs1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 lab=vtn}
C {devices/lab_pin.sym} 20 630 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l68 lab=vss}
T {1/64 of a tail, same 3 um fingers} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MRB1 W=6 L=3 nf=2 model=pfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 630 0 0 {name=l69 lab=rc1}
C {devices/lab_pin.sym} 380 600 0 0 {name=l70 lab=vbl}
C {devices/lab_pin.sym} 420 570 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 420 600 0 0 {name=l72 lab=vdd}
T {1/64 of a bleed, same 3 um fingers} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MRC1 W=7.5 L=0.6 nf=2 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 570 0 0 {name=l73 lab=rc1}
C {devices/lab_pin.sym} 780 600 0 0 {name=l74 lab=icm}
C {devices/lab_pin.sym} 820 630 0 0 {name=l75 lab=rs1}
C {devices/lab_pin.sym} 820 600 0 0 {name=l76 lab=rs1}
T {input device finger at its density, holds the tail drain} 840 640 0 0 0.2 0.2 {}
C {gulsa_pw2dn.sym} 1200 600 0 0 {name=DW1 area=16 perim=18 spiceprefix=X}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l77 lab=rs1}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l78 lab=vdd}
T {own p-well in the deep n-well} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MRS1 W=4 L=0.15 nf=2 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l79 lab=vgp}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l80 lab=b1}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l81 lab=rc1}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l82 lab=vss}
T {switch to the diode} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MRD1 W=4 L=0.15 nf=2 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l84 lab=b1n}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l85 lab=rc1}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l86 lab=vss}
T {switch to vdd, keeps the source running} 2040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=MIPb1 W=1 L=0.15 nf=1 model=pfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l87 lab=b1n}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l88 lab=b1}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l90 lab=vdd}
T {inverter} 2440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=MINb1 W=0.5 L=0.15 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 570 0 0 {name=l91 lab=b1n}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l92 lab=b1}
C {devices/lab_pin.sym} 2820 630 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l94 lab=vss}
T {inverter} 2840 640 0 0 0.2 0.2 {}
T {replica, weight 4} -200 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MRT2 W=36 L=1.1 nf=12 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 0 {name=l95 lab=rs2}
C {devices/lab_pin.sym} -20 800 0 0 {name=l96 lab=vtn}
C {devices/lab_pin.sym} 20 830 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l98 lab=vss}
T {1/64 of a tail, same 3 um fingers} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 800 0 0 {name=MRB2 W=12 L=3 nf=4 model=pfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 830 0 0 {name=l99 lab=rc2}
C {devices/lab_pin.sym} 380 800 0 0 {name=l100 lab=vbl}
C {devices/lab_pin.sym} 420 770 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 420 800 0 0 {name=l102 lab=vdd}
T {1/64 of a bleed, same 3 um fingers} 440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MRC2 W=15.0 L=0.6 nf=4 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 770 0 0 {name=l103 lab=rc2}
C {devices/lab_pin.sym} 780 800 0 0 {name=l104 lab=icm}
C {devices/lab_pin.sym} 820 830 0 0 {name=l105 lab=rs2}
C {devices/lab_pin.sym} 820 800 0 0 {name=l106 lab=rs2}
T {input device finger at its density, holds the tail drain} 840 840 0 0 0.2 0.2 {}
C {gulsa_pw2dn.sym} 1200 800 0 0 {name=DW2 area=24 perim=24 spiceprefix=X}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l107 lab=rs2}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l108 lab=vdd}
T {own p-well in the deep n-well} 1240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MRS2 W=8 L=0.15 nf=4 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l109 lab=vgp}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l110 lab=b2}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l111 lab=rc2}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l112 lab=vss}
T {switch to the diode} 1640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=MRD2 W=8 L=0.15 nf=4 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l114 lab=b2n}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l115 lab=rc2}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l116 lab=vss}
T {switch to vdd, keeps the source running} 2040 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 800 0 0 {name=MIPb2 W=1 L=0.15 nf=1 model=pfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 830 0 0 {name=l117 lab=b2n}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l118 lab=b2}
C {devices/lab_pin.sym} 2420 770 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l120 lab=vdd}
T {inverter} 2440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 800 0 0 {name=MINb2 W=0.5 L=0.15 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 770 0 0 {name=l121 lab=b2n}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l122 lab=b2}
C {devices/lab_pin.sym} 2820 830 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 2820 800 0 0 {name=l124 lab=vss}
T {inverter} 2840 840 0 0 0.2 0.2 {}
T {replica, weight 8} -200 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MRT3 W=72 L=1.1 nf=24 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 970 0 0 {name=l125 lab=rs3}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l126 lab=vtn}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l128 lab=vss}
T {1/64 of a tail, same 3 um fingers} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1000 0 0 {name=MRB3 W=24 L=3 nf=8 model=pfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l129 lab=rc3}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l130 lab=vbl}
C {devices/lab_pin.sym} 420 970 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l132 lab=vdd}
T {1/64 of a bleed, same 3 um fingers} 440 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MRC3 W=30.0 L=0.6 nf=8 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 970 0 0 {name=l133 lab=rc3}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l134 lab=icm}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l135 lab=rs3}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l136 lab=rs3}
T {input device finger at its density, holds the tail drain} 840 1040 0 0 0.2 0.2 {}
C {gulsa_pw2dn.sym} 1200 1000 0 0 {name=DW3 area=40 perim=36 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l137 lab=rs3}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l138 lab=vdd}
T {own p-well in the deep n-well} 1240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=MRS3 W=16 L=0.15 nf=8 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l139 lab=vgp}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l140 lab=b3}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l141 lab=rc3}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l142 lab=vss}
T {switch to the diode} 1640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=MRD3 W=16 L=0.15 nf=8 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 970 0 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l144 lab=b3n}
C {devices/lab_pin.sym} 2020 1030 0 0 {name=l145 lab=rc3}
C {devices/lab_pin.sym} 2020 1000 0 0 {name=l146 lab=vss}
T {switch to vdd, keeps the source running} 2040 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1000 0 0 {name=MIPb3 W=1 L=0.15 nf=1 model=pfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 1030 0 0 {name=l147 lab=b3n}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l148 lab=b3}
C {devices/lab_pin.sym} 2420 970 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 2420 1000 0 0 {name=l150 lab=vdd}
T {inverter} 2440 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1000 0 0 {name=MINb3 W=0.5 L=0.15 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 970 0 0 {name=l151 lab=b3n}
C {devices/lab_pin.sym} 2780 1000 0 0 {name=l152 lab=b3}
C {devices/lab_pin.sym} 2820 1030 0 0 {name=l153 lab=vss}
C {devices/lab_pin.sym} 2820 1000 0 0 {name=l154 lab=vss}
T {inverter} 2840 1040 0 0 0.2 0.2 {}
T {input common mode for the replica cascodes} -200 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1200 0 0 {name=RCP L=200 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l155 lab=inp}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l156 lab=icm}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l157 lab=vss}
T {46 kOhm, loads the source by 0.1 %} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 1200 0 0 {name=RCN L=200 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l158 lab=inn}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l159 lab=icm}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l160 lab=vss}
T {46 kOhm} 440 1240 0 0 0.2 0.2 {}
T {cascoded diode, a quarter of one side's load} -200 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MPD W=110 L=1.08 nf=6 model=pfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l161 lab=xd}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l162 lab=vgp}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l164 lab=vdd}
T {1/4 of a load source} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1400 0 0 {name=MPDC W=60 L=0.5 nf=6 model=pfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l165 lab=vgp}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l166 lab=vcp}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l167 lab=xd}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l168 lab=vdd}
T {1/4 of a load cascode} 440 1440 0 0 0.2 0.2 {}
T {load cascode gate} -200 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MPM W=1.14 L=1.08 nf=1 model=pfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l169 lab=copy}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l170 lab=vgp}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l172 lab=vdd}
T {1/386 of a load source by size} 40 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MNM1 W=2 L=1 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l173 lab=copy}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l174 lab=copy}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l176 lab=vss}
T {mirror in} 440 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=MNM2 W=4 L=1 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l177 lab=vcp}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l178 lab=copy}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l180 lab=vss}
T {twice the copy, 6.5 uA at code 1111 and tt} 840 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=MNV W=1.5 L=1.1 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l181 lab=vcp}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l182 lab=vtn}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l184 lab=vss}
T {half a tail finger} 1240 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1600 0 0 {name=MPV W=0.5 L=0.5 nf=1 model=pfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1630 0 0 {name=l185 lab=vcp}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l186 lab=vcp}
C {devices/lab_pin.sym} 1620 1570 0 0 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 1620 1600 0 0 {name=l188 lab=vdd}
T {narrow, 0.29 V across the load source at codes 0000 and 1111 at tt} 1640 1640 0 0 0.2 0.2 {}
T {error amplifier, output current into the diode} -200 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MEB W=2 L=1 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l189 lab=ibias}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l190 lab=ibias}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l192 lab=vss}
T {10 uA in} 40 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=MET W=2 L=1 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l193 lab=etail}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l194 lab=ibias}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l196 lab=vss}
T {10 uA tail} 440 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1800 0 0 {name=ME1 W=2 L=2 nf=1 model=nfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l197 lab=emirror}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l198 lab=cm}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l199 lab=etail}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l200 lab=vss}
T {lvt keeps the tail out of triode at ss} 840 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1800 0 0 {name=ME2 W=2 L=2 nf=1 model=nfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l201 lab=vgp}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l202 lab=vocm}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l203 lab=etail}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l204 lab=vss}
T {gm sets the loop crossover} 1240 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=MEM W=4 L=1 nf=1 model=pfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1830 0 0 {name=l205 lab=emirror}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l206 lab=emirror}
C {devices/lab_pin.sym} 1620 1770 0 0 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 1620 1800 0 0 {name=l208 lab=vdd}
T {mirror} 1640 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1800 0 0 {name=MEO W=4 L=1 nf=1 model=pfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 1830 0 0 {name=l209 lab=vgp}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l210 lab=emirror}
C {devices/lab_pin.sym} 2020 1770 0 0 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 2020 1800 0 0 {name=l212 lab=vdd}
T {mirror} 2040 1840 0 0 0.2 0.2 {}
T {integrator} -200 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MAT W=0.5 L=2.5 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l213 lab=atail}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l214 lab=ibias}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l216 lab=vss}
T {1 uA} 40 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2000 0 0 {name=MA1 W=0.42 L=16 nf=1 model=nfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1970 0 0 {name=l217 lab=amirror}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l218 lab=cm}
C {devices/lab_pin.sym} 420 2030 0 0 {name=l219 lab=atail}
C {devices/lab_pin.sym} 420 2000 0 0 {name=l220 lab=vss}
T {gm about 1 uS} 440 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2000 0 0 {name=MA2 W=0.42 L=16 nf=1 model=nfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1970 0 0 {name=l221 lab=vint}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l222 lab=vocm}
C {devices/lab_pin.sym} 820 2030 0 0 {name=l223 lab=atail}
C {devices/lab_pin.sym} 820 2000 0 0 {name=l224 lab=vss}
T {gm about 1 uS} 840 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 0 0 {name=MAM W=2 L=8 nf=1 model=pfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 2030 0 0 {name=l225 lab=amirror}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l226 lab=amirror}
C {devices/lab_pin.sym} 1220 1970 0 0 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 1220 2000 0 0 {name=l228 lab=vdd}
T {mirror, long for matching} 1240 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2000 0 0 {name=MAO W=2 L=8 nf=1 model=pfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 2030 0 0 {name=l229 lab=vint}
C {devices/lab_pin.sym} 1580 2000 0 0 {name=l230 lab=amirror}
C {devices/lab_pin.sym} 1620 1970 0 0 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 1620 2000 0 0 {name=l232 lab=vdd}
T {mirror, long for matching} 1640 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2000 0 0 {name=CINT model=cap_mim_m3_1 W=27.5 L=27.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1970 0 0 {name=l233 lab=vint}
C {devices/lab_pin.sym} 2000 2030 0 0 {name=l234 lab=vss}
T {1.5 pF} 2040 2040 0 0 0.2 0.2 {}
T {integrator output, current into the diode} -200 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MFT W=2 L=1 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l235 lab=ftail}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l236 lab=ibias}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l237 lab=vss}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l238 lab=vss}
T {10 uA tail, sets the correction range} 40 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2200 0 0 {name=MF1 W=4 L=1 nf=1 model=nfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 2170 0 0 {name=l239 lab=fmirror}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l240 lab=vint}
C {devices/lab_pin.sym} 420 2230 0 0 {name=l241 lab=ftail}
C {devices/lab_pin.sym} 420 2200 0 0 {name=l242 lab=vss}
T {gm about 100 uS} 440 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2200 0 0 {name=MF2 W=4 L=1 nf=1 model=nfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 2170 0 0 {name=l243 lab=vgp}
C {devices/lab_pin.sym} 780 2200 0 0 {name=l244 lab=vocm}
C {devices/lab_pin.sym} 820 2230 0 0 {name=l245 lab=ftail}
C {devices/lab_pin.sym} 820 2200 0 0 {name=l246 lab=vss}
T {gm about 100 uS} 840 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2200 0 0 {name=MFM W=8 L=1 nf=1 model=pfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 2230 0 0 {name=l247 lab=fmirror}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l248 lab=fmirror}
C {devices/lab_pin.sym} 1220 2170 0 0 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 1220 2200 0 0 {name=l250 lab=vdd}
T {mirror} 1240 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2200 0 0 {name=MFO W=8 L=1 nf=1 model=pfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 2230 0 0 {name=l251 lab=vgp}
C {devices/lab_pin.sym} 1580 2200 0 0 {name=l252 lab=fmirror}
C {devices/lab_pin.sym} 1620 2170 0 0 {name=l253 lab=vdd}
C {devices/lab_pin.sym} 1620 2200 0 0 {name=l254 lab=vdd}
T {mirror} 1640 2240 0 0 0.2 0.2 {}
T {common-mode capacitor at the load tap} -200 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2400 0 0 {name=CMID model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l255 lab=cm}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l256 lab=vss}
T {9.8 pF, sets the loop crossover} 40 2440 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 2400 0 0 {name=CWG value=10f}
C {devices/lab_pin.sym} 400 2370 0 0 {name=l257 lab=vgp}
C {devices/lab_pin.sym} 400 2430 0 0 {name=l258 lab=vss}
T {wire estimate} 440 2440 0 0 0.2 0.2 {}
