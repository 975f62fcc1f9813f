v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -63 -6 0 0 0.3 0.3 {}
T {@name} 135 -162 0 0 0.2 0.2 {}
P 4 5 130 -150 -130 -150 -130 150 130 150 130 -150 {}
B 5 147.5 -142.5 152.5 -137.5 {name=nb1 dir=inout}
L 7 130 -140 150 -140 {}
T {nb1} 125 -144 0 1 0.2 0.2 {}
B 5 147.5 -122.5 152.5 -117.5 {name=nb2 dir=inout}
L 7 130 -120 150 -120 {}
T {nb2} 125 -124 0 1 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=vgpb dir=inout}
L 7 130 -100 150 -100 {}
T {vgpb} 125 -104 0 1 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=vtn dir=out}
L 4 130 -80 150 -80 {}
T {vtn} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=vcas dir=out}
L 4 130 -60 150 -60 {}
T {vcas} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=vcd dir=out}
L 4 130 -40 150 -40 {}
T {vcd} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=vocm dir=out}
L 4 130 -20 150 -20 {}
T {vocm} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=bias_ok dir=out}
L 4 130 0 150 0 {}
T {bias_ok} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=ib_ota dir=inout}
L 7 130 20 150 20 {}
T {ib_ota} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=ib_cm dir=inout}
L 7 130 40 150 40 {}
T {ib_cm} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=ib_pre dir=inout}
L 7 130 60 150 60 {}
T {ib_pre} 125 56 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=ib_ota_ref dir=inout}
L 7 130 80 150 80 {}
T {ib_ota_ref} 125 76 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=vbl dir=out}
L 4 130 100 150 100 {}
T {vbl} 125 96 0 1 0.2 0.2 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=rg dir=in}
L 4 -150 -140 -130 -140 {}
T {rg} -125 -144 0 0 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=icm dir=in}
L 4 -150 -120 -130 -120 {}
T {icm} -125 -124 0 0 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=vdd dir=inout}
L 7 130 120 150 120 {}
T {vdd} 125 116 0 1 0.2 0.2 {}
B 5 147.5 137.5 152.5 142.5 {name=vss dir=inout}
L 7 130 140 150 140 {}
T {vss} 125 136 0 1 0.2 0.2 {}
