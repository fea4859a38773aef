* icdot_dao21_1 CLK to Z rise with the side inputs settled

xdut clk a1 a2 b1 vgnd vgnd vpwr vpwr z icdot_dao21_1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
cz z 0 {load}

* CLK evaluates from 1 ns to 3 ns with every input low, so that the foot
* starts grounded as in use, and precharges. The inputs named by a1, a2
* and b1 (1 or 0) rise on 0.1 ns edges at 4 ns, and CLK's rising ramp of
* length ramp starts at 5 ns, after they have reached the rail. The
* including deck sets vdd, ramp, load, a1, a2 and b1.
vclk clk 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 5n 0 {5n+ramp} {vdd})
va1 a1 0 pwl(0 0 4n 0 4.1n {vdd*a1})
va2 a2 0 pwl(0 0 4n 0 4.1n {vdd*a2})
vb1 b1 0 pwl(0 0 4n 0 4.1n {vdd*b1})
.csparam vdd={vdd} ramp={ramp}

* Delay from CLK's rising half swing to Z's, and Z's 20% to 80% time.
.control
set num_threads=1
let stop = 8n + const.ramp
let half = const.vdd / 2
let low = const.vdd * 0.2
let high = const.vdd * 0.8
tran 1p $&stop
meas tran delay trig v(clk) val=$&half rise=2 targ v(z) val=$&half rise=1
meas tran transition trig v(z) val=$&low rise=1 targ v(z) val=$&high rise=1
.endc
