* icdot_dao21_1 charge sharing with the function at 0

xdut clk a1 a2 b1 vgnd vgnd vpwr vpwr z icdot_dao21_1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
cz z 0 10f

* Four 7 ns cycles, each 2 ns of precharge and then 5 ns of evaluation,
* with 0.1 ns ramps (20% to 80%). A2 rises 0.5 ns into the first
* precharge, as from a flop, so the first evaluation grounds the stack
* node between A1 and A2. A2 falls 0.5 ns into the second precharge,
* which couples the floating stack node below VGND, and A1 rises as CLK
* reaches VDD, so X shares its charge with that node. A2 rises again in
* the third precharge and falls in the fourth. The second, third and
* fourth evaluations are judged: A1 alone, A2 alone and no input, each
* from the state that the cycle before leaves. B1 stays low.
.param ramp = {0.1n / 0.6}
.param cycle = 7n
.param rise = 2n
.param evaluation = 5n
.param late = 0.5n
.csparam cycle = {cycle}
.csparam supply = {vdd}
.csparam rise = {rise}
.csparam evaluation = {evaluation}
vclk clk 0 pulse(0 {vdd} {rise} {ramp} {ramp} {evaluation - ramp} {cycle})
va2 a2 0 pwl(0 0 {late} 0 {late + ramp} {vdd}
+ {cycle + late} {vdd} {cycle + late + ramp} 0
+ {2 * cycle + late} 0 {2 * cycle + late + ramp} {vdd}
+ {3 * cycle + late} {vdd} {3 * cycle + late + ramp} 0)
va1 a1 0 pwl(0 0 {cycle + rise + ramp} 0 {cycle + rise + 2 * ramp} {vdd}
+ {2 * cycle + late} {vdd} {2 * cycle + late + ramp} 0)
vb1 b1 0 0

* The output inverter's threshold: a second instance whose X is held by
* a source, with CLK high and the inputs low as in evaluation. The
* source connects to the flattened node name of the instance's X.
xthreshold vpwr vgnd vgnd vgnd vgnd vgnd vpwr vpwr zthreshold icdot_dao21_1
vthreshold xthreshold.x 0 dc 0

* The lowest X and the highest Z over each judged evaluation, from CLK
* rising to CLK starting to fall, then the worst. The threshold is X
* where Z falls through half of VDD in a DC sweep of X. A measure that
* finds nothing leaves the deck without figures.
.control
set num_threads=1
dc vthreshold 0 $&supply 1m
let half = v(vpwr)[0] / 2
meas dc threshold when v(zthreshold)=half fall=1 > /dev/null
echo "inverter threshold $&threshold V"
tran 1p 28n
let half = v(vpwr)[0] / 2
let lowest = vector(3)
let highest = vector(3)
let found = 0
let index = 0
foreach pattern A1 A2 none
  let start = (index + 1) * cycle + rise
  let end = start + evaluation
  unlet low high
  meas tran low min v(xdut.x) from=$&start to=$&end > /dev/null
  meas tran high max v(z) from=$&start to=$&end > /dev/null
  echo "pattern $pattern: lowest X $&low V, highest Z $&high V"
  let lowest[index] = low
  let highest[index] = high
  let found = found + length(low) * length(high)
  let index = index + 1
end
let found = found * length(dc1.threshold)
let margin_v = vecmin(lowest) - dc1.threshold
let z_peak_v = vecmax(highest)
if found eq 3
  print margin_v z_peak_v
else
  echo "a measure of X, Z or the threshold found nothing"
end
.endc
.end
