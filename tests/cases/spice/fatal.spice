* deck whose parameter name is an ngspice function
.param ln=0.15
x1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l={ln}
vd d 0 0.9
vg g 0 0.9
