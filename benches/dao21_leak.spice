* icdot_dao21_1 dynamic node over a long evaluation

xdut clk a1 a2 b1 vgnd vgnd vpwr vpwr z icdot_dao21_1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
cz z 0 10f

* Every input stays low. CLK is low for a 2 ns precharge, rises with a
* 0.1 ns ramp (20% to 80%) and stays high for the 100 us evaluation.
.param ramp = {0.1n / 0.6}
vclk clk 0 pwl(0 0 2n 0 {2n + ramp} {vdd})
va1 a1 0 0
va2 a2 0 0
vb1 b1 0 0

* The droop runs from X 100 ps after CLK crosses 50%, which still holds
* the clock feedthrough above VDD, to the lowest X after it, and the
* glitch is the highest Z from the edge on. The first 20 ns come from a
* run at 1 ps steps, the rest from a run of the whole phase at 1 ns
* steps. At 1 ns steps ngspice puts X 0.7 mV high 100 ps after the edge
* and a false dip of 0.06 mV to 2.5 mV into X a nanosecond later. A
* measure that finds nothing leaves the deck without figures.
.control
set num_threads=1
tran 1p 20n 0 1p
let half = v(vpwr)[0] / 2
meas tran edge when v(clk)=half rise=1 > /dev/null
let start = edge + 100p
meas tran settled find v(xdut.x) at=$&start > /dev/null
meas tran early_lowest min v(xdut.x) from=$&start to=20n > /dev/null
meas tran early_highest max v(z) from=$&edge to=20n > /dev/null

* the rest of the phase at 1 ns steps, in the plot tran2
tran 10p 100.002u 0 1n
meas tran late_lowest min v(xdut.x) from=20n to=100.002u > /dev/null
meas tran late_highest max v(z) from=20n to=100.002u > /dev/null
echo "X at $&tran1.settled V 100 ps after the CLK edge, lowest $&tran1.early_lowest V to 20 ns and $&late_lowest V after"
echo "Z highest $&tran1.early_highest V to 20 ns and $&late_highest V after"
let lowest = tran1.early_lowest
if late_lowest lt lowest
  let lowest = late_lowest
end
let z_peak_v = tran1.early_highest
if late_highest gt z_peak_v
  let z_peak_v = late_highest
end
let droop_v = tran1.settled - lowest
let found = 0
let found = length(tran1.settled) * length(tran1.early_lowest) * length(tran1.early_highest) * length(late_lowest) * length(late_highest)
if found eq 1
  print droop_v z_peak_v
else
  echo "a measure of X or Z found nothing"
end
.endc
.end
