* Static supply current of every drawn cell

* Each cell has its own supply sources, so that each current is the
* cell's own. Every edge is a 0.1 ns ramp (20% to 80%), and each state is
* read 1 us after the edge that enters it, 10 ns before the next edge.
.param ramp = {0.1n / 0.6}
.param hold = 1u
.param gap = 10n
.csparam ramp = {ramp}
.csparam hold = {hold}
.csparam gap = {gap}
vgnd vgnd 0 0

* icdot_clkinv_2, A low from the start and then high
xclkinv clkinv_a vgnd vgnd clkinv_vpb clkinv_vpwr clkinv_y icdot_clkinv_2
vclkinv_vpwr clkinv_vpwr 0 {vdd}
vclkinv_vpb clkinv_vpb 0 {vdd}
vclkinv_a clkinv_a 0 pwl(0 0 {hold + gap} 0 {hold + gap + ramp} {vdd})

* icdot_dor4_1, the 16 input patterns counted up with A as the lowest
* bit. Each pattern is set while CLK is low and held 1 us in precharge,
* then CLK rises and the pattern is held 1 us in evaluation.
.param period = {3 * ramp + 2 * hold + 3 * gap}
.csparam period = {period}
xdor4 dor4_clk dor4_a dor4_b dor4_c dor4_d vgnd vgnd dor4_vpb dor4_vpwr dor4_z icdot_dor4_1
vdor4_vpwr dor4_vpwr 0 {vdd}
vdor4_vpb dor4_vpb 0 {vdd}
vdor4_clk dor4_clk 0 pulse(0 {vdd} {ramp + hold + gap} {ramp} {ramp} {hold + gap} {period})
vdor4_a dor4_a 0 pulse(0 {vdd} {period} {ramp} {ramp} {period - ramp} {2 * period})
vdor4_b dor4_b 0 pulse(0 {vdd} {2 * period} {ramp} {ramp} {2 * period - ramp} {4 * period})
vdor4_c dor4_c 0 pulse(0 {vdd} {4 * period} {ramp} {ramp} {4 * period - ramp} {8 * period})
vdor4_d dor4_d 0 pulse(0 {vdd} {8 * period} {ramp} {ramp} {8 * period - ramp} {16 * period})

* icdot_dao21_1, the 8 input patterns counted up with A1 as the lowest
* bit, then A2 and B1, each held in precharge and in evaluation as for
* icdot_dor4_1.
xdao21 dao21_clk dao21_a1 dao21_a2 dao21_b1 vgnd vgnd dao21_vpb dao21_vpwr dao21_z icdot_dao21_1
vdao21_vpwr dao21_vpwr 0 {vdd}
vdao21_vpb dao21_vpb 0 {vdd}
vdao21_clk dao21_clk 0 pulse(0 {vdd} {ramp + hold + gap} {ramp} {ramp} {hold + gap} {period})
vdao21_a1 dao21_a1 0 pulse(0 {vdd} {period} {ramp} {ramp} {period - ramp} {2 * period})
vdao21_a2 dao21_a2 0 pulse(0 {vdd} {2 * period} {ramp} {ramp} {2 * period - ramp} {4 * period})
vdao21_b1 dao21_b1 0 pulse(0 {vdd} {4 * period} {ramp} {ramp} {4 * period - ramp} {8 * period})

* icdot_dfxtp_1. CLK captures 0, D rises, CLK falls and D falls, each
* edge entering a state. D then rises again, CLK captures 1, D falls, CLK
* falls and D rises. The state before the second capture repeats one of
* the first four, so nine states are read.
.param slot = {ramp + hold + gap}
.csparam slot = {slot}
xdfxtp dfxtp_clk dfxtp_d vgnd vgnd dfxtp_vpb dfxtp_vpwr dfxtp_q dfxtp_qn icdot_dfxtp_1
vdfxtp_vpwr dfxtp_vpwr 0 {vdd}
vdfxtp_vpb dfxtp_vpb 0 {vdd}
vdfxtp_clk dfxtp_clk 0 pwl(0 0 {gap} 0 {gap + ramp} {vdd}
+ {gap + 2 * slot} {vdd} {gap + 2 * slot + ramp} 0
+ {gap + 5 * slot} 0 {gap + 5 * slot + ramp} {vdd}
+ {gap + 7 * slot} {vdd} {gap + 7 * slot + ramp} 0)
vdfxtp_d dfxtp_d 0 pwl(0 0 {gap + slot} 0 {gap + slot + ramp} {vdd}
+ {gap + 3 * slot} {vdd} {gap + 3 * slot + ramp} 0
+ {gap + 4 * slot} 0 {gap + 4 * slot + ramp} {vdd}
+ {gap + 6 * slot} {vdd} {gap + 6 * slot + ramp} 0
+ {gap + 8 * slot} 0 {gap + 8 * slot + ramp} {vdd})

* Each cell's largest current over its states. A state whose output is
* not the level it should hold counts as lost, a state is read only when
* both its measures found a value, and a cell with a lost or unread state
* prints no figure. Gear integration, because trapezoidal
* integration leaves quiet nodes ringing from one long step to the next.
.control
set num_threads=1
option method=gear
tran 10p 32.5u 0 20n
let half = v(clkinv_vpwr)[0] / 2
let clkinv_idd = -(i(vclkinv_vpwr) + i(vclkinv_vpb))
let dor4_idd = -(i(vdor4_vpwr) + i(vdor4_vpb))
let dao21_idd = -(i(vdao21_vpwr) + i(vdao21_vpb))
let dfxtp_idd = -(i(vdfxtp_vpwr) + i(vdfxtp_vpb))

* icdot_clkinv_2, Y high while A is low
let clkinv_worst = 0
let clkinv_lost = 0
let clkinv_read = 0
let state = 0
while state lt 2
  let at = hold + state * slot
  unlet current output
  meas tran current find clkinv_idd at=$&at > /dev/null
  meas tran output find v(clkinv_y) at=$&at > /dev/null
  echo "icdot_clkinv_2 A $&state: $&current A, Y $&output V"
  if (output gt half) ne (state eq 0)
    let clkinv_lost = clkinv_lost + 1
  end
  let clkinv_read = clkinv_read + length(current) * length(output)
  if current gt clkinv_worst
    let clkinv_worst = current
  end
  let state = state + 1
end

* icdot_dor4_1, Z high only in evaluation with an input high
let dor4_worst = 0
let dor4_lost = 0
let dor4_read = 0
let pattern = 0
while pattern lt 16
  let at = pattern * period + ramp + hold
  unlet current output
  meas tran current find dor4_idd at=$&at > /dev/null
  meas tran output find v(dor4_z) at=$&at > /dev/null
  echo "icdot_dor4_1 precharge, pattern $&pattern: $&current A, Z $&output V"
  if output gt half
    let dor4_lost = dor4_lost + 1
  end
  let dor4_read = dor4_read + length(current) * length(output)
  if current gt dor4_worst
    let dor4_worst = current
  end
  let at = pattern * period + 2 * ramp + 2 * hold + gap
  unlet current output
  meas tran current find dor4_idd at=$&at > /dev/null
  meas tran output find v(dor4_z) at=$&at > /dev/null
  echo "icdot_dor4_1 evaluation, pattern $&pattern: $&current A, Z $&output V"
  if (output gt half) ne (pattern gt 0)
    let dor4_lost = dor4_lost + 1
  end
  let dor4_read = dor4_read + length(current) * length(output)
  if current gt dor4_worst
    let dor4_worst = current
  end
  let pattern = pattern + 1
end

* icdot_dao21_1, Z high only in evaluation with A1 and A2 or B1 high,
* which are the patterns from 3 up
let dao21_worst = 0
let dao21_lost = 0
let dao21_read = 0
let pattern = 0
while pattern lt 8
  let at = pattern * period + ramp + hold
  unlet current output
  meas tran current find dao21_idd at=$&at > /dev/null
  meas tran output find v(dao21_z) at=$&at > /dev/null
  echo "icdot_dao21_1 precharge, pattern $&pattern: $&current A, Z $&output V"
  if output gt half
    let dao21_lost = dao21_lost + 1
  end
  let dao21_read = dao21_read + length(current) * length(output)
  if current gt dao21_worst
    let dao21_worst = current
  end
  let at = pattern * period + 2 * ramp + 2 * hold + gap
  unlet current output
  meas tran current find dao21_idd at=$&at > /dev/null
  meas tran output find v(dao21_z) at=$&at > /dev/null
  echo "icdot_dao21_1 evaluation, pattern $&pattern: $&current A, Z $&output V"
  if (output gt half) ne (pattern ge 3)
    let dao21_lost = dao21_lost + 1
  end
  let dao21_read = dao21_read + length(current) * length(output)
  if current gt dao21_worst
    let dao21_worst = current
  end
  let pattern = pattern + 1
end

* icdot_dfxtp_1, Q holding 0 for five states and 1 for four
let dfxtp_worst = 0
let dfxtp_lost = 0
let dfxtp_read = 0
let state = 0
while state lt 9
  let at = (state + 1) * slot
  unlet current clock data output
  meas tran current find dfxtp_idd at=$&at > /dev/null
  meas tran clock find v(dfxtp_clk) at=$&at > /dev/null
  meas tran data find v(dfxtp_d) at=$&at > /dev/null
  meas tran output find v(dfxtp_q) at=$&at > /dev/null
  echo "icdot_dfxtp_1 CLK $&clock V, D $&data V: $&current A, Q $&output V"
  if (output gt half) ne (state ge 5)
    let dfxtp_lost = dfxtp_lost + 1
  end
  let dfxtp_read = dfxtp_read + length(current) * length(output)
  if current gt dfxtp_worst
    let dfxtp_worst = current
  end
  let state = state + 1
end

* figures in uA, none for a cell with a lost or unread state
let clkinv_idd_ua = clkinv_worst * 1e6
let dor4_idd_ua = dor4_worst * 1e6
let dao21_idd_ua = dao21_worst * 1e6
let dfxtp_idd_ua = dfxtp_worst * 1e6
if clkinv_lost eq 0 and clkinv_read eq 2
  print clkinv_idd_ua
else
  echo "icdot_clkinv_2: $&clkinv_lost states lost, $&clkinv_read of 2 states read"
end
if dor4_lost eq 0 and dor4_read eq 32
  print dor4_idd_ua
else
  echo "icdot_dor4_1: $&dor4_lost states lost, $&dor4_read of 32 states read"
end
if dao21_lost eq 0 and dao21_read eq 16
  print dao21_idd_ua
else
  echo "icdot_dao21_1: $&dao21_lost states lost, $&dao21_read of 16 states read"
end
if dfxtp_lost eq 0 and dfxtp_read eq 9
  print dfxtp_idd_ua
else
  echo "icdot_dfxtp_1: $&dfxtp_lost states lost, $&dfxtp_read of 9 states read"
end
.endc
.end
