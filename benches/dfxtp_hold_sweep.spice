* icdot_dfxtp_1 hold by a fine D sweep

.param wide={max(clock_ramp, data_ramp)}
.param phase={2n + 2 * wide + data_ramp}
.param c1={0.1n + clock_ramp / 2} c2={c1 + phase} c3={c2 + phase} c4={c3 + phase}
.param ta={c2 + clock_ramp / 2 + data_ramp / 2 + 0.2n} tb={c3 + 2n}
.param finish={c4 + clock_ramp / 2 + 1n}

xdut clk d vgnd vgnd vpwr vpwr q qn icdot_dfxtp_1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* CLK rises at c1 and c3 and falls at c2 and c4, with ramps of
* clock_ramp. D starts at up, so the first edge stores up, leaves to
* 1 - up in the following low phase and returns to up at c3 plus offset,
* after Q has taken 1 - up. D edges have ramps of data_ramp. The
* including deck sets vdd, up, clock_ramp, data_ramp, lo, hi and step.
vclk clk 0 pwl(0 0 {c1-clock_ramp/2} 0 {c1+clock_ramp/2} {vdd} {c2-clock_ramp/2} {vdd} {c2+clock_ramp/2} 0
+ {c3-clock_ramp/2} 0 {c3+clock_ramp/2} {vdd} {c4-clock_ramp/2} {vdd} {c4+clock_ramp/2} 0)
vd d 0 pwl(0 {up*vdd} {ta-data_ramp/2} {up*vdd} {ta+data_ramp/2} {(1-up)*vdd}
+ {tb-data_ramp/2} {(1-up)*vdd} {tb+data_ramp/2} {up*vdd})
cq q 0 5f
cqn qn 0 5f
.csparam vdd={vdd} up={up} lo={lo} hi={hi} step={step} c3={c3} finish={finish}
.csparam from={c3 - clock_ramp / 2} until={c4 - clock_ramp / 2}

* A second deck for the hold search of tcl/icdot/timing.tcl. For each
* offset from lo to hi in steps of step it prints the offset, Q's crossing
* of half swing, the glitch of Q and of the slave node S, and Q at the end,
* after CLK fell. A glitch is the largest deviation from the new rail from
* 5 ps after first coming within 10% of it up to the falling clock edge,
* or vdd where it never came. The deck also prints the clock-to-Q of a D
* edge 2 ns late and c3, the time of the third edge.
.control
set num_threads=1
option method=gear reltol=1e-5
* loop values live in the const plot, which every transient can read
let half = vdd / 2
let near = 0.1 * vdd
let far = 0.9 * vdd
let offset = lo
let last = hi + step / 2
let edge = c3 + 2n

alterparam tb = $&const.edge
reset
tran 1p $&const.finish 0 10p
if const.up > 0.5
  meas tran late_tcq trig v(clk) val=$&const.half rise=2 targ v(q) val=$&const.half fall=1
else
  meas tran late_tcq trig v(clk) val=$&const.half rise=2 targ v(q) val=$&const.half rise=1
end
echo edge = $&const.c3
while const.offset <= const.last
  let const.edge = const.c3 + const.offset
  alterparam tb = $&const.edge
  reset
  tran 1p $&const.finish 0 10p
  echo offset = $&const.offset
  let qglitch = const.vdd
  let sglitch = const.vdd
  let qnear = const.until
  let snear = const.until
  if const.up > 0.5
    meas tran tq when v(q)=$&const.half fall=1 td=$&const.from
    meas tran qnear when v(q)=$&const.near fall=1 td=$&const.from
    meas tran snear when v(xdut.s)=$&const.near fall=1 td=$&const.from
    if qnear < const.until - 5p
      let qfrom = qnear + 5p
      meas tran qworst max v(q) from=$&qfrom to=$&const.until
      let qglitch = qworst
    end
    if snear < const.until - 5p
      let sfrom = snear + 5p
      meas tran sworst max v(xdut.s) from=$&sfrom to=$&const.until
      let sglitch = sworst
    end
  else
    meas tran tq when v(q)=$&const.half rise=1 td=$&const.from
    meas tran qnear when v(q)=$&const.far rise=1 td=$&const.from
    meas tran snear when v(xdut.s)=$&const.far rise=1 td=$&const.from
    if qnear < const.until - 5p
      let qfrom = qnear + 5p
      meas tran qworst min v(q) from=$&qfrom to=$&const.until
      let qglitch = const.vdd - qworst
    end
    if snear < const.until - 5p
      let sfrom = snear + 5p
      meas tran sworst min v(xdut.s) from=$&sfrom to=$&const.until
      let sglitch = const.vdd - sworst
    end
  end
  print qglitch sglitch
  meas tran qstored find v(q) at=$&const.finish
  let const.offset = const.offset + const.step
end
.endc
