v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -650 -400 0 0 {name=p1 lab=b3}
C {devices/ipin.sym} -650 -380 0 0 {name=p2 lab=b2}
C {devices/ipin.sym} -650 -360 0 0 {name=p3 lab=b1}
C {devices/ipin.sym} -650 -340 0 0 {name=p4 lab=b0}
C {devices/ipin.sym} -650 -320 0 0 {name=p5 lab=vcas}
C {devices/ipin.sym} -650 -300 0 0 {name=p6 lab=vcl}
C {devices/opin.sym} -500 -400 0 0 {name=p7 lab=gl3}
C {devices/opin.sym} -500 -380 0 0 {name=p8 lab=gl2}
C {devices/opin.sym} -500 -360 0 0 {name=p9 lab=gl1}
C {devices/opin.sym} -500 -340 0 0 {name=p10 lab=gl0}
C {devices/opin.sym} -500 -320 0 0 {name=p11 lab=gd3}
C {devices/opin.sym} -500 -300 0 0 {name=p12 lab=gd2}
C {devices/opin.sym} -500 -280 0 0 {name=p13 lab=gd1}
C {devices/opin.sym} -500 -260 0 0 {name=p14 lab=gd0}
C {devices/opin.sym} -500 -240 0 0 {name=p15 lab=gc3}
C {devices/opin.sym} -500 -220 0 0 {name=p16 lab=gc2}
C {devices/opin.sym} -500 -200 0 0 {name=p17 lab=gc1}
C {devices/opin.sym} -500 -180 0 0 {name=p18 lab=gc0}
C {devices/iopin.sym} -350 -400 0 0 {name=p19 lab=vdd}
C {devices/iopin.sym} -350 -380 0 0 {name=p20 lab=vss}
T {written by gulsa_steer.tcl} -600 -500 0 0 0.2 0.2 {}
T {bit 0} -200 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MIP0 W=1 L=0.15 nf=1 model=pfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 230 0 0 {name=l21 lab=bn0}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 lab=b0}
C {devices/lab_pin.sym} 20 170 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 20 200 0 0 {name=l24 lab=vdd}
T {complement} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MIN0 W=0.5 L=0.15 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 0 0 {name=l25 lab=bn0}
C {devices/lab_pin.sym} 380 200 0 0 {name=l26 lab=b0}
C {devices/lab_pin.sym} 420 230 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l28 lab=vss}
T {complement} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MLP0 W=1 L=0.15 nf=1 model=pfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 230 0 0 {name=l29 lab=gl0}
C {devices/lab_pin.sym} 780 200 0 0 {name=l30 lab=bn0}
C {devices/lab_pin.sym} 820 170 0 0 {name=l31 lab=vcas}
C {devices/lab_pin.sym} 820 200 0 0 {name=l32 lab=vdd}
T {load gate high, scaled to its load} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MLN0 W=0.5 L=0.15 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l33 lab=gl0}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l34 lab=bn0}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l36 lab=vss}
T {load gate low} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MDP0 W=1 L=0.15 nf=1 model=pfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l37 lab=gd0}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l38 lab=b0}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l39 lab=vcas}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l40 lab=vdd}
T {dump gate high} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MDN0 W=0.5 L=0.15 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l41 lab=gd0}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l42 lab=b0}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l44 lab=vss}
T {dump gate low} 2040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=MCP0 W=1 L=0.15 nf=1 model=pfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l45 lab=gc0}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l46 lab=bn0}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l47 lab=vcl}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l48 lab=vdd}
T {load cascode gate high} 2440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=MCN0 W=0.5 L=0.15 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 170 0 0 {name=l49 lab=gc0}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l50 lab=bn0}
C {devices/lab_pin.sym} 2820 230 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 2820 200 0 0 {name=l52 lab=vss}
T {load cascode gate low} 2840 240 0 0 0.2 0.2 {}
T {bit 1} -200 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MIP1 W=1 L=0.15 nf=1 model=pfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 430 0 0 {name=l53 lab=bn1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l54 lab=b1}
C {devices/lab_pin.sym} 20 370 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 0 {name=l56 lab=vdd}
T {complement} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MIN1 W=0.5 L=0.15 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 370 0 0 {name=l57 lab=bn1}
C {devices/lab_pin.sym} 380 400 0 0 {name=l58 lab=b1}
C {devices/lab_pin.sym} 420 430 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 420 400 0 0 {name=l60 lab=vss}
T {complement} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MLP1 W=2 L=0.15 nf=1 model=pfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 430 0 0 {name=l61 lab=gl1}
C {devices/lab_pin.sym} 780 400 0 0 {name=l62 lab=bn1}
C {devices/lab_pin.sym} 820 370 0 0 {name=l63 lab=vcas}
C {devices/lab_pin.sym} 820 400 0 0 {name=l64 lab=vdd}
T {load gate high, scaled to its load} 840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MLN1 W=1.0 L=0.15 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l65 lab=gl1}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l66 lab=bn1}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l68 lab=vss}
T {load gate low} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MDP1 W=2 L=0.15 nf=1 model=pfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l69 lab=gd1}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l70 lab=b1}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l71 lab=vcas}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l72 lab=vdd}
T {dump gate high} 1640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MDN1 W=1.0 L=0.15 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l73 lab=gd1}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l74 lab=b1}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l76 lab=vss}
T {dump gate low} 2040 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 400 0 0 {name=MCP1 W=2 L=0.15 nf=1 model=pfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l77 lab=gc1}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l78 lab=bn1}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l79 lab=vcl}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l80 lab=vdd}
T {load cascode gate high} 2440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=MCN1 W=1.0 L=0.15 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 370 0 0 {name=l81 lab=gc1}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l82 lab=bn1}
C {devices/lab_pin.sym} 2820 430 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 2820 400 0 0 {name=l84 lab=vss}
T {load cascode gate low} 2840 440 0 0 0.2 0.2 {}
T {bit 2} -200 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MIP2 W=1 L=0.15 nf=1 model=pfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 630 0 0 {name=l85 lab=bn2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l86 lab=b2}
C {devices/lab_pin.sym} 20 570 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 0 {name=l88 lab=vdd}
T {complement} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MIN2 W=0.5 L=0.15 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 0 {name=l89 lab=bn2}
C {devices/lab_pin.sym} 380 600 0 0 {name=l90 lab=b2}
C {devices/lab_pin.sym} 420 630 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l92 lab=vss}
T {complement} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MLP2 W=4 L=0.15 nf=1 model=pfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 630 0 0 {name=l93 lab=gl2}
C {devices/lab_pin.sym} 780 600 0 0 {name=l94 lab=bn2}
C {devices/lab_pin.sym} 820 570 0 0 {name=l95 lab=vcas}
C {devices/lab_pin.sym} 820 600 0 0 {name=l96 lab=vdd}
T {load gate high, scaled to its load} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MLN2 W=2.0 L=0.15 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l97 lab=gl2}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l98 lab=bn2}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l100 lab=vss}
T {load gate low} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MDP2 W=4 L=0.15 nf=1 model=pfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l101 lab=gd2}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l102 lab=b2}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l103 lab=vcas}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l104 lab=vdd}
T {dump gate high} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MDN2 W=2.0 L=0.15 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l105 lab=gd2}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l106 lab=b2}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l108 lab=vss}
T {dump gate low} 2040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=MCP2 W=4 L=0.15 nf=1 model=pfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l109 lab=gc2}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l110 lab=bn2}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l111 lab=vcl}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l112 lab=vdd}
T {load cascode gate high} 2440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=MCN2 W=2.0 L=0.15 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 570 0 0 {name=l113 lab=gc2}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l114 lab=bn2}
C {devices/lab_pin.sym} 2820 630 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l116 lab=vss}
T {load cascode gate low} 2840 640 0 0 0.2 0.2 {}
T {bit 3} -200 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MIP3 W=1 L=0.15 nf=1 model=pfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 830 0 0 {name=l117 lab=bn3}
C {devices/lab_pin.sym} -20 800 0 0 {name=l118 lab=b3}
C {devices/lab_pin.sym} 20 770 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 0 {name=l120 lab=vdd}
T {complement} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MIN3 W=0.5 L=0.15 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 770 0 0 {name=l121 lab=bn3}
C {devices/lab_pin.sym} 380 800 0 0 {name=l122 lab=b3}
C {devices/lab_pin.sym} 420 830 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 420 800 0 0 {name=l124 lab=vss}
T {complement} 440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MLP3 W=8 L=0.15 nf=1 model=pfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 830 0 0 {name=l125 lab=gl3}
C {devices/lab_pin.sym} 780 800 0 0 {name=l126 lab=bn3}
C {devices/lab_pin.sym} 820 770 0 0 {name=l127 lab=vcas}
C {devices/lab_pin.sym} 820 800 0 0 {name=l128 lab=vdd}
T {load gate high, scaled to its load} 840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MLN3 W=4.0 L=0.15 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l129 lab=gl3}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l130 lab=bn3}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l132 lab=vss}
T {load gate low} 1240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=MDP3 W=8 L=0.15 nf=1 model=pfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l133 lab=gd3}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l134 lab=b3}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l135 lab=vcas}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l136 lab=vdd}
T {dump gate high} 1640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=MDN3 W=4.0 L=0.15 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l137 lab=gd3}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l138 lab=b3}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l140 lab=vss}
T {dump gate low} 2040 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 800 0 0 {name=MCP3 W=8 L=0.15 nf=1 model=pfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 830 0 0 {name=l141 lab=gc3}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l142 lab=bn3}
C {devices/lab_pin.sym} 2420 770 0 0 {name=l143 lab=vcl}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l144 lab=vdd}
T {load cascode gate high} 2440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 800 0 0 {name=MCN3 W=4.0 L=0.15 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 770 0 0 {name=l145 lab=gc3}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l146 lab=bn3}
C {devices/lab_pin.sym} 2820 830 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 2820 800 0 0 {name=l148 lab=vss}
T {load cascode gate low} 2840 840 0 0 0.2 0.2 {}
