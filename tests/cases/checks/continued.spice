* ports on continuation lines
.subckt icdot_dor4_1 CLK A B C
+ D VGND VNB VPB
+ VPWR Z
XNZ Z X VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends
