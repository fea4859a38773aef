* icdot_dfxtp_1 high pulse width by a fine sweep

.param width=2.5n

xdut clk d vgnd vgnd vpwr vpwr q qn icdot_dfxtp_1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* CLK rises at 1 ns and falls at 2.5 ns, so that Q takes D's first value,
* and rises again at 5.5 ns and falls width later (50% points), every
* edge a ramp of length ramp. D starts at 1 - up and moves to up at 3.5 ns
* with a 0.01 ns slew. The including deck sets vdd, up, ramp, lo, hi and step.
vclk clk 0 pwl(0 0 {1n-ramp/2} 0 {1n+ramp/2} {vdd} {2.5n-ramp/2} {vdd} {2.5n+ramp/2} 0
+ {5.5n-ramp/2} 0 {5.5n+ramp/2} {vdd} {5.5n+width-ramp/2} {vdd} {5.5n+width+ramp/2} 0)
vd d 0 pwl(0 {(1-up)*vdd} 3.5n {(1-up)*vdd} {3.5n+0.01n/0.6} {up*vdd})
cq q 0 5f
cqn qn 0 5f
.csparam vdd={vdd} lo={lo} hi={hi} step={step}

* A second deck for the high pulse width of tcl/icdot/timing.tcl. It
* prints the clock-to-Q of the edge at 5.5 ns with a 2.5 ns pulse, and
* for each width from lo to hi in steps of step the width, the time at
* which Q first crosses half swing after 5.4 ns (tq), the time of a
* second crossing (back, where Q returns) and Q at 8.99 ns (qend).
.control
set num_threads=1
let half = vdd / 2
let pulse = lo
let last = hi + step / 2

alterparam width = 2.5n
reset
tran 2p 9n
meas tran long_tcq trig v(clk) val=$&const.half rise=2 targ v(q) val=$&const.half cross=1 td=5.4n
while const.pulse <= const.last
  alterparam width = $&const.pulse
  reset
  tran 2p 9n
  echo width = $&const.pulse
  meas tran tq when v(q)=$&const.half cross=1 td=5.4n
  meas tran back when v(q)=$&const.half cross=2 td=5.4n
  meas tran qend find v(q) at=8.99n
  let const.pulse = const.pulse + const.step
end
.endc
