* icdot_dor4_1 single inputs against the keeper

xdut clk a b c d vgnd vgnd vpwr vpwr z icdot_dor4_1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
cz z 0 10f

* Inputs rise and fall with a 0.1 ns ramp from 20% to 80%, which is 1/6
* ns from rail to rail, and CLK with the same. Each 7 ns cycle has 2 ns of
* precharge with every input low, then CLK rises, one input rises as CLK
* reaches VDD, and CLK falls 5 ns after it rose. The input falls 0.5 ns
* into the next precharge. A, B, C and D take the cycles in turn.
.param input_ramp = {0.1n / 0.6}
.param clock_ramp = {0.1n / 0.6}
.param cycle = 7n
.param rise = 2n
.param evaluation = 5n
.param fall = {rise + evaluation + 0.5n}
.csparam cycle = {cycle}
vclk clk 0 pulse(0 {vdd} {rise} {clock_ramp} {clock_ramp} {evaluation - clock_ramp} {cycle})
va a 0 pwl(0 0 {rise + clock_ramp} 0 {rise + clock_ramp + input_ramp} {vdd} {fall} {vdd} {fall + input_ramp} 0)
vb b 0 pwl(0 0 {cycle + rise + clock_ramp} 0 {cycle + rise + clock_ramp + input_ramp} {vdd} {cycle + fall} {vdd} {cycle + fall + input_ramp} 0)
vc c 0 pwl(0 0 {2 * cycle + rise + clock_ramp} 0 {2 * cycle + rise + clock_ramp + input_ramp} {vdd} {2 * cycle + fall} {vdd} {2 * cycle + fall + input_ramp} 0)
vd d 0 pwl(0 0 {3 * cycle + rise + clock_ramp} 0 {3 * cycle + rise + clock_ramp + input_ramp} {vdd} {3 * cycle + fall} {vdd} {3 * cycle + fall + input_ramp} 0)

* Each input's delay and X at the end of its cycle, as CLK starts to
* fall, then the worst of the four. A measure that finds nothing leaves
* its input uncounted, and the deck then prints no figure.
.control
set num_threads=1
tran 1p 28n
let half = v(vpwr)[0] / 2
let delays = vector(4)
let finals = vector(4)
let index = 0
let found = 0
foreach input A B C D
  let start = index * cycle
  let end = start + cycle
  unlet delay final
  meas tran delay trig v($input) val=half rise=1 targ v(z) val=half rise=1 td=$&start > /dev/null
  meas tran final find v(xdut.x) at=$&end > /dev/null
  echo "$input: $&delay s, X at $&final V"
  let delays[index] = delay
  let finals[index] = final
  let found = found + length(delay) * length(final)
  let index = index + 1
end
let z_delay_ps = vecmax(delays) * 1e12
let dyn_final_v = vecmax(finals)
if found eq 4
  print z_delay_ps dyn_final_v
else
  echo "only $&found of 4 inputs measured"
end
.endc
.end
