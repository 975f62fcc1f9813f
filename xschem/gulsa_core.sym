v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -60 -6 0 0 0.3 0.3 {}
T {@name} 135 -22 0 0 0.2 0.2 {}
P 4 5 130 -10 -130 -10 -130 1220 130 1220 130 -10 {}
B 5 -152.5 7.5 -147.5 12.5 {name=inp dir=in}
L 4 -150 10 -130 10 {}
T {inp} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=inn dir=in}
L 4 -150 30 -130 30 {}
T {inn} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=vgp dir=in}
L 4 -150 50 -130 50 {}
T {vgp} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=vcp dir=in}
L 4 -150 70 -130 70 {}
T {vcp} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=vcl dir=in}
L 4 -150 90 -130 90 {}
T {vcl} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=vtn dir=in}
L 4 -150 110 -130 110 {}
T {vtn} -125 106 0 0 0.2 0.2 {}
B 5 -152.5 127.5 -147.5 132.5 {name=vcas dir=in}
L 4 -150 130 -130 130 {}
T {vcas} -125 126 0 0 0.2 0.2 {}
B 5 -152.5 147.5 -147.5 152.5 {name=vbl dir=in}
L 4 -150 150 -130 150 {}
T {vbl} -125 146 0 0 0.2 0.2 {}
B 5 -152.5 167.5 -147.5 172.5 {name=gl3 dir=in}
L 4 -150 170 -130 170 {}
T {gl3} -125 166 0 0 0.2 0.2 {}
B 5 -152.5 187.5 -147.5 192.5 {name=gl2 dir=in}
L 4 -150 190 -130 190 {}
T {gl2} -125 186 0 0 0.2 0.2 {}
B 5 -152.5 207.5 -147.5 212.5 {name=gl1 dir=in}
L 4 -150 210 -130 210 {}
T {gl1} -125 206 0 0 0.2 0.2 {}
B 5 -152.5 227.5 -147.5 232.5 {name=gl0 dir=in}
L 4 -150 230 -130 230 {}
T {gl0} -125 226 0 0 0.2 0.2 {}
B 5 -152.5 247.5 -147.5 252.5 {name=gd3 dir=in}
L 4 -150 250 -130 250 {}
T {gd3} -125 246 0 0 0.2 0.2 {}
B 5 -152.5 267.5 -147.5 272.5 {name=gd2 dir=in}
L 4 -150 270 -130 270 {}
T {gd2} -125 266 0 0 0.2 0.2 {}
B 5 -152.5 287.5 -147.5 292.5 {name=gd1 dir=in}
L 4 -150 290 -130 290 {}
T {gd1} -125 286 0 0 0.2 0.2 {}
B 5 -152.5 307.5 -147.5 312.5 {name=gd0 dir=in}
L 4 -150 310 -130 310 {}
T {gd0} -125 306 0 0 0.2 0.2 {}
B 5 -152.5 327.5 -147.5 332.5 {name=gc3 dir=in}
L 4 -150 330 -130 330 {}
T {gc3} -125 326 0 0 0.2 0.2 {}
B 5 -152.5 347.5 -147.5 352.5 {name=gc2 dir=in}
L 4 -150 350 -130 350 {}
T {gc2} -125 346 0 0 0.2 0.2 {}
B 5 -152.5 367.5 -147.5 372.5 {name=gc1 dir=in}
L 4 -150 370 -130 370 {}
T {gc1} -125 366 0 0 0.2 0.2 {}
B 5 -152.5 387.5 -147.5 392.5 {name=gc0 dir=in}
L 4 -150 390 -130 390 {}
T {gc0} -125 386 0 0 0.2 0.2 {}
B 5 147.5 407.5 152.5 412.5 {name=outp dir=out}
L 4 130 410 150 410 {}
T {outp} 125 406 0 1 0.2 0.2 {}
B 5 147.5 427.5 152.5 432.5 {name=outn dir=out}
L 4 130 430 150 430 {}
T {outn} 125 426 0 1 0.2 0.2 {}
B 5 147.5 447.5 152.5 452.5 {name=cm dir=out}
L 4 130 450 150 450 {}
T {cm} 125 446 0 1 0.2 0.2 {}
B 5 147.5 467.5 152.5 472.5 {name=srcp dir=inout}
L 4 130 470 150 470 {}
T {srcp} 125 466 0 1 0.2 0.2 {}
B 5 147.5 487.5 152.5 492.5 {name=srcn dir=inout}
L 4 130 490 150 490 {}
T {srcn} 125 486 0 1 0.2 0.2 {}
B 5 147.5 507.5 152.5 512.5 {name=rb dir=inout}
L 4 130 510 150 510 {}
T {rb} 125 506 0 1 0.2 0.2 {}
B 5 147.5 527.5 152.5 532.5 {name=nb1 dir=inout}
L 4 130 530 150 530 {}
T {nb1} 125 526 0 1 0.2 0.2 {}
B 5 147.5 547.5 152.5 552.5 {name=nb2 dir=inout}
L 4 130 550 150 550 {}
T {nb2} 125 546 0 1 0.2 0.2 {}
B 5 147.5 567.5 152.5 572.5 {name=vdd dir=inout}
L 4 130 570 150 570 {}
T {vdd} 125 566 0 1 0.2 0.2 {}
B 5 147.5 587.5 152.5 592.5 {name=vss dir=inout}
L 4 130 590 150 590 {}
T {vss} 125 586 0 1 0.2 0.2 {}
