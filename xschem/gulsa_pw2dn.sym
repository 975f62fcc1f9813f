v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=diode
format="@spiceprefix@name @pinlist gulsa_pw2dn area=@area perim=@perim"
template="name=D1
area=1
perim=4
spiceprefix=X
"
}
V {}
S {}
E {}
L 4 0 -30 0 -5 {}
L 4 0 5 0 30 {}
L 4 -10 -5 10 -5 {}
B 5 -2.5 27.5 2.5 32.5 {name=d0 dir=inout propag=1}
B 5 -2.5 -32.5 2.5 -27.5 {name=d1 dir=inout pinnumber=2}
P 4 4 0 -5 -10 5 10 5 0 -5 {fill=true}
T {@name} 15 22.5 2 1 0.2 0.2 {}
T {pw2dn} 15 -12.5 2 1 0.2 0.2 {}
T {area=@area} -15 0 2 0 0.2 0.2 {}
T {perim=@perim} -15 12.5 2 0 0.2 0.2 {}
