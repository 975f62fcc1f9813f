v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -700 -120 0 0 0.4 0.4 {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=t5}
C {devices/ipin.sym} -600 40 0 0 {name=p2 lab=t4}
C {devices/ipin.sym} -600 80 0 0 {name=p3 lab=t3}
C {devices/ipin.sym} -600 120 0 0 {name=p4 lab=t2}
C {devices/ipin.sym} -600 160 0 0 {name=p5 lab=t1}
C {devices/ipin.sym} -600 200 0 0 {name=p6 lab=t0}
C {devices/ipin.sym} -600 240 0 0 {name=p7 lab=half}
C {devices/ipin.sym} -600 280 0 0 {name=p8 lab=iref}
C {devices/iopin.sym} -600 320 0 0 {name=p9 lab=outp}
C {devices/iopin.sym} -600 360 0 0 {name=p10 lab=outn}
C {devices/iopin.sym} -600 400 0 0 {name=p11 lab=rep}
C {devices/iopin.sym} -600 440 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -600 480 0 0 {name=p13 lab=vss}

T {bit 5} -200 -20 0 0 0.4 0.4 {}
T {switch w/l follows its current, so every source sees the same drain voltage} 0 -90 0 0 0.2 0.2 {}
T {every source is the same 1/16 unit with mult, so all units take one model bin and its corner shifts,
and the kit scales each mismatch draw by 1/sqrt(mult)} 1000 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=Msp5 W=2 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {switch as cascode, l=0.5 for gain, w=2 for about 1 ff on outp} 40 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=outp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=gp5}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=src5}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=Msn5 W=2 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches msp5} 540 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 lab=outn}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=gn5}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 lab=src5}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=Mcs5 W=1 L=16 nf=1 mult=64 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {64 half-lsb units of 1/16, 40 ua, strong inversion for low noise} 1040 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l9 lab=src5}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 lab=iref}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=Mfp5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum} 1540 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 lab=t5}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l15 lab=tb5}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=Mfn5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum inverter on vdd} 1540 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l17 lab=tb5}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l18 lab=t5}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=Mgp5 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt, minimum, source on vcas} 2140 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l21 lab=vcas}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=t5}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l23 lab=gp5}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=Mgn5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {vcas rail, lvt p pulls up at ss} 2140 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l25 lab=gp5}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l26 lab=t5}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 0 0 0 {name=Mhp5 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt, minimum, source on vcas} 2740 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l29 lab=vcas}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l30 lab=tb5}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l31 lab=gn5}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l32 lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 2900 0 0 0 {name=Mhn5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {full-swing input keeps the lvt p off} 2740 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2920 -30 0 1 {name=l33 lab=gn5}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l34 lab=tb5}
C {devices/lab_pin.sym} 2920 30 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 2920 0 0 1 {name=l36 lab=vss}

T {bit 4} -200 280 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=Msp4 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {half of bit 5} 40 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 1 {name=l37 lab=outp}
C {devices/lab_pin.sym} -20 300 0 0 {name=l38 lab=gp4}
C {devices/lab_pin.sym} 20 330 0 1 {name=l39 lab=src4}
C {devices/lab_pin.sym} 20 300 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 300 0 0 {name=Msn4 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches msp4} 540 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 270 0 1 {name=l41 lab=outn}
C {devices/lab_pin.sym} 480 300 0 0 {name=l42 lab=gn4}
C {devices/lab_pin.sym} 520 330 0 1 {name=l43 lab=src4}
C {devices/lab_pin.sym} 520 300 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=Mcs4 W=1 L=16 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {32 units, 20 ua} 1040 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l45 lab=src4}
C {devices/lab_pin.sym} 980 300 0 0 {name=l46 lab=iref}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=Mfp4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum} 1540 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l50 lab=t4}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l51 lab=tb4}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=Mfn4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum inverter on vdd} 1540 370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l53 lab=tb4}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l54 lab=t4}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 300 0 0 {name=Mgp4 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt, minimum, source on vcas} 2140 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l57 lab=vcas}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l58 lab=t4}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l59 lab=gp4}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l60 lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 0 {name=Mgn4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as bit 5} 2140 370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 270 0 1 {name=l61 lab=gp4}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l62 lab=t4}
C {devices/lab_pin.sym} 2320 330 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2320 300 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 300 0 0 {name=Mhp4 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt, minimum, source on vcas} 2740 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 270 0 1 {name=l65 lab=vcas}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l66 lab=tb4}
C {devices/lab_pin.sym} 2720 330 0 1 {name=l67 lab=gn4}
C {devices/lab_pin.sym} 2720 300 0 1 {name=l68 lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 2900 300 0 0 {name=Mhn4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as bit 5} 2740 370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2920 270 0 1 {name=l69 lab=gn4}
C {devices/lab_pin.sym} 2880 300 0 0 {name=l70 lab=tb4}
C {devices/lab_pin.sym} 2920 330 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2920 300 0 1 {name=l72 lab=vss}

T {bit 3} -200 580 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=Msp3 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {quarter of bit 5} 40 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 1 {name=l73 lab=outp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 lab=gp3}
C {devices/lab_pin.sym} 20 630 0 1 {name=l75 lab=src3}
C {devices/lab_pin.sym} 20 600 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 600 0 0 {name=Msn3 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches msp3} 540 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 570 0 1 {name=l77 lab=outn}
C {devices/lab_pin.sym} 480 600 0 0 {name=l78 lab=gn3}
C {devices/lab_pin.sym} 520 630 0 1 {name=l79 lab=src3}
C {devices/lab_pin.sym} 520 600 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=Mcs3 W=1 L=16 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {16 units, 10 ua} 1040 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l81 lab=src3}
C {devices/lab_pin.sym} 980 600 0 0 {name=l82 lab=iref}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=Mfp3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum} 1540 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l86 lab=t3}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l87 lab=tb3}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 600 0 0 {name=Mfn3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum inverter on vdd} 1540 670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 570 0 1 {name=l89 lab=tb3}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l90 lab=t3}
C {devices/lab_pin.sym} 1720 630 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1720 600 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 600 0 0 {name=Mgp3 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt, minimum, source on vcas} 2140 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l93 lab=vcas}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l94 lab=t3}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l95 lab=gp3}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l96 lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 2300 600 0 0 {name=Mgn3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as bit 5} 2140 670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 570 0 1 {name=l97 lab=gp3}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l98 lab=t3}
C {devices/lab_pin.sym} 2320 630 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 2320 600 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 600 0 0 {name=Mhp3 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt, minimum, source on vcas} 2740 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 570 0 1 {name=l101 lab=vcas}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l102 lab=tb3}
C {devices/lab_pin.sym} 2720 630 0 1 {name=l103 lab=gn3}
C {devices/lab_pin.sym} 2720 600 0 1 {name=l104 lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 2900 600 0 0 {name=Mhn3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as bit 5} 2740 670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2920 570 0 1 {name=l105 lab=gn3}
C {devices/lab_pin.sym} 2880 600 0 0 {name=l106 lab=tb3}
C {devices/lab_pin.sym} 2920 630 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 2920 600 0 1 {name=l108 lab=vss}

T {bit 2} -200 880 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=Msp2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum width, l=1 for the current density of bit 3} 40 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 870 0 1 {name=l109 lab=outp}
C {devices/lab_pin.sym} -20 900 0 0 {name=l110 lab=gp2}
C {devices/lab_pin.sym} 20 930 0 1 {name=l111 lab=src2}
C {devices/lab_pin.sym} 20 900 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 900 0 0 {name=Msn2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches msp2} 540 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 870 0 1 {name=l113 lab=outn}
C {devices/lab_pin.sym} 480 900 0 0 {name=l114 lab=gn2}
C {devices/lab_pin.sym} 520 930 0 1 {name=l115 lab=src2}
C {devices/lab_pin.sym} 520 900 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=Mcs2 W=1 L=16 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {8 units, 5 ua} 1040 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l117 lab=src2}
C {devices/lab_pin.sym} 980 900 0 0 {name=l118 lab=iref}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 900 0 0 {name=Mfp2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum} 1540 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l122 lab=t2}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l123 lab=tb2}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 900 0 0 {name=Mfn2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum inverter on vdd} 1540 970 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 870 0 1 {name=l125 lab=tb2}
C {devices/lab_pin.sym} 1680 900 0 0 {name=l126 lab=t2}
C {devices/lab_pin.sym} 1720 930 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1720 900 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 900 0 0 {name=Mgp2 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt, minimum, source on vcas} 2140 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 870 0 1 {name=l129 lab=vcas}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l130 lab=t2}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l131 lab=gp2}
C {devices/lab_pin.sym} 2120 900 0 1 {name=l132 lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 2300 900 0 0 {name=Mgn2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as bit 5} 2140 970 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 870 0 1 {name=l133 lab=gp2}
C {devices/lab_pin.sym} 2280 900 0 0 {name=l134 lab=t2}
C {devices/lab_pin.sym} 2320 930 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 2320 900 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 900 0 0 {name=Mhp2 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt, minimum, source on vcas} 2740 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 870 0 1 {name=l137 lab=vcas}
C {devices/lab_pin.sym} 2680 900 0 0 {name=l138 lab=tb2}
C {devices/lab_pin.sym} 2720 930 0 1 {name=l139 lab=gn2}
C {devices/lab_pin.sym} 2720 900 0 1 {name=l140 lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 2900 900 0 0 {name=Mhn2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as bit 5} 2740 970 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2920 870 0 1 {name=l141 lab=gn2}
C {devices/lab_pin.sym} 2880 900 0 0 {name=l142 lab=tb2}
C {devices/lab_pin.sym} 2920 930 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2920 900 0 1 {name=l144 lab=vss}

T {bit 1} -200 1180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=Msp1 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum width, l=2 as bit 2} 40 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l145 lab=outp}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l146 lab=gp1}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l147 lab=src1}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1200 0 0 {name=Msn1 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches msp1} 540 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l149 lab=outn}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l150 lab=gn1}
C {devices/lab_pin.sym} 520 1230 0 1 {name=l151 lab=src1}
C {devices/lab_pin.sym} 520 1200 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=Mcs1 W=1 L=16 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4 units, 2.5 ua} 1040 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l153 lab=src1}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l154 lab=iref}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=Mfp1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum} 1540 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l158 lab=t1}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l159 lab=tb1}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1200 0 0 {name=Mfn1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum inverter on vdd} 1540 1270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 1170 0 1 {name=l161 lab=tb1}
C {devices/lab_pin.sym} 1680 1200 0 0 {name=l162 lab=t1}
C {devices/lab_pin.sym} 1720 1230 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 1720 1200 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1200 0 0 {name=Mgp1 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt, minimum, source on vcas} 2140 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l165 lab=vcas}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l166 lab=t1}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l167 lab=gp1}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l168 lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1200 0 0 {name=Mgn1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as bit 5} 2140 1270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 1170 0 1 {name=l169 lab=gp1}
C {devices/lab_pin.sym} 2280 1200 0 0 {name=l170 lab=t1}
C {devices/lab_pin.sym} 2320 1230 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 2320 1200 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 1200 0 0 {name=Mhp1 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt, minimum, source on vcas} 2740 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 1170 0 1 {name=l173 lab=vcas}
C {devices/lab_pin.sym} 2680 1200 0 0 {name=l174 lab=tb1}
C {devices/lab_pin.sym} 2720 1230 0 1 {name=l175 lab=gn1}
C {devices/lab_pin.sym} 2720 1200 0 1 {name=l176 lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1200 0 0 {name=Mhn1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as bit 5} 2740 1270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2920 1170 0 1 {name=l177 lab=gn1}
C {devices/lab_pin.sym} 2880 1200 0 0 {name=l178 lab=tb1}
C {devices/lab_pin.sym} 2920 1230 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 2920 1200 0 1 {name=l180 lab=vss}

T {bit 0} -200 1480 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1500 0 0 {name=Msp0 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum width, l=4 as bit 2} 40 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l181 lab=outp}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l182 lab=gp0}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l183 lab=src0}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1500 0 0 {name=Msn0 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches msp0} 540 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 1470 0 1 {name=l185 lab=outn}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l186 lab=gn0}
C {devices/lab_pin.sym} 520 1530 0 1 {name=l187 lab=src0}
C {devices/lab_pin.sym} 520 1500 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1500 0 0 {name=Mcs0 W=1 L=16 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2 units, one lsb, 1.25 ua} 1040 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1470 0 1 {name=l189 lab=src0}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l190 lab=iref}
C {devices/lab_pin.sym} 1020 1530 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1500 0 0 {name=Mfp0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum} 1540 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 1470 0 1 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l194 lab=t0}
C {devices/lab_pin.sym} 1520 1530 0 1 {name=l195 lab=tb0}
C {devices/lab_pin.sym} 1520 1500 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1500 0 0 {name=Mfn0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum inverter on vdd} 1540 1570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 1470 0 1 {name=l197 lab=tb0}
C {devices/lab_pin.sym} 1680 1500 0 0 {name=l198 lab=t0}
C {devices/lab_pin.sym} 1720 1530 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 1720 1500 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1500 0 0 {name=Mgp0 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt, minimum, source on vcas} 2140 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 1470 0 1 {name=l201 lab=vcas}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l202 lab=t0}
C {devices/lab_pin.sym} 2120 1530 0 1 {name=l203 lab=gp0}
C {devices/lab_pin.sym} 2120 1500 0 1 {name=l204 lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1500 0 0 {name=Mgn0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as bit 5} 2140 1570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 1470 0 1 {name=l205 lab=gp0}
C {devices/lab_pin.sym} 2280 1500 0 0 {name=l206 lab=t0}
C {devices/lab_pin.sym} 2320 1530 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 2320 1500 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 1500 0 0 {name=Mhp0 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt, minimum, source on vcas} 2740 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 1470 0 1 {name=l209 lab=vcas}
C {devices/lab_pin.sym} 2680 1500 0 0 {name=l210 lab=tb0}
C {devices/lab_pin.sym} 2720 1530 0 1 {name=l211 lab=gn0}
C {devices/lab_pin.sym} 2720 1500 0 1 {name=l212 lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1500 0 0 {name=Mhn0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as bit 5} 2740 1570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2920 1470 0 1 {name=l213 lab=gn0}
C {devices/lab_pin.sym} 2880 1500 0 0 {name=l214 lab=tb0}
C {devices/lab_pin.sym} 2920 1530 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 2920 1500 0 1 {name=l216 lab=vss}

T {half-lsb cell, steered the other way round} -200 1780 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=Msph W=0.42 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum width, l=8 as bit 2} 40 1840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l217 lab=outp}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l218 lab=gph}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l219 lab=srch}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1800 0 0 {name=Msnh W=0.42 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches msph} 540 1840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 1770 0 1 {name=l221 lab=outn}
C {devices/lab_pin.sym} 480 1800 0 0 {name=l222 lab=gnh}
C {devices/lab_pin.sym} 520 1830 0 1 {name=l223 lab=srch}
C {devices/lab_pin.sym} 520 1800 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1800 0 0 {name=Mcsh W=1 L=16.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {one unit, 0.625 ua, drawn 0.1 longer to sit just under half a step} 1040 1840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1770 0 1 {name=l225 lab=srch}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l226 lab=iref}
C {devices/lab_pin.sym} 1020 1830 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 1020 1800 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1800 0 0 {name=Mfph W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum} 1540 1840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 1770 0 1 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l230 lab=half}
C {devices/lab_pin.sym} 1520 1830 0 1 {name=l231 lab=halfb}
C {devices/lab_pin.sym} 1520 1800 0 1 {name=l232 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1800 0 0 {name=Mfnh W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum inverter on vdd} 1540 1870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 1770 0 1 {name=l233 lab=halfb}
C {devices/lab_pin.sym} 1680 1800 0 0 {name=l234 lab=half}
C {devices/lab_pin.sym} 1720 1830 0 1 {name=l235 lab=vss}
C {devices/lab_pin.sym} 1720 1800 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1800 0 0 {name=Mgph W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt, minimum, source on vcas} 2140 1840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 1770 0 1 {name=l237 lab=vcas}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=l238 lab=half}
C {devices/lab_pin.sym} 2120 1830 0 1 {name=l239 lab=gnh}
C {devices/lab_pin.sym} 2120 1800 0 1 {name=l240 lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1800 0 0 {name=Mgnh W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as bit 5} 2140 1870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 1770 0 1 {name=l241 lab=gnh}
C {devices/lab_pin.sym} 2280 1800 0 0 {name=l242 lab=half}
C {devices/lab_pin.sym} 2320 1830 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 2320 1800 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 1800 0 0 {name=Mhph W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt, minimum, source on vcas} 2740 1840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 1770 0 1 {name=l245 lab=vcas}
C {devices/lab_pin.sym} 2680 1800 0 0 {name=l246 lab=halfb}
C {devices/lab_pin.sym} 2720 1830 0 1 {name=l247 lab=gph}
C {devices/lab_pin.sym} 2720 1800 0 1 {name=l248 lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1800 0 0 {name=Mhnh W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {as bit 5} 2740 1870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2920 1770 0 1 {name=l249 lab=gph}
C {devices/lab_pin.sym} 2880 1800 0 0 {name=l250 lab=halfb}
C {devices/lab_pin.sym} 2920 1830 0 1 {name=l251 lab=vss}
C {devices/lab_pin.sym} 2920 1800 0 1 {name=l252 lab=vss}

T {reference, replica output and cascode bias} -200 2080 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=Mref W=1 L=16 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {16 units take the 10 ua reference, vgs about 0.64 v} 40 2240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l253 lab=refd}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l254 lab=iref}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l255 lab=vss}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2050 0 0 {name=Mrefcas W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {copy of the bit 3 switch, holds mref at the sources' drain voltage} 40 2000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 2020 0 1 {name=l257 lab=iref}
C {devices/lab_pin.sym} -20 2050 0 0 {name=l258 lab=vcas}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l259 lab=refd}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l260 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2200 0 0 {name=Mrep W=1 L=16 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {16 units, 10 ua, the array's 127 units over 8 for a quarter-size diode} 1040 2240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 2170 0 1 {name=l261 lab=repd}
C {devices/lab_pin.sym} 980 2200 0 0 {name=l262 lab=iref}
C {devices/lab_pin.sym} 1020 2230 0 1 {name=l263 lab=vss}
C {devices/lab_pin.sym} 1020 2200 0 1 {name=l264 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 2050 0 0 {name=Mrepcas W=0.84 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {always-on switch copy for a high-impedance rep} 1040 2000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 2020 0 1 {name=l265 lab=rep}
C {devices/lab_pin.sym} 980 2050 0 0 {name=l266 lab=vcas}
C {devices/lab_pin.sym} 1020 2080 0 1 {name=l267 lab=repd}
C {devices/lab_pin.sym} 1020 2050 0 1 {name=l268 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2200 0 0 {name=Mbias W=1 L=16 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4 units, 2.5 ua for the cascode bias} 1540 2240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 2170 0 1 {name=l269 lab=pbias}
C {devices/lab_pin.sym} 1480 2200 0 0 {name=l270 lab=iref}
C {devices/lab_pin.sym} 1520 2230 0 1 {name=l271 lab=vss}
C {devices/lab_pin.sym} 1520 2200 0 1 {name=l272 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2050 0 0 {name=Mpbias W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt, vsg 0.78 v at ss leaves room for vcas} 1540 2000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 2020 0 1 {name=l273 lab=vdd}
C {devices/lab_pin.sym} 1480 2050 0 0 {name=l274 lab=pbias}
C {devices/lab_pin.sym} 1520 2080 0 1 {name=l275 lab=pbias}
C {devices/lab_pin.sym} 1520 2050 0 1 {name=l276 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 2050 0 0 {name=Mpcas W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches mpbias} 2140 2000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 2020 0 1 {name=l277 lab=vdd}
C {devices/lab_pin.sym} 2080 2050 0 0 {name=l278 lab=pbias}
C {devices/lab_pin.sym} 2120 2080 0 1 {name=l279 lab=vcas}
C {devices/lab_pin.sym} 2120 2050 0 1 {name=l280 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 2200 0 0 {name=Mcasd W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {switch copy, vcas is its vgs above rcas} 2140 2240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 2170 0 1 {name=l281 lab=vcas}
C {devices/lab_pin.sym} 2080 2200 0 0 {name=l282 lab=vcas}
C {devices/lab_pin.sym} 2120 2230 0 1 {name=l283 lab=casd}
C {devices/lab_pin.sym} 2120 2200 0 1 {name=l284 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2120 2400 0 0 {name=Rcas L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
T {200 kohm, 0.5 v at 2.5 ua holds every source in saturation} 2160 2420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 2370 0 1 {name=l285 lab=casd}
C {devices/lab_pin.sym} 2120 2430 0 1 {name=l286 lab=vss}
C {devices/lab_pin.sym} 2100 2400 0 0 {name=l287 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 2200 0 0 {name=Cvcas W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {200 ff, vcas recovers within 7 ns of a code change} 2740 2240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2700 2170 0 1 {name=l288 lab=vcas}
C {devices/lab_pin.sym} 2700 2230 0 1 {name=l289 lab=vss}
