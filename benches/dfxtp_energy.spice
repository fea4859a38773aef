* icdot_dfxtp_1 event energy deck

xdut clk d vgnd vgnd vpwr vpwr q qn icdot_dfxtp_1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* CLK rises at 1 ns, 6 ns and 11 ns and falls 2.5 ns after each rise,
* every edge a ramp of length ramp. D rises at 4.5 ns and falls at 9.5 ns,
* so the edge at 6 ns captures 1 and the edge at 11 ns captures 0. Both
* outputs carry the load. The including deck sets vdd, ramp (at most
* 0.3 ns) and load.
vclk clk 0 pwl(0 0 {1n-ramp/2} 0 {1n+ramp/2} {vdd} {3.5n-ramp/2} {vdd} {3.5n+ramp/2} 0
+ {6n-ramp/2} 0 {6n+ramp/2} {vdd} {8.5n-ramp/2} {vdd} {8.5n+ramp/2} 0
+ {11n-ramp/2} 0 {11n+ramp/2} {vdd} {13.5n-ramp/2} {vdd} {13.5n+ramp/2} 0)
vd d 0 pwl(0 0 4.5n 0 {4.5n+ramp} {vdd} 9.5n {vdd} {9.5n+ramp} 0)
cq q 0 {load}
cqn qn 0 {load}
.csparam vdd={vdd}

* A second deck for the flip-flop's internal energy in Liberty. It prints
* the energy drawn from VPWR from 0.2 ns before each capturing edge to
* 0.15 ns before the next fall, rise_event and fall_event (Q's sense), in J.
.control
set num_threads=1
tran 1p 14.5n 0 5p
meas tran rise_charge integ i(vpwr) from=5.8n to=8.35n
meas tran fall_charge integ i(vpwr) from=10.8n to=13.35n
let rise_event = -rise_charge * vdd
let fall_event = -fall_charge * vdd
print rise_event fall_event
.endc
