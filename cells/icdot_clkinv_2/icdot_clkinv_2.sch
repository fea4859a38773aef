v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {icdot_clkinv_2} 100 -480 0 0 0.5 0.5 {}
N 100 -200 180 -200 {}
N 180 -300 180 -200 {}
N 180 -200 180 -100 {}
N 420 -300 400 -300 {}
N 420 -100 400 -100 {}
N 660 -300 640 -300 {}
N 220 -270 220 -200 {}
N 220 -200 220 -130 {}
N 460 -270 460 -200 {}
N 460 -200 460 -130 {}
N 700 -270 700 -200 {}
N 220 -200 460 -200 {}
N 460 -200 700 -200 {}
N 700 -200 800 -200 {}
N 220 -330 220 -400 {}
N 460 -330 460 -400 {}
N 700 -330 700 -400 {}
N 220 -400 460 -400 {}
N 460 -400 700 -400 {}
N 700 -400 800 -400 {}
N 220 -70 220 0 {}
N 460 -70 460 0 {}
N 220 0 460 0 {}
N 460 0 800 0 {}
N 220 -300 300 -300 {}
N 460 -300 540 -300 {}
N 700 -300 780 -300 {}
N 220 -100 300 -100 {}
N 460 -100 540 -100 {}
C {ipin.sym} 100 -200 0 0 {name=p1 lab=A}
C {iopin.sym} 800 0 0 0 {name=p2 lab=VGND}
C {iopin.sym} 800 60 0 0 {name=p3 lab=VNB}
C {iopin.sym} 800 -460 0 0 {name=p4 lab=VPB}
C {iopin.sym} 800 -400 0 0 {name=p5 lab=VPWR}
C {opin.sym} 800 -200 0 0 {name=p6 lab=Y}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -300 0 0 {name=P1
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 440 -300 0 0 {name=P2
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 680 -300 0 0 {name=P3
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=N1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 440 -100 0 0 {name=N2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 -300 0 0 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} 400 -100 0 0 {name=l8 sig_type=std_logic lab=A}
C {lab_pin.sym} 640 -300 0 0 {name=l9 sig_type=std_logic lab=A}
C {lab_pin.sym} 300 -300 0 1 {name=l10 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 540 -300 0 1 {name=l11 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 780 -300 0 1 {name=l12 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 300 -100 0 1 {name=l13 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 540 -100 0 1 {name=l14 sig_type=std_logic lab=VNB}
