v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -60 -6 0 0 0.3 0.3 {}
T {@name} 135 -22 0 0 0.2 0.2 {}
P 4 5 130 -10 -130 -10 -130 660 130 660 130 -10 {}
B 5 -152.5 7.5 -147.5 12.5 {name=cm dir=in}
L 4 -150 10 -130 10 {}
T {cm} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=vocm dir=in}
L 4 -150 30 -130 30 {}
T {vocm} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=vtn dir=in}
L 4 -150 50 -130 50 {}
T {vtn} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=vbl dir=in}
L 4 -150 70 -130 70 {}
T {vbl} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=inp dir=in}
L 4 -150 90 -130 90 {}
T {inp} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=inn dir=in}
L 4 -150 110 -130 110 {}
T {inn} -125 106 0 0 0.2 0.2 {}
B 5 -152.5 127.5 -147.5 132.5 {name=b3 dir=in}
L 4 -150 130 -130 130 {}
T {b3} -125 126 0 0 0.2 0.2 {}
B 5 -152.5 147.5 -147.5 152.5 {name=b2 dir=in}
L 4 -150 150 -130 150 {}
T {b2} -125 146 0 0 0.2 0.2 {}
B 5 -152.5 167.5 -147.5 172.5 {name=b1 dir=in}
L 4 -150 170 -130 170 {}
T {b1} -125 166 0 0 0.2 0.2 {}
B 5 -152.5 187.5 -147.5 192.5 {name=b0 dir=in}
L 4 -150 190 -130 190 {}
T {b0} -125 186 0 0 0.2 0.2 {}
B 5 -152.5 207.5 -147.5 212.5 {name=ibias dir=in}
L 4 -150 210 -130 210 {}
T {ibias} -125 206 0 0 0.2 0.2 {}
B 5 147.5 227.5 152.5 232.5 {name=vgp dir=out}
L 4 130 230 150 230 {}
T {vgp} 125 226 0 1 0.2 0.2 {}
B 5 147.5 247.5 152.5 252.5 {name=vcp dir=out}
L 4 130 250 150 250 {}
T {vcp} 125 246 0 1 0.2 0.2 {}
B 5 147.5 267.5 152.5 272.5 {name=icm dir=out}
L 4 130 270 150 270 {}
T {icm} 125 266 0 1 0.2 0.2 {}
B 5 147.5 287.5 152.5 292.5 {name=vdd dir=inout}
L 4 130 290 150 290 {}
T {vdd} 125 286 0 1 0.2 0.2 {}
B 5 147.5 307.5 152.5 312.5 {name=vss dir=inout}
L 4 130 310 150 310 {}
T {vss} 125 306 0 1 0.2 0.2 {}
