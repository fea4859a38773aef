* icdot_dfxtp_1 hold bench with a garbled figure line

.param ramp=0.1n

* A copy of benches/dfxtp_hold.spice with 1 us phases, so that it runs in
* seconds, and with the figure line echoed without its equals sign. The
* deck runs cleanly but prints no droop_v that a reader may take.
.param rise0=1n fall0={rise0+1u} rise1={fall0+1u} fall1={rise1+1u} finish={fall1+1u}

xdut clk d vgnd vgnd vpwr vpwr q qn icdot_dfxtp_1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* CLK rises at rise0 and captures D = 0, falls 100 us later and stays low
* for 100 us, then captures D = 1 and does the same. D inverts 0.5 ns
* after each rising edge, so that the open input gate and the closed
* master-to-slave gate each see the opposite level across them. The
* flat corners 1 ns after each edge put a time point where each judged
* window starts.
vclk clk 0 pwl(0 0 {rise0-ramp/2} 0 {rise0+ramp/2} {vdd} {rise0+1n} {vdd} {fall0-ramp/2} {vdd} {fall0+ramp/2} 0 {fall0+1n} 0
+ {rise1-ramp/2} 0 {rise1+ramp/2} {vdd} {rise1+1n} {vdd} {fall1-ramp/2} {vdd} {fall1+ramp/2} 0 {fall1+1n} 0)
vd d 0 pwl(0 0 {rise0+0.5n-ramp/2} 0 {rise0+0.5n+ramp/2} {vdd} {rise1+0.5n-ramp/2} {vdd} {rise1+0.5n+ramp/2} 0)
cq q 0 5f
cqn qn 0 5f

* window limits
.csparam high0_from={rise0+1n} high0_to={fall0-ramp/2} low0_from={fall0+1n} low0_to={rise1-ramp/2}
.csparam high1_from={rise1+1n} high1_to={fall1-ramp/2} low1_from={fall1+1n} low1_to={finish}
.csparam finish={finish}

* droop_v is the largest deviation from its rail of each node that stores
* in its phase. While CLK is high the master stores and S, Q and QN follow
* it. While CLK is low the master follows D and is not judged. Captured
* D gives the rails: M = !D, S = D, Q = D and QN = !D.
.control
set num_threads=1

* Trapezoidal integration leaves quiet nodes ringing at long steps. Edges
* set their own short steps, and halving the 1 ns maximum step between
* them leaves droop_v unchanged.
option method=gear
tran 1n $&const.finish 0 1n

* deviation from each rail
let m_from_vdd = abs(v(vpwr) - v(xdut.m))
let m_from_gnd = abs(v(xdut.m) - v(vgnd))
let s_from_vdd = abs(v(vpwr) - v(xdut.s))
let s_from_gnd = abs(v(xdut.s) - v(vgnd))
let q_from_vdd = abs(v(vpwr) - v(q))
let q_from_gnd = abs(v(q) - v(vgnd))
let qn_from_vdd = abs(v(vpwr) - v(qn))
let qn_from_gnd = abs(v(qn) - v(vgnd))

* judged windows, from 1 ns after each edge to the start of the next
* ngspice substitutes $& values to six digits only, too few for these
* times, so the windows are masks on the time vector instead of meas
* intervals. A breakpoint lands a rounding error before its time, so
* each window opens 1 fs early to take the time point at 1 ns.
let high0 = (time ge const.high0_from - 1f) & (time le const.high0_to)
let low0 = (time ge const.low0_from - 1f) & (time le const.low0_to)
let high1 = (time ge const.high1_from - 1f) & (time le const.high1_to)
let low1 = (time ge const.low1_from - 1f) & (time le const.low1_to)

* D = 0 captured
let m_high_d0 = vecmax(m_from_vdd * high0)
let s_high_d0 = vecmax(s_from_gnd * high0)
let q_high_d0 = vecmax(q_from_gnd * high0)
let qn_high_d0 = vecmax(qn_from_vdd * high0)
let s_low_d0 = vecmax(s_from_gnd * low0)
let q_low_d0 = vecmax(q_from_gnd * low0)
let qn_low_d0 = vecmax(qn_from_vdd * low0)

* D = 1 captured
let m_high_d1 = vecmax(m_from_gnd * high1)
let s_high_d1 = vecmax(s_from_vdd * high1)
let q_high_d1 = vecmax(q_from_vdd * high1)
let qn_high_d1 = vecmax(qn_from_gnd * high1)
let s_low_d1 = vecmax(s_from_vdd * low1)
let q_low_d1 = vecmax(q_from_vdd * low1)
let qn_low_d1 = vecmax(qn_from_gnd * low1)

* largest window
let droop_v = -1
set worst = none
foreach window m_high_d0 s_high_d0 q_high_d0 qn_high_d0 s_low_d0 q_low_d0 qn_low_d0 m_high_d1 s_high_d1 q_high_d1 qn_high_d1 s_low_d1 q_low_d1 qn_low_d1
  let value = $window
  echo window $window $&value V
  if $window > droop_v
    let droop_v = $window
    set worst = $window
  end
end
echo worst window $worst

* A window without a time point would read zero, so droop_v is then
* left unprinted and the row fails.
let filled = vecmax(high0) * vecmax(low0) * vecmax(high1) * vecmax(low1)
if filled > 0.5
  echo droop_v $&droop_v
else
  echo a judged window holds no time point
end
.endc
