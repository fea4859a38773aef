* one device fewer than the schematic draws
.subckt icdot_clkinv_2 A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1
XP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1
XP3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
.ends
