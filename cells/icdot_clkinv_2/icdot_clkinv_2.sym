v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 -20 0 {}
L 4 -20 -30 -20 30 {}
L 4 -20 -30 30 0 {}
L 4 -20 30 30 0 {}
L 4 40 0 60 0 {}
L 4 -10 -60 -10 -24 {}
L 4 10 -60 10 -12 {}
L 4 -10 24 -10 60 {}
L 4 10 12 10 60 {}
A 4 35 0 5 180 360 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
B 5 -12.5 57.5 -7.5 62.5 {name=VGND dir=inout}
B 5 7.5 57.5 12.5 62.5 {name=VNB dir=inout}
B 5 7.5 -62.5 12.5 -57.5 {name=VPB dir=inout}
B 5 -12.5 -62.5 -7.5 -57.5 {name=VPWR dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
T {A} -55 -14 0 0 0.2 0.2 {}
T {Y} 55 -14 0 1 0.2 0.2 {}
T {VPWR} -14 -62 0 1 0.15 0.15 {}
T {VPB} 14 -62 0 0 0.15 0.15 {}
T {VGND} -14 50 0 1 0.15 0.15 {}
T {VNB} 14 50 0 0 0.15 0.15 {}
T {@symname} 25 -35 0 0 0.2 0.2 {}
T {@name} 25 20 0 0 0.2 0.2 {}
