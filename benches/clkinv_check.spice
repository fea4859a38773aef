* icdot_clkinv_2 check deck

.param load=4.624f ramp={0.122474n/0.6}

* A toggles at 100 MHz with 0.1225 ns slews (20-80%) into the load. The
* including deck sets vdd and the load.
xdut a vgnd vgnd vpwr vpwr y icdot_clkinv_2
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
va a 0 pulse(0 {vdd} 1n {ramp} {ramp} {5n-ramp} 10n)
cy y 0 {load}

* A second copy's input is held at 0 V by a switch until 1 ns and then
* charged by 1 uA.
xcap b vgnd vgnd vpwr2 vpwr2 w icdot_clkinv_2
vpwr2 vpwr2 0 {vdd}
ib 0 b pwl(0 0 1n 0 1.001n 1u)
vhold hold 0 pwl(0 1 1n 1 1.001n 0)
shold b 0 hold 0 closer
.model closer sw vt=0.5 vh=0.1 ron=1 roff=1e15
cw w 0 {load}

* A second deck for the Liberty figures of icdot::char, with its own
* measurements. It prints the fall and rise delays of Y, the mean VPWR
* power, from which the energy of one rise plus one fall follows, and the
* second copy's time from 20% to 80% of vdd, which gives its capacitance
* as I dt / dV.
.control
set num_threads=1
tran 2p 41n
let half = vdd / 2
meas tran fall_delay trig v(a) val=$&half rise=3 targ v(y) val=$&half fall=3
meas tran rise_delay trig v(a) val=$&half fall=3 targ v(y) val=$&half rise=3
let supply = -v(vpwr) * i(vpwr)
meas tran power avg supply from=21n to=41n
let low = 0.2 * vdd
let high = 0.8 * vdd
meas tran charge_time trig v(b) val=$&low rise=1 targ v(b) val=$&high rise=1
.endc
