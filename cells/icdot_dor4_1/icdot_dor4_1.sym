v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 -80 80 -60 80 {}
L 4 60 0 80 0 {}
L 4 -20 -120 -20 -100 {}
L 4 20 -120 20 -100 {}
L 4 -20 100 -20 120 {}
L 4 20 100 20 120 {}
P 4 4 -60 -88 -52 -80 -60 -72 -60 -88 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=CLK dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=A dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=B dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=C dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=D dir=in}
B 5 -22.5 117.5 -17.5 122.5 {name=VGND dir=inout}
B 5 17.5 117.5 22.5 122.5 {name=VNB dir=inout}
B 5 17.5 -122.5 22.5 -117.5 {name=VPB dir=inout}
B 5 -22.5 -122.5 -17.5 -117.5 {name=VPWR dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=Z dir=out}
T {CLK} -48 -87 0 0 0.2 0.2 {}
T {A} -55 -47 0 0 0.2 0.2 {}
T {B} -55 -7 0 0 0.2 0.2 {}
T {C} -55 33 0 0 0.2 0.2 {}
T {D} -55 73 0 0 0.2 0.2 {}
T {Z} 55 -7 0 1 0.2 0.2 {}
T {VPWR} -24 -122 0 1 0.15 0.15 {}
T {VPB} 24 -122 0 0 0.15 0.15 {}
T {VGND} -24 110 0 1 0.15 0.15 {}
T {VNB} 24 110 0 0 0.15 0.15 {}
T {DOR4} -20 -40 0 0 0.3 0.3 {}
T {@symname} 65 -115 0 0 0.2 0.2 {}
T {@name} 65 105 0 0 0.2 0.2 {}
