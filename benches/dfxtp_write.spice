* icdot_dfxtp_1 master write during clock overlap

.param value=1 level=1

* While CLK and CLKB are both high (or both low), the input gate and the
* master feedback gate conduct together through their nfets (or pfets).
* The including deck sets vdd and reads M at 5 ns.
xdut clk d vgnd vgnd vpwr vpwr q qn icdot_dfxtp_1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* D = 1 - value is captured on a normal rising edge at 1 ns, so M holds
* value. At 3 ns a switch forces CLKB to the level of CLK (level 1 or
* 0), and D moves to value, so the input gate drives M towards 1 - value
* against the feedback.
vclk clk 0 pwl(0 0 0.95n 0 1.05n {vdd} 2.9n {vdd} 3n {level*vdd})
vd d 0 pwl(0 {(1-value)*vdd} 3.1n {(1-value)*vdd} 3.2n {value*vdd})

* CLKB forced from 3 ns
vforce force 0 {level*vdd}
vclose close 0 pwl(0 0 2.95n 0 3n 1)
sforce xdut.clkb force close 0 closer
.model closer sw vt=0.5 vh=0.1 ron=1 roff=1e12
