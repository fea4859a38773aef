* icdot_dfxtp_1 setup by a fine D sweep

.param tb=5n

xdut clk d vgnd vgnd vpwr vpwr q qn icdot_dfxtp_1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* CLK rises at 1 ns and 6 ns and falls at 3.5 ns, and every edge is a ramp
* of length ramp. D is 0 at the first edge and rises at 6 ns + offset. The
* including deck sets vdd, ramp, lo, hi and step.
vclk clk 0 pwl(0 0 {1n-ramp/2} 0 {1n+ramp/2} {vdd} {3.5n-ramp/2} {vdd} {3.5n+ramp/2} 0
+ {6n-ramp/2} 0 {6n+ramp/2} {vdd} {8.5n-ramp/2} {vdd} {8.5n+ramp/2} 0)
vd d 0 pwl(0 0 {tb-ramp/2} 0 {tb+ramp/2} {vdd})
cq q 0 5f
cqn qn 0 5f
.csparam vdd={vdd} lo={lo} hi={hi} step={step}

* A second deck for the setup search of tcl/icdot/timing.tcl. For each
* offset from lo to hi in steps of step it prints the offset and the time
* at which Q rises through half swing, or no time where Q does not rise.
* It also prints the clock-to-Q of a D edge 1 ns early and CLK where CLK
* and CLKB cross on the test edge.
.control
set num_threads=1
* loop values live in the const plot, which every transient can read
let half = vdd / 2
let offset = lo
let last = hi + step / 2
let edge = 5n

alterparam tb = 5n
reset
tran 2p 8.4n
meas tran early_tcq trig v(clk) val=$&const.half rise=2 targ v(q) val=$&const.half rise=1
meas tran crossing find v(clk) when v(clk)=v(xdut.clkb) cross=3
while const.offset <= const.last
  let const.edge = 6n + const.offset
  alterparam tb = $&const.edge
  reset
  tran 2p 8.4n
  echo offset = $&const.offset
  meas tran tq when v(q)=$&const.half rise=1 td=5.9n
  let const.offset = const.offset + const.step
end
.endc
