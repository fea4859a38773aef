* icdot_dfxtp_1 leakage of one settled state

xdut clk d vgnd vgnd vpwr vpwr q qn icdot_dfxtp_1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* CLK rises at 1 ns and captures D = 0, falls at 3 ns, and D rises at
* 5 ns, all with 0.1 ns ramps, which leaves the state CLK low, D high and
* Q holding 0. The including deck sets vdd.
vclk clk 0 pwl(0 0 0.95n 0 1.05n {vdd} 2.95n {vdd} 3.05n 0)
vd d 0 pwl(0 0 4.95n 0 5.05n {vdd})
cq q 0 5f
cqn qn 0 5f

* A second deck for the flip-flop leakage of icdot::char. It holds the
* state to 2 us and prints the mean power drawn from VPWR, the wells and
* the input drivers between 1.5 us and 2 us as leakage, and Q at 2 us.
.control
set num_threads=1
* trapezoidal integration leaves the quiet nodes ringing from one time
* point to the next at these steps
option method=gear
tran 1n 2u 0 10n
let drawn = -(v(vpwr) * i(vpwr) + v(clk) * i(vclk) + v(d) * i(vd))
meas tran leakage avg drawn from=1.5u to=2u
meas tran q find v(q) at=2u
.endc
