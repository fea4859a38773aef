* icdot_dao21_1 CLK pulse widths by a fine sweep

.param width=1n

xdut clk a1 a2 b1 vgnd vgnd vpwr vpwr z icdot_dao21_1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
cz z 0 5f

* kind 1, a high pulse: CLK evaluates from 1 ns to 3 ns with every input
* low and precharges. The inputs named by a1, a2 and b1 (1 or 0) rise at
* 4 ns, and CLK rises through half swing at 6 ns and falls width later.
* kind 0, a low pulse: every input rises at 0.5 ns, CLK evaluates from
* 1 ns, falls through half swing at 6 ns and rises width later. The
* including deck sets vdd, ramp, kind, a1, a2, b1, lo, hi and step.
.param first={6n-ramp/2} second={6n+width-ramp/2}
vclk clk 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} {vdd*(1-kind)}
+ {first} {vdd*(1-kind)} {first+ramp} {vdd*kind} {second} {vdd*kind} {second+ramp} {vdd*(1-kind)})
va1 a1 0 pwl(0 0 {4n-3.5n*(1-kind)} 0 {4.1n-3.5n*(1-kind)} {vdd*min(1,a1+1-kind)})
va2 a2 0 pwl(0 0 {4n-3.5n*(1-kind)} 0 {4.1n-3.5n*(1-kind)} {vdd*min(1,a2+1-kind)})
vb1 b1 0 pwl(0 0 {4n-3.5n*(1-kind)} 0 {4.1n-3.5n*(1-kind)} {vdd*min(1,b1+1-kind)})
.csparam vdd={vdd} lo={lo} hi={hi} step={step} ramp={ramp} kind={kind}

* A second deck for the width search of tcl/icdot/domino.tcl. For each
* width from lo to hi in steps of step it prints the width and the level
* where CLK's second ramp starts: Z for a high pulse and X for a low one.
.control
set num_threads=1
let width = lo
let last = hi + step / 2
let at = 0
while const.width <= const.last
  alterparam width = $&const.width
  reset
  tran 1p 10n
  let const.at = 6n + const.width - const.ramp / 2
  echo width = $&const.width
  if const.kind = 1
    meas tran level find v(z) at=$&const.at
  else
    meas tran level find v(xdut.x) at=$&const.at
  end
  let const.width = const.width + const.step
end
.endc
