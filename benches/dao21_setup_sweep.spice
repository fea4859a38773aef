* icdot_dao21_1 setup of a falling A1 by a fine sweep, A2 high

.param ta=8n

xdut clk a1 vpwr vgnd vgnd vgnd vpwr vpwr z icdot_dao21_1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
cz z 0 5f

* A2 is high throughout and B1 low, the side state that sensitises A1.
* CLK evaluates from 1 ns to 3 ns with A1 low, so that the foot and the
* stack node start grounded, and rises again through half swing at 8 ns.
* A1 rises at 4.5 ns in the precharge and falls through half swing at ta. The
* including deck sets vdd, clock_ramp, data_ramp, lo, hi and step.
vclk clk 0 pwl(0 0 1n 0 {1n+clock_ramp} {vdd} 3n {vdd} {3n+clock_ramp} 0
+ {8n-clock_ramp/2} 0 {8n+clock_ramp/2} {vdd})
va1 a1 0 pwl(0 0 4.5n 0 {4.5n+data_ramp} {vdd} {ta-data_ramp/2} {vdd} {ta+data_ramp/2} 0)
.csparam vdd={vdd} lo={lo} hi={hi} step={step} clock_ramp={clock_ramp}

* A second deck for the setup search of tcl/icdot/domino.tcl. For each
* offset of A1's fall from CLK's rising half swing, lo to hi in steps of
* step, it prints the offset and the highest Z from the start of CLK's
* ramp to 3 ns after its half swing.
.control
set num_threads=1
let offset = lo
let last = hi + step / 2
let fall = 8n
let from = 8n - clock_ramp / 2
while const.offset <= const.last
  let const.fall = 8n + const.offset
  alterparam ta = $&const.fall
  reset
  tran 2p 11n
  echo offset = $&const.offset
  meas tran zpeak max v(z) from=$&const.from to=11n
  let const.offset = const.offset + const.step
end
.endc
