* inverter with a rising input at 1 ns
x1 y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
x2 y a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
vdd vdd 0 {vdd}
va a 0 pwl(0 0 1n 0 1.1n {vdd})
cy y 0 10f
