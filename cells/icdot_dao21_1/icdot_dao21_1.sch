v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {icdot_dao21_1} 40 -900 0 0 0.5 0.5 {}
N 220 -490 220 -400 {}
N 460 -490 460 -400 {}
N 220 -330 220 -400 {}
N 460 -330 460 -400 {}
N 220 -400 460 -400 {}
N 460 -400 1100 -400 {}
N 1100 -400 1180 -400 {}
N 220 -270 220 -240 {}
N 220 -240 220 -210 {}
N 220 -240 260 -240 {}
N 220 -150 220 -100 {}
N 460 -270 460 -100 {}
N 220 -100 460 -100 {}
N 460 -100 580 -100 {}
N 580 -100 700 -100 {}
N 580 -70 580 -100 {}
N 180 -520 160 -520 {}
N 420 -520 400 -520 {}
N 180 -300 160 -300 {}
N 180 -180 160 -180 {}
N 420 -300 400 -300 {}
N 540 -40 520 -40 {}
N 1180 -520 1180 -400 {}
N 1180 -400 1180 -280 {}
N 1420 -520 1400 -520 {}
N 1220 -490 1220 -420 {}
N 1220 -420 1220 -310 {}
N 1460 -490 1460 -420 {}
N 1220 -420 1460 -420 {}
N 1460 -420 1560 -420 {}
N 220 -550 220 -600 {}
N 460 -550 460 -600 {}
N 1220 -550 1220 -600 {}
N 1460 -550 1460 -600 {}
N 220 -600 460 -600 {}
N 460 -600 1220 -600 {}
N 1220 -600 1460 -600 {}
N 1460 -600 1560 -600 {}
N 580 -10 580 60 {}
N 1220 -250 1220 60 {}
N 580 60 1220 60 {}
N 1220 60 1560 60 {}
N 220 -520 300 -520 {}
N 460 -520 540 -520 {}
N 1220 -520 1300 -520 {}
N 1460 -520 1540 -520 {}
N 220 -300 300 -300 {}
N 220 -180 300 -180 {}
N 460 -300 540 -300 {}
N 580 -40 660 -40 {}
N 1220 -280 1300 -280 {}
C {ipin.sym} 40 -800 0 0 {name=p1 lab=CLK}
C {ipin.sym} 40 -770 0 0 {name=p2 lab=A1}
C {ipin.sym} 40 -740 0 0 {name=p3 lab=A2}
C {ipin.sym} 40 -710 0 0 {name=p4 lab=B1}
C {iopin.sym} 1560 60 0 0 {name=p5 lab=VGND}
C {iopin.sym} 1560 120 0 0 {name=p6 lab=VNB}
C {iopin.sym} 1560 -660 0 0 {name=p7 lab=VPB}
C {iopin.sym} 1560 -600 0 0 {name=p8 lab=VPWR}
C {opin.sym} 1560 -420 0 0 {name=p9 lab=Z}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -520 0 0 {name=PRE
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 440 -520 0 0 {name=KEEP
W=0.42
L=0.8
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=NA1
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 -180 0 0 {name=NA2
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 440 -300 0 0 {name=NB1
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 560 -40 0 0 {name=FOOT
W=1.3
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -520 0 0 {name=PZ1
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1440 -520 0 0 {name=PZ2
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -280 0 0 {name=NZ
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 -400 0 0 {name=l11 sig_type=std_logic lab=X}
C {lab_pin.sym} 260 -240 0 1 {name=l12 sig_type=std_logic lab=STACK}
C {lab_pin.sym} 700 -100 0 1 {name=l13 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 160 -520 0 0 {name=l14 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 400 -520 0 0 {name=l15 sig_type=std_logic lab=Z}
C {lab_pin.sym} 160 -300 0 0 {name=l16 sig_type=std_logic lab=A1}
C {lab_pin.sym} 160 -180 0 0 {name=l17 sig_type=std_logic lab=A2}
C {lab_pin.sym} 400 -300 0 0 {name=l18 sig_type=std_logic lab=B1}
C {lab_pin.sym} 520 -40 0 0 {name=l19 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1400 -520 0 0 {name=l20 sig_type=std_logic lab=X}
C {lab_pin.sym} 300 -520 0 1 {name=l21 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 540 -520 0 1 {name=l22 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1300 -520 0 1 {name=l23 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1540 -520 0 1 {name=l24 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 300 -300 0 1 {name=l25 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 300 -180 0 1 {name=l26 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 540 -300 0 1 {name=l27 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 660 -40 0 1 {name=l28 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1300 -280 0 1 {name=l29 sig_type=std_logic lab=VNB}
