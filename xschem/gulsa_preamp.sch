v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -1100 -320 0 0 0.4 0.4 {}
C {devices/ipin.sym} -1000 -200 0 0 {name=p1 lab=sp}
C {devices/ipin.sym} -1000 -160 0 0 {name=p2 lab=sn}
C {devices/opin.sym} -1000 -120 0 0 {name=p3 lab=pp}
C {devices/opin.sym} -1000 -80 0 0 {name=p4 lab=pn}
C {devices/ipin.sym} -1000 -40 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -1000 0 0 0 {name=p6 lab=ibias}
C {devices/iopin.sym} -1000 40 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -1000 80 0 0 {name=p8 lab=vss}

T {loads} -100 -320 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -200 0 0 {name=Rn L=200 model=res_high_po_1p41 spiceprefix=X mult=1}
T {46 kohm, gain about 8 at 10 ua} 40 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l2 lab=pn}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 -200 0 0 {name=Rp L=200 model=res_high_po_1p41 spiceprefix=X mult=1}
T {1.41 wide, mismatch adds under 0.1 mv} 540 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 -230 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 500 -170 0 1 {name=l5 lab=pp}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l6 lab=vss}

T {input pair} -100 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mp W=40 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {80 um2 for about 0.5 mv offset sigma, weak inversion} 40 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 lab=pn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l8 lab=sp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=Mn W=40 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches mp} 540 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l11 lab=pp}
C {devices/lab_pin.sym} 480 0 0 0 {name=l12 lab=sn}
C {devices/lab_pin.sym} 520 30 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 520 0 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 200 0 0 {name=Mtail W=60 L=2 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1:1 with mdiode, 20 ua, wide so the input can sit at 0.75 v} 290 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 270 170 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 230 200 0 0 {name=l16 lab=nb}
C {devices/lab_pin.sym} 270 230 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 270 200 0 1 {name=l18 lab=vss}

T {bias and enable} -600 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 50 0 0 {name=Men W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt, passes 20 ua with its source at 0.73 v at ss} -360 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -380 20 0 1 {name=l19 lab=ibias}
C {devices/lab_pin.sym} -420 50 0 0 {name=l20 lab=en}
C {devices/lab_pin.sym} -380 80 0 1 {name=l21 lab=nb}
C {devices/lab_pin.sym} -380 50 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 200 0 0 {name=Mdiode W=60 L=2 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {takes the 20 ua bias} -360 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -380 170 0 1 {name=l23 lab=nb}
C {devices/lab_pin.sym} -420 200 0 0 {name=l24 lab=nb}
C {devices/lab_pin.sym} -380 230 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} -380 200 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 350 0 0 {name=Moff W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum, holds the tail off while en is low} -360 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -380 320 0 1 {name=l27 lab=nb}
C {devices/lab_pin.sym} -420 350 0 0 {name=l28 lab=enb}
C {devices/lab_pin.sym} -380 380 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} -380 350 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -800 300 0 0 {name=Minvp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {small inverter} -760 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -780 270 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} -820 300 0 0 {name=l32 lab=en}
C {devices/lab_pin.sym} -780 330 0 1 {name=l33 lab=enb}
C {devices/lab_pin.sym} -780 300 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -800 450 0 0 {name=Minvn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum} -760 490 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -780 420 0 1 {name=l35 lab=enb}
C {devices/lab_pin.sym} -820 450 0 0 {name=l36 lab=en}
C {devices/lab_pin.sym} -780 480 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} -780 450 0 1 {name=l38 lab=vss}
