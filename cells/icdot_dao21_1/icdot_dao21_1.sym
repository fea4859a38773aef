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
L 4 -80 -60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 60 -60 60 {}
L 4 60 0 80 0 {}
L 4 -20 -120 -20 -100 {}
L 4 20 -120 20 -100 {}
L 4 -20 100 -20 120 {}
L 4 20 100 20 120 {}
P 4 4 -60 -68 -52 -60 -60 -52 -60 -68 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=CLK dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A1 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=A2 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=B1 dir=in}
B 5 -22.5 117.5 -17.5 122.5 {name=VGND dir=inout}
B 5 17.5 117.5 22.5 122.5 {name=VNB dir=inout}
B 5 17.5 -122.5 22.5 -117.5 {name=VPB dir=inout}
B 5 -22.5 -122.5 -17.5 -117.5 {name=VPWR dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=Z dir=out}
T {CLK} -48 -67 0 0 0.2 0.2 {}
T {A1} -55 -27 0 0 0.2 0.2 {}
T {A2} -55 13 0 0 0.2 0.2 {}
T {B1} -55 53 0 0 0.2 0.2 {}
T {Z} 55 -7 0 1 0.2 0.2 {}
T {VPWR} -24 -122 0 1 0.15 0.15 {}
T {VPB} 24 -122 0 0 0.15 0.15 {}
T {VGND} -24 110 0 1 0.15 0.15 {}
T {VNB} 24 110 0 0 0.15 0.15 {}
T {DAO21} -25 -40 0 0 0.3 0.3 {}
T {@symname} 65 -115 0 0 0.2 0.2 {}
T {@name} 65 105 0 0 0.2 0.2 {}
