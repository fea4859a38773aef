* icdot_dfxtp_1 hold by a fine D sweep

* A second deck for the hold search of tcl/icdot/timing.tcl, with its own
* stimulus and measurements. CLK rises at 1 ns and 6 ns and falls at
* 3.5 ns, and every edge is a ramp of length ramp. D is 1 at the first
* edge, falls at 4.75 ns and rises again at 6 ns + offset, so Q must fall
* at 6 ns and stay low. For each offset from lo to hi in steps of step,
* the deck prints the offset, the time at which Q falls through half swing
* and Q's highest voltage from 6.8 ns to 8.4 ns. It also prints the
* clock-to-Q of a D edge 2 ns late. The including deck sets vdd, ramp,
* lo, hi and step.

.param tb=8n

xdut clk d vgnd vgnd vpwr vpwr q qn icdot_dfxtp_1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vclk clk 0 pwl(0 0 {1n-ramp/2} 0 {1n+ramp/2} {vdd} {3.5n-ramp/2} {vdd} {3.5n+ramp/2} 0
+ {6n-ramp/2} 0 {6n+ramp/2} {vdd} {8.5n-ramp/2} {vdd} {8.5n+ramp/2} 0)
vd d 0 pwl(0 {vdd} {4.75n-ramp/2} {vdd} {4.75n+ramp/2} 0 {tb-ramp/2} 0 {tb+ramp/2} {vdd})
cq q 0 5f
cqn qn 0 5f
.csparam vdd={vdd} lo={lo} hi={hi} step={step}

.control
set num_threads=1
* loop values live in the const plot, which every transient can read
let half = vdd / 2
let offset = lo
let last = hi + step / 2
let edge = 8n

alterparam tb = 8n
reset
tran 2p 8.4n
meas tran late_tcq trig v(clk) val=$&const.half rise=2 targ v(q) val=$&const.half fall=1
while const.offset <= const.last
  let const.edge = 6n + const.offset
  alterparam tb = $&const.edge
  reset
  tran 2p 8.4n
  echo offset = $&const.offset
  meas tran tq when v(q)=$&const.half fall=1 td=5.9n
  meas tran qmax max v(q) from=6.8n to=8.4n
  let const.offset = const.offset + const.step
end
.endc
