v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -60 -6 0 0 0.3 0.3 {}
T {@name} 135 -22 0 0 0.2 0.2 {}
P 4 5 130 -10 -130 -10 -130 820 130 820 130 -10 {}
B 5 -152.5 7.5 -147.5 12.5 {name=b3 dir=in}
L 4 -150 10 -130 10 {}
T {b3} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=b2 dir=in}
L 4 -150 30 -130 30 {}
T {b2} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=b1 dir=in}
L 4 -150 50 -130 50 {}
T {b1} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=b0 dir=in}
L 4 -150 70 -130 70 {}
T {b0} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=vcas dir=in}
L 4 -150 90 -130 90 {}
T {vcas} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=vcl dir=in}
L 4 -150 110 -130 110 {}
T {vcl} -125 106 0 0 0.2 0.2 {}
B 5 147.5 127.5 152.5 132.5 {name=gl3 dir=out}
L 4 130 130 150 130 {}
T {gl3} 125 126 0 1 0.2 0.2 {}
B 5 147.5 147.5 152.5 152.5 {name=gl2 dir=out}
L 4 130 150 150 150 {}
T {gl2} 125 146 0 1 0.2 0.2 {}
B 5 147.5 167.5 152.5 172.5 {name=gl1 dir=out}
L 4 130 170 150 170 {}
T {gl1} 125 166 0 1 0.2 0.2 {}
B 5 147.5 187.5 152.5 192.5 {name=gl0 dir=out}
L 4 130 190 150 190 {}
T {gl0} 125 186 0 1 0.2 0.2 {}
B 5 147.5 207.5 152.5 212.5 {name=gd3 dir=out}
L 4 130 210 150 210 {}
T {gd3} 125 206 0 1 0.2 0.2 {}
B 5 147.5 227.5 152.5 232.5 {name=gd2 dir=out}
L 4 130 230 150 230 {}
T {gd2} 125 226 0 1 0.2 0.2 {}
B 5 147.5 247.5 152.5 252.5 {name=gd1 dir=out}
L 4 130 250 150 250 {}
T {gd1} 125 246 0 1 0.2 0.2 {}
B 5 147.5 267.5 152.5 272.5 {name=gd0 dir=out}
L 4 130 270 150 270 {}
T {gd0} 125 266 0 1 0.2 0.2 {}
B 5 147.5 287.5 152.5 292.5 {name=gc3 dir=out}
L 4 130 290 150 290 {}
T {gc3} 125 286 0 1 0.2 0.2 {}
B 5 147.5 307.5 152.5 312.5 {name=gc2 dir=out}
L 4 130 310 150 310 {}
T {gc2} 125 306 0 1 0.2 0.2 {}
B 5 147.5 327.5 152.5 332.5 {name=gc1 dir=out}
L 4 130 330 150 330 {}
T {gc1} 125 326 0 1 0.2 0.2 {}
B 5 147.5 347.5 152.5 352.5 {name=gc0 dir=out}
L 4 130 350 150 350 {}
T {gc0} 125 346 0 1 0.2 0.2 {}
B 5 147.5 367.5 152.5 372.5 {name=vdd dir=inout}
L 4 130 370 150 370 {}
T {vdd} 125 366 0 1 0.2 0.2 {}
B 5 147.5 387.5 152.5 392.5 {name=vss dir=inout}
L 4 130 390 150 390 {}
T {vss} 125 386 0 1 0.2 0.2 {}
