* icdot_dao21_1 pull-down paths against the keeper

xdut clk a1 a2 b1 vgnd vgnd vpwr vpwr z icdot_dao21_1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
cz z 0 10f

* Inputs rise and fall with a 0.1 ns ramp from 20% to 80%, which is 1/6
* ns from rail to rail, and CLK with the same. Each 7 ns cycle has 2 ns of
* precharge with every input low, then CLK rises, the path's inputs rise
* as CLK reaches VDD, and CLK falls 5 ns after it rose. The inputs fall
* 0.5 ns into the next precharge. B1 alone takes the first cycle, A1 with
* A2 the second.
.param input_ramp = {0.1n / 0.6}
.param clock_ramp = {0.1n / 0.6}
.param cycle = 7n
.param rise = 2n
.param evaluation = 5n
.param fall = {rise + evaluation + 0.5n}
.csparam cycle = {cycle}
vclk clk 0 pulse(0 {vdd} {rise} {clock_ramp} {clock_ramp} {evaluation - clock_ramp} {cycle})
vb1 b1 0 pwl(0 0 {rise + clock_ramp} 0 {rise + clock_ramp + input_ramp} {vdd} {fall} {vdd} {fall + input_ramp} 0)
va1 a1 0 pwl(0 0 {cycle + rise + clock_ramp} 0 {cycle + rise + clock_ramp + input_ramp} {vdd} {cycle + fall} {vdd} {cycle + fall + input_ramp} 0)
va2 a2 0 pwl(0 0 {cycle + rise + clock_ramp} 0 {cycle + rise + clock_ramp + input_ramp} {vdd} {cycle + fall} {vdd} {cycle + fall + input_ramp} 0)

* Each path's delay and X at the end of its cycle, as CLK starts to
* fall, then the worse of the two. A measure that finds nothing leaves
* its path uncounted, and the deck then prints no figure.
.control
set num_threads=1
tran 1p 14n
let half = v(vpwr)[0] / 2
let delays = vector(2)
let finals = vector(2)
let index = 0
let found = 0
foreach input b1 a1
  let start = index * cycle
  let end = start + cycle
  unlet delay final
  meas tran delay trig v($input) val=half rise=1 targ v(z) val=half rise=1 td=$&start > /dev/null
  meas tran final find v(xdut.x) at=$&end > /dev/null
  echo "path of $input: $&delay s, X at $&final V"
  let delays[index] = delay
  let finals[index] = final
  let found = found + length(delay) * length(final)
  let index = index + 1
end
let z_delay_ps = vecmax(delays) * 1e12
let dyn_final_v = vecmax(finals)
if found eq 2
  print z_delay_ps dyn_final_v
else
  echo "only $&found of 2 paths measured"
end
.endc
.end
