* clock inverter with continued lines
.subckt clock A Y VGND VPWR
XCKN Y A VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1 as=0.1
XCKP Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.47 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=1 m=1
.ends
