v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
L 4 60 -40 80 -40 {}
L 4 60 40 80 40 {}
L 4 -20 -100 -20 -80 {}
L 4 20 -100 20 -80 {}
L 4 -20 80 -20 100 {}
L 4 20 80 20 100 {}
P 4 4 -60 32 -52 40 -60 48 -60 32 {}
B 5 -82.5 37.5 -77.5 42.5 {name=CLK dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=D dir=in}
B 5 -22.5 97.5 -17.5 102.5 {name=VGND dir=inout}
B 5 17.5 97.5 22.5 102.5 {name=VNB dir=inout}
B 5 17.5 -102.5 22.5 -97.5 {name=VPB dir=inout}
B 5 -22.5 -102.5 -17.5 -97.5 {name=VPWR dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=Q dir=out}
B 5 77.5 37.5 82.5 42.5 {name=QN dir=out}
T {D} -55 -47 0 0 0.2 0.2 {}
T {CLK} -48 33 0 0 0.2 0.2 {}
T {Q} 55 -47 0 1 0.2 0.2 {}
T {QN} 55 33 0 1 0.2 0.2 {}
T {VPWR} -24 -102 0 1 0.15 0.15 {}
T {VPB} 24 -102 0 0 0.15 0.15 {}
T {VGND} -24 90 0 1 0.15 0.15 {}
T {VNB} 24 90 0 0 0.15 0.15 {}
T {DFF} -20 -15 0 0 0.3 0.3 {}
T {@symname} 65 -95 0 0 0.2 0.2 {}
T {@name} 65 85 0 0 0.2 0.2 {}
