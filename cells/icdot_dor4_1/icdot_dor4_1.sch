v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {icdot_dor4_1} 40 -900 0 0 0.5 0.5 {}
N 220 -490 220 -400 {}
N 460 -490 460 -400 {}
N 220 -330 220 -400 {}
N 460 -330 460 -400 {}
N 700 -330 700 -400 {}
N 940 -330 940 -400 {}
N 220 -400 460 -400 {}
N 460 -400 700 -400 {}
N 700 -400 940 -400 {}
N 940 -400 1100 -400 {}
N 1100 -400 1180 -400 {}
N 220 -270 220 -200 {}
N 460 -270 460 -200 {}
N 700 -270 700 -200 {}
N 940 -270 940 -200 {}
N 580 -170 580 -200 {}
N 220 -200 460 -200 {}
N 460 -200 580 -200 {}
N 580 -200 700 -200 {}
N 700 -200 940 -200 {}
N 940 -200 1000 -200 {}
N 180 -520 160 -520 {}
N 420 -520 400 -520 {}
N 180 -300 160 -300 {}
N 420 -300 400 -300 {}
N 660 -300 640 -300 {}
N 900 -300 880 -300 {}
N 540 -140 520 -140 {}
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
N 580 -110 580 -40 {}
N 1220 -250 1220 -40 {}
N 580 -40 1220 -40 {}
N 1220 -40 1560 -40 {}
N 220 -520 300 -520 {}
N 460 -520 540 -520 {}
N 1220 -520 1300 -520 {}
N 1460 -520 1540 -520 {}
N 220 -300 300 -300 {}
N 460 -300 540 -300 {}
N 700 -300 780 -300 {}
N 940 -300 1020 -300 {}
N 580 -140 660 -140 {}
N 1220 -280 1300 -280 {}
C {ipin.sym} 40 -800 0 0 {name=p1 lab=CLK}
C {ipin.sym} 40 -770 0 0 {name=p2 lab=A}
C {ipin.sym} 40 -740 0 0 {name=p3 lab=B}
C {ipin.sym} 40 -710 0 0 {name=p4 lab=C}
C {ipin.sym} 40 -680 0 0 {name=p5 lab=D}
C {iopin.sym} 1560 -40 0 0 {name=p6 lab=VGND}
C {iopin.sym} 1560 20 0 0 {name=p7 lab=VNB}
C {iopin.sym} 1560 -660 0 0 {name=p8 lab=VPB}
C {iopin.sym} 1560 -600 0 0 {name=p9 lab=VPWR}
C {opin.sym} 1560 -420 0 0 {name=p10 lab=Z}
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
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=NA
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 440 -300 0 0 {name=NB
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 680 -300 0 0 {name=NC
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 920 -300 0 0 {name=ND
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 560 -140 0 0 {name=FOOT
W=0.65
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
C {lab_pin.sym} 1000 -200 0 1 {name=l12 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 160 -520 0 0 {name=l13 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 400 -520 0 0 {name=l14 sig_type=std_logic lab=Z}
C {lab_pin.sym} 160 -300 0 0 {name=l15 sig_type=std_logic lab=A}
C {lab_pin.sym} 400 -300 0 0 {name=l16 sig_type=std_logic lab=B}
C {lab_pin.sym} 640 -300 0 0 {name=l17 sig_type=std_logic lab=C}
C {lab_pin.sym} 880 -300 0 0 {name=l18 sig_type=std_logic lab=D}
C {lab_pin.sym} 520 -140 0 0 {name=l19 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1400 -520 0 0 {name=l20 sig_type=std_logic lab=X}
C {lab_pin.sym} 300 -520 0 1 {name=l21 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 540 -520 0 1 {name=l22 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1300 -520 0 1 {name=l23 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1540 -520 0 1 {name=l24 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 300 -300 0 1 {name=l25 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 540 -300 0 1 {name=l26 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 780 -300 0 1 {name=l27 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1020 -300 0 1 {name=l28 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 660 -140 0 1 {name=l29 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1300 -280 0 1 {name=l30 sig_type=std_logic lab=VNB}
