* icdot_dao21_1 precharge with every input high

xdut clk a1 a2 b1 vgnd vgnd vpb vpwr z icdot_dao21_1
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd 0 0
cz z 0 10f

* CLK is high for the first 1 ns with every input high, so that X and
* FOOT start low as after an evaluation. CLK then falls with a 0.1 ns
* ramp (20% to 80%) and stays low for the 2 ns precharge, 1 ns to 3 ns.
* Most of the current in the last 1 ns still charges FOOT through the
* pull-downs, which are on, so the figure is well above the leakage.
.param ramp = {0.1n / 0.6}
vclk clk 0 pwl(0 {vdd} {1n - ramp / 2} {vdd} {1n + ramp / 2} 0)
va1 a1 0 {vdd}
va2 a2 0 {vdd}
vb1 b1 0 {vdd}

* Supply current into VPWR and VPB over the last 1 ns, and X at the end.
.control
set num_threads=1
tran 1p 3n
let idd = -(i(vpwr) + i(vpb)) * 1e6
let share = v(xdut.x) / v(vpwr) * 100
meas tran idd_ua avg idd from=2n to=3n
meas tran dyn_high_pct find share at=3n
.endc
.end
