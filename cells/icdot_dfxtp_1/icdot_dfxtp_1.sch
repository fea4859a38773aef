v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {icdot_dfxtp_1} 40 -1500 0 0 0.5 0.5 {}
T {clock inverter} 80 -1220 0 0 0.3 0.3 {}
T {input inverter} 80 -820 0 0 0.3 0.3 {}
T {TG1} 380 -820 0 0 0.3 0.3 {}
T {master} 660 -820 0 0 0.3 0.3 {}
T {TG3} 940 -820 0 0 0.3 0.3 {}
T {slave} 1220 -820 0 0 0.3 0.3 {}
T {Q output} 1500 -820 0 0 0.3 0.3 {}
T {QN output} 1780 -820 0 0 0.3 0.3 {}
T {TG2} 380 -420 0 0 0.3 0.3 {}
T {master feedback} 660 -420 0 0 0.3 0.3 {}
T {TG4} 940 -420 0 0 0.3 0.3 {}
T {slave feedback} 1220 -420 0 0 0.3 0.3 {}
N 220 -1130 220 -1150 {}
N 220 -1150 280 -1150 {}
N 220 -1100 260 -1100 {}
N 220 -1070 220 -1020 {}
N 220 -1020 220 -970 {}
N 220 -1020 280 -1020 {}
N 220 -940 260 -940 {}
N 220 -910 220 -890 {}
N 220 -890 280 -890 {}
N 180 -1100 160 -1100 {}
N 180 -940 160 -940 {}
N 160 -1100 160 -1020 {}
N 160 -1020 160 -940 {}
N 160 -1020 120 -1020 {}
N 220 -730 220 -750 {}
N 220 -750 280 -750 {}
N 220 -700 260 -700 {}
N 220 -670 220 -620 {}
N 220 -620 220 -570 {}
N 220 -620 280 -620 {}
N 220 -540 260 -540 {}
N 220 -510 220 -490 {}
N 220 -490 280 -490 {}
N 180 -700 160 -700 {}
N 180 -540 160 -540 {}
N 160 -700 160 -620 {}
N 160 -620 160 -540 {}
N 160 -620 120 -620 {}
N 500 -730 500 -750 {}
N 500 -750 560 -750 {}
N 500 -700 540 -700 {}
N 500 -670 500 -630 {}
N 500 -630 500 -590 {}
N 500 -630 560 -630 {}
N 500 -560 540 -560 {}
N 500 -530 500 -510 {}
N 500 -510 560 -510 {}
N 460 -700 420 -700 {}
N 460 -560 420 -560 {}
N 780 -730 780 -750 {}
N 780 -750 840 -750 {}
N 780 -700 820 -700 {}
N 780 -670 780 -620 {}
N 780 -620 780 -570 {}
N 780 -620 840 -620 {}
N 780 -540 820 -540 {}
N 780 -510 780 -490 {}
N 780 -490 840 -490 {}
N 740 -700 720 -700 {}
N 740 -540 720 -540 {}
N 720 -700 720 -620 {}
N 720 -620 720 -540 {}
N 720 -620 680 -620 {}
N 1060 -730 1060 -750 {}
N 1060 -750 1120 -750 {}
N 1060 -700 1100 -700 {}
N 1060 -670 1060 -630 {}
N 1060 -630 1060 -590 {}
N 1060 -630 1120 -630 {}
N 1060 -560 1100 -560 {}
N 1060 -530 1060 -510 {}
N 1060 -510 1120 -510 {}
N 1020 -700 980 -700 {}
N 1020 -560 980 -560 {}
N 1340 -730 1340 -750 {}
N 1340 -750 1400 -750 {}
N 1340 -700 1380 -700 {}
N 1340 -670 1340 -620 {}
N 1340 -620 1340 -570 {}
N 1340 -620 1400 -620 {}
N 1340 -540 1380 -540 {}
N 1340 -510 1340 -490 {}
N 1340 -490 1400 -490 {}
N 1300 -700 1280 -700 {}
N 1300 -540 1280 -540 {}
N 1280 -700 1280 -620 {}
N 1280 -620 1280 -540 {}
N 1280 -620 1240 -620 {}
N 1620 -730 1620 -750 {}
N 1620 -750 1680 -750 {}
N 1620 -700 1660 -700 {}
N 1620 -670 1620 -620 {}
N 1620 -620 1620 -570 {}
N 1620 -620 1680 -620 {}
N 1620 -540 1660 -540 {}
N 1620 -510 1620 -490 {}
N 1620 -490 1680 -490 {}
N 1580 -700 1560 -700 {}
N 1580 -540 1560 -540 {}
N 1560 -700 1560 -620 {}
N 1560 -620 1560 -540 {}
N 1560 -620 1520 -620 {}
N 1900 -730 1900 -750 {}
N 1900 -750 1960 -750 {}
N 1900 -700 1940 -700 {}
N 1900 -670 1900 -620 {}
N 1900 -620 1900 -570 {}
N 1900 -620 1960 -620 {}
N 1900 -540 1940 -540 {}
N 1900 -510 1900 -490 {}
N 1900 -490 1960 -490 {}
N 1860 -700 1840 -700 {}
N 1860 -540 1840 -540 {}
N 1840 -700 1840 -620 {}
N 1840 -620 1840 -540 {}
N 1840 -620 1800 -620 {}
N 500 -330 500 -350 {}
N 500 -350 560 -350 {}
N 500 -300 540 -300 {}
N 500 -270 500 -230 {}
N 500 -230 500 -190 {}
N 500 -230 560 -230 {}
N 500 -160 540 -160 {}
N 500 -130 500 -110 {}
N 500 -110 560 -110 {}
N 460 -300 420 -300 {}
N 460 -160 420 -160 {}
N 780 -330 780 -350 {}
N 780 -350 840 -350 {}
N 780 -300 820 -300 {}
N 780 -270 780 -220 {}
N 780 -220 780 -170 {}
N 780 -220 840 -220 {}
N 780 -140 820 -140 {}
N 780 -110 780 -90 {}
N 780 -90 840 -90 {}
N 740 -300 720 -300 {}
N 740 -140 720 -140 {}
N 720 -300 720 -220 {}
N 720 -220 720 -140 {}
N 720 -220 680 -220 {}
N 1060 -330 1060 -350 {}
N 1060 -350 1120 -350 {}
N 1060 -300 1100 -300 {}
N 1060 -270 1060 -230 {}
N 1060 -230 1060 -190 {}
N 1060 -230 1120 -230 {}
N 1060 -160 1100 -160 {}
N 1060 -130 1060 -110 {}
N 1060 -110 1120 -110 {}
N 1020 -300 980 -300 {}
N 1020 -160 980 -160 {}
N 1340 -330 1340 -350 {}
N 1340 -350 1400 -350 {}
N 1340 -300 1380 -300 {}
N 1340 -270 1340 -220 {}
N 1340 -220 1340 -170 {}
N 1340 -220 1400 -220 {}
N 1340 -140 1380 -140 {}
N 1340 -110 1340 -90 {}
N 1340 -90 1400 -90 {}
N 1300 -300 1280 -300 {}
N 1300 -140 1280 -140 {}
N 1280 -300 1280 -220 {}
N 1280 -220 1280 -140 {}
N 1280 -220 1240 -220 {}
C {ipin.sym} 40 -1400 0 0 {name=p1 lab=CLK}
C {ipin.sym} 40 -1370 0 0 {name=p2 lab=D}
C {iopin.sym} 2160 -1400 0 0 {name=p3 lab=VGND}
C {iopin.sym} 2160 -1370 0 0 {name=p4 lab=VNB}
C {iopin.sym} 2160 -1340 0 0 {name=p5 lab=VPB}
C {iopin.sym} 2160 -1310 0 0 {name=p6 lab=VPWR}
C {opin.sym} 2160 -1250 0 0 {name=p7 lab=Q}
C {opin.sym} 2160 -1220 0 0 {name=p8 lab=QN}
C {sky130_fd_pr/nfet_01v8.sym} 200 -940 0 0 {name=CKN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -1100 0 0 {name=CKP
W=1.47
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 -540 0 0 {name=DN
W=0.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -700 0 0 {name=DP
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 480 -700 0 0 {name=T1N
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 -560 0 0 {name=T1P
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 760 -540 0 0 {name=MN
W=0.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 760 -700 0 0 {name=MP
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 760 -140 0 0 {name=MFN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 760 -300 0 0 {name=MFP
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 480 -300 0 0 {name=T2N
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 -160 0 0 {name=T2P
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -700 0 0 {name=T3N
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1040 -560 0 0 {name=T3P
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -540 0 0 {name=SN
W=0.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1320 -700 0 0 {name=SP
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -140 0 0 {name=SFN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1320 -300 0 0 {name=SFP
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -300 0 0 {name=T4N
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1040 -160 0 0 {name=T4P
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -540 0 0 {name=QN
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 -700 0 0 {name=QP
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -540 0 0 {name=QBN
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1880 -700 0 0 {name=QBP
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 280 -1150 0 1 {name=l1 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 260 -1100 0 1 {name=l2 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 280 -1020 0 1 {name=l3 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 260 -940 0 1 {name=l4 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 280 -890 0 1 {name=l5 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 120 -1020 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 280 -750 0 1 {name=l7 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 260 -700 0 1 {name=l8 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 280 -620 0 1 {name=l9 sig_type=std_logic lab=DB}
C {lab_pin.sym} 260 -540 0 1 {name=l10 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 280 -490 0 1 {name=l11 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 120 -620 0 0 {name=l12 sig_type=std_logic lab=D}
C {lab_pin.sym} 560 -750 0 1 {name=l13 sig_type=std_logic lab=M}
C {lab_pin.sym} 540 -700 0 1 {name=l14 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 560 -630 0 1 {name=l15 sig_type=std_logic lab=DB}
C {lab_pin.sym} 540 -560 0 1 {name=l16 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 560 -510 0 1 {name=l17 sig_type=std_logic lab=M}
C {lab_pin.sym} 420 -700 0 0 {name=l18 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 420 -560 0 0 {name=l19 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 840 -750 0 1 {name=l20 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 820 -700 0 1 {name=l21 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 840 -620 0 1 {name=l22 sig_type=std_logic lab=MB}
C {lab_pin.sym} 820 -540 0 1 {name=l23 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 840 -490 0 1 {name=l24 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 680 -620 0 0 {name=l25 sig_type=std_logic lab=M}
C {lab_pin.sym} 1120 -750 0 1 {name=l26 sig_type=std_logic lab=S}
C {lab_pin.sym} 1100 -700 0 1 {name=l27 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1120 -630 0 1 {name=l28 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1100 -560 0 1 {name=l29 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1120 -510 0 1 {name=l30 sig_type=std_logic lab=S}
C {lab_pin.sym} 980 -700 0 0 {name=l31 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 980 -560 0 0 {name=l32 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1400 -750 0 1 {name=l33 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1380 -700 0 1 {name=l34 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1400 -620 0 1 {name=l35 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1380 -540 0 1 {name=l36 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1400 -490 0 1 {name=l37 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1240 -620 0 0 {name=l38 sig_type=std_logic lab=S}
C {lab_pin.sym} 1680 -750 0 1 {name=l39 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1660 -700 0 1 {name=l40 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1680 -620 0 1 {name=l41 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1660 -540 0 1 {name=l42 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1680 -490 0 1 {name=l43 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1520 -620 0 0 {name=l44 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1960 -750 0 1 {name=l45 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1940 -700 0 1 {name=l46 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1960 -620 0 1 {name=l47 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1940 -540 0 1 {name=l48 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1960 -490 0 1 {name=l49 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1800 -620 0 0 {name=l50 sig_type=std_logic lab=S}
C {lab_pin.sym} 560 -350 0 1 {name=l51 sig_type=std_logic lab=M}
C {lab_pin.sym} 540 -300 0 1 {name=l52 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 560 -230 0 1 {name=l53 sig_type=std_logic lab=MF}
C {lab_pin.sym} 540 -160 0 1 {name=l54 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 560 -110 0 1 {name=l55 sig_type=std_logic lab=M}
C {lab_pin.sym} 420 -300 0 0 {name=l56 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 420 -160 0 0 {name=l57 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 840 -350 0 1 {name=l58 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 820 -300 0 1 {name=l59 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 840 -220 0 1 {name=l60 sig_type=std_logic lab=MF}
C {lab_pin.sym} 820 -140 0 1 {name=l61 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 840 -90 0 1 {name=l62 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 680 -220 0 0 {name=l63 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1120 -350 0 1 {name=l64 sig_type=std_logic lab=S}
C {lab_pin.sym} 1100 -300 0 1 {name=l65 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1120 -230 0 1 {name=l66 sig_type=std_logic lab=SF}
C {lab_pin.sym} 1100 -160 0 1 {name=l67 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1120 -110 0 1 {name=l68 sig_type=std_logic lab=S}
C {lab_pin.sym} 980 -300 0 0 {name=l69 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 980 -160 0 0 {name=l70 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1400 -350 0 1 {name=l71 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1380 -300 0 1 {name=l72 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1400 -220 0 1 {name=l73 sig_type=std_logic lab=SF}
C {lab_pin.sym} 1380 -140 0 1 {name=l74 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1400 -90 0 1 {name=l75 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1240 -220 0 0 {name=l76 sig_type=std_logic lab=SB}
