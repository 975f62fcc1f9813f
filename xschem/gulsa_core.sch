v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -650 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -650 -380 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -650 -360 0 0 {name=p3 lab=vgp}
C {devices/ipin.sym} -650 -340 0 0 {name=p4 lab=vcp}
C {devices/ipin.sym} -650 -320 0 0 {name=p5 lab=vcl}
C {devices/ipin.sym} -650 -300 0 0 {name=p6 lab=vtn}
C {devices/ipin.sym} -650 -280 0 0 {name=p7 lab=vcas}
C {devices/ipin.sym} -650 -260 0 0 {name=p8 lab=vbl}
C {devices/ipin.sym} -650 -240 0 0 {name=p9 lab=gl3}
C {devices/ipin.sym} -650 -220 0 0 {name=p10 lab=gl2}
C {devices/ipin.sym} -650 -200 0 0 {name=p11 lab=gl1}
C {devices/ipin.sym} -650 -180 0 0 {name=p12 lab=gl0}
C {devices/ipin.sym} -650 -160 0 0 {name=p13 lab=gd3}
C {devices/ipin.sym} -650 -140 0 0 {name=p14 lab=gd2}
C {devices/ipin.sym} -650 -120 0 0 {name=p15 lab=gd1}
C {devices/ipin.sym} -650 -100 0 0 {name=p16 lab=gd0}
C {devices/ipin.sym} -650 -80 0 0 {name=p17 lab=gc3}
C {devices/ipin.sym} -650 -60 0 0 {name=p18 lab=gc2}
C {devices/ipin.sym} -650 -40 0 0 {name=p19 lab=gc1}
C {devices/ipin.sym} -650 -20 0 0 {name=p20 lab=gc0}
C {devices/opin.sym} -500 -400 0 0 {name=p21 lab=outp}
C {devices/opin.sym} -500 -380 0 0 {name=p22 lab=outn}
C {devices/opin.sym} -500 -360 0 0 {name=p23 lab=cm}
C {devices/iopin.sym} -350 -400 0 0 {name=p24 lab=srcp}
C {devices/iopin.sym} -350 -380 0 0 {name=p25 lab=srcn}
C {devices/iopin.sym} -350 -360 0 0 {name=p26 lab=rb}
C {devices/iopin.sym} -350 -340 0 0 {name=p27 lab=nb1}
C {devices/iopin.sym} -350 -320 0 0 {name=p28 lab=nb2}
C {devices/iopin.sym} -350 -300 0 0 {name=p29 lab=vdd}
C {devices/iopin.sym} -350 -280 0 0 {name=p30 lab=vss}
T {written by gulsa_core.tcl} -600 -500 0 0 0.2 0.2 {}
T {input pair and tail, side p} -200 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MIp W=240 L=0.6 nf=64 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 0 {name=l31 lab=snp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l32 lab=inp}
C {devices/lab_pin.sym} 20 230 0 0 {name=l33 lab=srcp}
C {devices/lab_pin.sym} 20 200 0 0 {name=l34 lab=srcp}
T {L 0.6 for flicker at 10 MHz, W sets the gain with the tail current} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MTp W=576 L=1.1 nf=192 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 0 0 {name=l35 lab=srcp}
C {devices/lab_pin.sym} 380 200 0 0 {name=l36 lab=vtn}
C {devices/lab_pin.sym} 420 230 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l38 lab=vss}
T {3 um fingers as every vtn copy, L 1.1 for 50 mV above vdsat at ff, 1.62 V and 85 C} 440 240 0 0 0.2 0.2 {}
T {bleed, side p} -200 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MBLp W=192 L=3 nf=64 model=pfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 430 0 0 {name=l39 lab=snp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l40 lab=vbl}
C {devices/lab_pin.sym} 20 370 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 0 {name=l42 lab=vdd}
T {64 x the one-finger bleed diode, L 3 for low gm against its noise} 40 440 0 0 0.2 0.2 {}
T {steering, side p} -200 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MSAp W=24 L=0.5 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 0 {name=l43 lab=lap}
C {devices/lab_pin.sym} -20 600 0 0 {name=l44 lab=vcas}
C {devices/lab_pin.sym} 20 630 0 0 {name=l45 lab=snp}
C {devices/lab_pin.sym} 20 600 0 0 {name=l46 lab=vss}
T {always-on unit, 42 uA at tt behind the bleed, 24 um wide for headroom and 12 um2 for matching} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=MCAp W=10 L=0.5 nf=1 model=nfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 0 {name=l47 lab=outp}
C {devices/lab_pin.sym} 380 600 0 0 {name=l48 lab=vcl}
C {devices/lab_pin.sym} 420 630 0 0 {name=l49 lab=lap}
C {devices/lab_pin.sym} 420 600 0 0 {name=l50 lab=vss}
T {load cascode, L 0.5 for the load and dump split} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=ML0p W=24 L=0.5 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 570 0 0 {name=l51 lab=l0p}
C {devices/lab_pin.sym} 780 600 0 0 {name=l52 lab=gl0}
C {devices/lab_pin.sym} 820 630 0 0 {name=l53 lab=snp}
C {devices/lab_pin.sym} 820 600 0 0 {name=l54 lab=vss}
T {load, weight 1} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=MCL0p W=10 L=0.5 nf=1 model=nfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l55 lab=outp}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l56 lab=gc0}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l57 lab=l0p}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l58 lab=vss}
T {load cascode, off with its segment} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MD0p W=24 L=0.5 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l59 lab=d0p}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l60 lab=gd0}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l61 lab=snp}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l62 lab=vss}
T {dump, weight 1} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 600 0 0 {name=MCD0p W=10 L=0.5 nf=1 model=nfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l64 lab=vcl}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l65 lab=d0p}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l66 lab=vss}
T {dump cascode, same density as the load one} 2040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=ML1p W=48 L=0.5 nf=2 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l67 lab=l1p}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l68 lab=gl1}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l69 lab=snp}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l70 lab=vss}
T {load, weight 2} 2440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 600 0 0 {name=MCL1p W=20 L=0.5 nf=2 model=nfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 570 0 0 {name=l71 lab=outp}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l72 lab=gc1}
C {devices/lab_pin.sym} 2820 630 0 0 {name=l73 lab=l1p}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l74 lab=vss}
T {load cascode, off with its segment} 2840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 600 0 0 {name=MD1p W=48 L=0.5 nf=2 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 570 0 0 {name=l75 lab=d1p}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l76 lab=gd1}
C {devices/lab_pin.sym} 3220 630 0 0 {name=l77 lab=snp}
C {devices/lab_pin.sym} 3220 600 0 0 {name=l78 lab=vss}
T {dump, weight 2} 3240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 600 0 0 {name=MCD1p W=20 L=0.5 nf=2 model=nfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 570 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l80 lab=vcl}
C {devices/lab_pin.sym} 3620 630 0 0 {name=l81 lab=d1p}
C {devices/lab_pin.sym} 3620 600 0 0 {name=l82 lab=vss}
T {dump cascode, same density as the load one} 3640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 600 0 0 {name=ML2p W=96 L=0.5 nf=4 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4020 570 0 0 {name=l83 lab=l2p}
C {devices/lab_pin.sym} 3980 600 0 0 {name=l84 lab=gl2}
C {devices/lab_pin.sym} 4020 630 0 0 {name=l85 lab=snp}
C {devices/lab_pin.sym} 4020 600 0 0 {name=l86 lab=vss}
T {load, weight 4} 4040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 600 0 0 {name=MCL2p W=40 L=0.5 nf=4 model=nfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4420 570 0 0 {name=l87 lab=outp}
C {devices/lab_pin.sym} 4380 600 0 0 {name=l88 lab=gc2}
C {devices/lab_pin.sym} 4420 630 0 0 {name=l89 lab=l2p}
C {devices/lab_pin.sym} 4420 600 0 0 {name=l90 lab=vss}
T {load cascode, off with its segment} 4440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 600 0 0 {name=MD2p W=96 L=0.5 nf=4 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4820 570 0 0 {name=l91 lab=d2p}
C {devices/lab_pin.sym} 4780 600 0 0 {name=l92 lab=gd2}
C {devices/lab_pin.sym} 4820 630 0 0 {name=l93 lab=snp}
C {devices/lab_pin.sym} 4820 600 0 0 {name=l94 lab=vss}
T {dump, weight 4} 4840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5200 600 0 0 {name=MCD2p W=40 L=0.5 nf=4 model=nfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5220 570 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 5180 600 0 0 {name=l96 lab=vcl}
C {devices/lab_pin.sym} 5220 630 0 0 {name=l97 lab=d2p}
C {devices/lab_pin.sym} 5220 600 0 0 {name=l98 lab=vss}
T {dump cascode, same density as the load one} 5240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 600 0 0 {name=ML3p W=192 L=0.5 nf=8 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5620 570 0 0 {name=l99 lab=l3p}
C {devices/lab_pin.sym} 5580 600 0 0 {name=l100 lab=gl3}
C {devices/lab_pin.sym} 5620 630 0 0 {name=l101 lab=snp}
C {devices/lab_pin.sym} 5620 600 0 0 {name=l102 lab=vss}
T {load, weight 8} 5640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6000 600 0 0 {name=MCL3p W=80 L=0.5 nf=8 model=nfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6020 570 0 0 {name=l103 lab=outp}
C {devices/lab_pin.sym} 5980 600 0 0 {name=l104 lab=gc3}
C {devices/lab_pin.sym} 6020 630 0 0 {name=l105 lab=l3p}
C {devices/lab_pin.sym} 6020 600 0 0 {name=l106 lab=vss}
T {load cascode, off with its segment} 6040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6400 600 0 0 {name=MD3p W=192 L=0.5 nf=8 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6420 570 0 0 {name=l107 lab=d3p}
C {devices/lab_pin.sym} 6380 600 0 0 {name=l108 lab=gd3}
C {devices/lab_pin.sym} 6420 630 0 0 {name=l109 lab=snp}
C {devices/lab_pin.sym} 6420 600 0 0 {name=l110 lab=vss}
T {dump, weight 8} 6440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6800 600 0 0 {name=MCD3p W=80 L=0.5 nf=8 model=nfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6820 570 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 6780 600 0 0 {name=l112 lab=vcl}
C {devices/lab_pin.sym} 6820 630 0 0 {name=l113 lab=d3p}
C {devices/lab_pin.sym} 6820 600 0 0 {name=l114 lab=vss}
T {dump cascode, same density as the load one} 6840 640 0 0 0.2 0.2 {}
T {load, side p} -200 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPp W=440 L=1.08 nf=24 model=pfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 830 0 0 {name=l115 lab=xp}
C {devices/lab_pin.sym} -20 800 0 0 {name=l116 lab=vgp}
C {devices/lab_pin.sym} 20 770 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 0 {name=l118 lab=vdd}
T {4 x cmfb diode, long for Rout and noise} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 800 0 0 {name=MPCp W=240 L=0.5 nf=24 model=pfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 830 0 0 {name=l119 lab=outp}
C {devices/lab_pin.sym} 380 800 0 0 {name=l120 lab=vcp}
C {devices/lab_pin.sym} 420 770 0 0 {name=l121 lab=xp}
C {devices/lab_pin.sym} 420 800 0 0 {name=l122 lab=vdd}
T {lvt so vcp fits at 1.62 V, 3/4 of the width a full-current cascode had} 440 840 0 0 0.2 0.2 {}
T {input pair and tail, side n} -200 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MIn W=240 L=0.6 nf=64 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 970 0 0 {name=l123 lab=snn}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l124 lab=inn}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l125 lab=srcn}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l126 lab=srcn}
T {L 0.6 for flicker at 10 MHz, W sets the gain with the tail current} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MTn W=576 L=1.1 nf=192 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 970 0 0 {name=l127 lab=srcn}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l128 lab=vtn}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l129 lab=vss}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l130 lab=vss}
T {3 um fingers as every vtn copy, L 1.1 for 50 mV above vdsat at ff, 1.62 V and 85 C} 440 1040 0 0 0.2 0.2 {}
T {bleed, side n} -200 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MBLn W=192 L=3 nf=64 model=pfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l131 lab=snn}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l132 lab=vbl}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l134 lab=vdd}
T {64 x the one-finger bleed diode, L 3 for low gm against its noise} 40 1240 0 0 0.2 0.2 {}
T {steering, side n} -200 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MSAn W=24 L=0.5 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l135 lab=lan}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l136 lab=vcas}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l137 lab=snn}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l138 lab=vss}
T {always-on unit, 42 uA at tt behind the bleed, 24 um wide for headroom and 12 um2 for matching} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1400 0 0 {name=MCAn W=10 L=0.5 nf=1 model=nfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l139 lab=outn}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l140 lab=vcl}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l141 lab=lan}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l142 lab=vss}
T {load cascode, L 0.5 for the load and dump split} 440 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=ML0n W=24 L=0.5 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l143 lab=l0n}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l144 lab=gl0}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l145 lab=snn}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l146 lab=vss}
T {load, weight 1} 840 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1400 0 0 {name=MCL0n W=10 L=0.5 nf=1 model=nfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l147 lab=outn}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l148 lab=gc0}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l149 lab=l0n}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l150 lab=vss}
T {load cascode, off with its segment} 1240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1400 0 0 {name=MD0n W=24 L=0.5 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1370 0 0 {name=l151 lab=d0n}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l152 lab=gd0}
C {devices/lab_pin.sym} 1620 1430 0 0 {name=l153 lab=snn}
C {devices/lab_pin.sym} 1620 1400 0 0 {name=l154 lab=vss}
T {dump, weight 1} 1640 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1400 0 0 {name=MCD0n W=10 L=0.5 nf=1 model=nfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 1370 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l156 lab=vcl}
C {devices/lab_pin.sym} 2020 1430 0 0 {name=l157 lab=d0n}
C {devices/lab_pin.sym} 2020 1400 0 0 {name=l158 lab=vss}
T {dump cascode, same density as the load one} 2040 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1400 0 0 {name=ML1n W=48 L=0.5 nf=2 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 1370 0 0 {name=l159 lab=l1n}
C {devices/lab_pin.sym} 2380 1400 0 0 {name=l160 lab=gl1}
C {devices/lab_pin.sym} 2420 1430 0 0 {name=l161 lab=snn}
C {devices/lab_pin.sym} 2420 1400 0 0 {name=l162 lab=vss}
T {load, weight 2} 2440 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 1400 0 0 {name=MCL1n W=20 L=0.5 nf=2 model=nfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 1370 0 0 {name=l163 lab=outn}
C {devices/lab_pin.sym} 2780 1400 0 0 {name=l164 lab=gc1}
C {devices/lab_pin.sym} 2820 1430 0 0 {name=l165 lab=l1n}
C {devices/lab_pin.sym} 2820 1400 0 0 {name=l166 lab=vss}
T {load cascode, off with its segment} 2840 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1400 0 0 {name=MD1n W=48 L=0.5 nf=2 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 1370 0 0 {name=l167 lab=d1n}
C {devices/lab_pin.sym} 3180 1400 0 0 {name=l168 lab=gd1}
C {devices/lab_pin.sym} 3220 1430 0 0 {name=l169 lab=snn}
C {devices/lab_pin.sym} 3220 1400 0 0 {name=l170 lab=vss}
T {dump, weight 2} 3240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 1400 0 0 {name=MCD1n W=20 L=0.5 nf=2 model=nfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 1370 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 3580 1400 0 0 {name=l172 lab=vcl}
C {devices/lab_pin.sym} 3620 1430 0 0 {name=l173 lab=d1n}
C {devices/lab_pin.sym} 3620 1400 0 0 {name=l174 lab=vss}
T {dump cascode, same density as the load one} 3640 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1400 0 0 {name=ML2n W=96 L=0.5 nf=4 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4020 1370 0 0 {name=l175 lab=l2n}
C {devices/lab_pin.sym} 3980 1400 0 0 {name=l176 lab=gl2}
C {devices/lab_pin.sym} 4020 1430 0 0 {name=l177 lab=snn}
C {devices/lab_pin.sym} 4020 1400 0 0 {name=l178 lab=vss}
T {load, weight 4} 4040 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 1400 0 0 {name=MCL2n W=40 L=0.5 nf=4 model=nfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4420 1370 0 0 {name=l179 lab=outn}
C {devices/lab_pin.sym} 4380 1400 0 0 {name=l180 lab=gc2}
C {devices/lab_pin.sym} 4420 1430 0 0 {name=l181 lab=l2n}
C {devices/lab_pin.sym} 4420 1400 0 0 {name=l182 lab=vss}
T {load cascode, off with its segment} 4440 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1400 0 0 {name=MD2n W=96 L=0.5 nf=4 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4820 1370 0 0 {name=l183 lab=d2n}
C {devices/lab_pin.sym} 4780 1400 0 0 {name=l184 lab=gd2}
C {devices/lab_pin.sym} 4820 1430 0 0 {name=l185 lab=snn}
C {devices/lab_pin.sym} 4820 1400 0 0 {name=l186 lab=vss}
T {dump, weight 4} 4840 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5200 1400 0 0 {name=MCD2n W=40 L=0.5 nf=4 model=nfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5220 1370 0 0 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 5180 1400 0 0 {name=l188 lab=vcl}
C {devices/lab_pin.sym} 5220 1430 0 0 {name=l189 lab=d2n}
C {devices/lab_pin.sym} 5220 1400 0 0 {name=l190 lab=vss}
T {dump cascode, same density as the load one} 5240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 1400 0 0 {name=ML3n W=192 L=0.5 nf=8 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5620 1370 0 0 {name=l191 lab=l3n}
C {devices/lab_pin.sym} 5580 1400 0 0 {name=l192 lab=gl3}
C {devices/lab_pin.sym} 5620 1430 0 0 {name=l193 lab=snn}
C {devices/lab_pin.sym} 5620 1400 0 0 {name=l194 lab=vss}
T {load, weight 8} 5640 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6000 1400 0 0 {name=MCL3n W=80 L=0.5 nf=8 model=nfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6020 1370 0 0 {name=l195 lab=outn}
C {devices/lab_pin.sym} 5980 1400 0 0 {name=l196 lab=gc3}
C {devices/lab_pin.sym} 6020 1430 0 0 {name=l197 lab=l3n}
C {devices/lab_pin.sym} 6020 1400 0 0 {name=l198 lab=vss}
T {load cascode, off with its segment} 6040 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6400 1400 0 0 {name=MD3n W=192 L=0.5 nf=8 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6420 1370 0 0 {name=l199 lab=d3n}
C {devices/lab_pin.sym} 6380 1400 0 0 {name=l200 lab=gd3}
C {devices/lab_pin.sym} 6420 1430 0 0 {name=l201 lab=snn}
C {devices/lab_pin.sym} 6420 1400 0 0 {name=l202 lab=vss}
T {dump, weight 8} 6440 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6800 1400 0 0 {name=MCD3n W=80 L=0.5 nf=8 model=nfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 6820 1370 0 0 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 6780 1400 0 0 {name=l204 lab=vcl}
C {devices/lab_pin.sym} 6820 1430 0 0 {name=l205 lab=d3n}
C {devices/lab_pin.sym} 6820 1400 0 0 {name=l206 lab=vss}
T {dump cascode, same density as the load one} 6840 1440 0 0 0.2 0.2 {}
T {load, side n} -200 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MPn W=440 L=1.08 nf=24 model=pfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l207 lab=xn}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l208 lab=vgp}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l210 lab=vdd}
T {4 x cmfb diode, long for Rout and noise} 40 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1600 0 0 {name=MPCn W=240 L=0.5 nf=24 model=pfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l211 lab=outn}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l212 lab=vcp}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l213 lab=xn}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l214 lab=vdd}
T {lvt so vcp fits at 1.62 V, 3/4 of the width a full-current cascode had} 440 1640 0 0 0.2 0.2 {}
T {load resistors, with the common-mode tap} -200 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1800 0 0 {name=RL1 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l215 lab=outp}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l216 lab=rlp}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l217 lab=vss}
T {two units a half, 2.4 kOhm} 40 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 1800 0 0 {name=RL2 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1770 0 0 {name=l218 lab=rlp}
C {devices/lab_pin.sym} 400 1830 0 0 {name=l219 lab=cm}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l220 lab=vss}
T {unit} 440 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 1800 0 0 {name=RL3 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1770 0 0 {name=l221 lab=rln}
C {devices/lab_pin.sym} 800 1830 0 0 {name=l222 lab=cm}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l223 lab=vss}
T {unit, mirrored} 840 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 1800 0 0 {name=RL4 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l224 lab=outn}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l225 lab=rln}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l226 lab=vss}
T {unit, mirrored} 1240 1840 0 0 0.2 0.2 {}
T {degeneration, eight units in parallel, 150 Ohm} -200 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 2000 0 0 {name=RD0 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l227 lab=srcp}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l228 lab=srcn}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l229 lab=vss}
T {unit} 40 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 2000 0 0 {name=RD1 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1970 0 0 {name=l230 lab=srcn}
C {devices/lab_pin.sym} 400 2030 0 0 {name=l231 lab=srcp}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l232 lab=vss}
T {unit} 440 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 2000 0 0 {name=RD2 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1970 0 0 {name=l233 lab=srcp}
C {devices/lab_pin.sym} 800 2030 0 0 {name=l234 lab=srcn}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l235 lab=vss}
T {unit} 840 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 2000 0 0 {name=RD3 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1970 0 0 {name=l236 lab=srcn}
C {devices/lab_pin.sym} 1200 2030 0 0 {name=l237 lab=srcp}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l238 lab=vss}
T {unit} 1240 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 2000 0 0 {name=RD4 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1970 0 0 {name=l239 lab=srcp}
C {devices/lab_pin.sym} 1600 2030 0 0 {name=l240 lab=srcn}
C {devices/lab_pin.sym} 1580 2000 0 0 {name=l241 lab=vss}
T {unit} 1640 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 2000 0 0 {name=RD5 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1970 0 0 {name=l242 lab=srcn}
C {devices/lab_pin.sym} 2000 2030 0 0 {name=l243 lab=srcp}
C {devices/lab_pin.sym} 1980 2000 0 0 {name=l244 lab=vss}
T {unit} 2040 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2400 2000 0 0 {name=RD6 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 1970 0 0 {name=l245 lab=srcp}
C {devices/lab_pin.sym} 2400 2030 0 0 {name=l246 lab=srcn}
C {devices/lab_pin.sym} 2380 2000 0 0 {name=l247 lab=vss}
T {unit} 2440 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2800 2000 0 0 {name=RD7 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 1970 0 0 {name=l248 lab=srcn}
C {devices/lab_pin.sym} 2800 2030 0 0 {name=l249 lab=srcp}
C {devices/lab_pin.sym} 2780 2000 0 0 {name=l250 lab=vss}
T {unit} 2840 2040 0 0 0.2 0.2 {}
T {constant-gm pair} -200 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MB1 W=12 L=0.6 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l251 lab=nb1}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l252 lab=nb1}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l253 lab=vss}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l254 lab=vss}
T {same L as the pair, at 3/4 of its density} 40 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2200 0 0 {name=MB2 W=48 L=0.6 nf=4 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 2170 0 0 {name=l255 lab=nb2}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l256 lab=nb1}
C {devices/lab_pin.sym} 420 2230 0 0 {name=l257 lab=rb}
C {devices/lab_pin.sym} 420 2200 0 0 {name=l258 lab=rb}
T {K = 4} 440 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 2200 0 0 {name=RB1 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 2170 0 0 {name=l259 lab=rb}
C {devices/lab_pin.sym} 800 2230 0 0 {name=l260 lab=rbm}
C {devices/lab_pin.sym} 780 2200 0 0 {name=l261 lab=vss}
T {RB, one unit} 840 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 2200 0 0 {name=RB2 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 2170 0 0 {name=l262 lab=rbm}
C {devices/lab_pin.sym} 1200 2230 0 0 {name=l263 lab=vss}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l264 lab=vss}
T {RB, two units in parallel} 1240 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 2200 0 0 {name=RB3 L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 2170 0 0 {name=l265 lab=vss}
C {devices/lab_pin.sym} 1600 2230 0 0 {name=l266 lab=rbm}
C {devices/lab_pin.sym} 1580 2200 0 0 {name=l267 lab=vss}
T {RB, two units in parallel} 1640 2240 0 0 0.2 0.2 {}
