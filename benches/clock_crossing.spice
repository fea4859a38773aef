* icdot_dfxtp_1 clock inverter crossing

.param cr=0.1667n ratio=2

* The cell's own netlist, in which tcl/icdot/crossing.tcl has made the
* clock pfet's width ratio times the clock nfet's. The including deck
* sets vdd.
xdut clk d vgnd vgnd vpwr vpwr q qn icdot_dfxtp_1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* D is held at 1. CLK is an ideal ramp of full length cr rising at 1 ns
* and falling at 3 ns. The figures are CLK in volts where CLK and CLKB
* cross on each edge.
vd d 0 {vdd}
vclk clk 0 pwl(0 0 {1n-cr/2} 0 {1n+cr/2} {vdd} {3n-cr/2} {vdd} {3n+cr/2} 0)
cq q 0 5f
cqn qn 0 5f
