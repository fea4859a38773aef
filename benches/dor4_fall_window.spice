* icdot_dor4_1 with A falling just after CLK rises

.param ta={6n+offset}

xdut clk a b c d vgnd vgnd vpwr vpwr z icdot_dor4_1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vb b 0 0
vc c 0 0
vd d 0 0
cz z 0 5f

* CLK evaluates from 1 ns to 3 ns with every input low, so that the foot
* starts grounded, and precharges. A rises at 4 ns. CLK rises through half
* swing at 6 ns and falls at 9 ns, and A falls through half swing offset
* after CLK's. Every edge takes 0.01 ns from rail to rail. The including
* deck sets vdd and offset.
vclk clk 0 pwl(0 0 1n 0 1.01n {vdd} 3n {vdd} 3.01n 0 5.995n 0 6.005n {vdd} 9n {vdd} 9.01n 0)
va a 0 pwl(0 0 4n 0 4.01n {vdd} {ta-5p} {vdd} {ta+5p} 0)

* Z's highest level in the evaluation and its level just before CLK falls
.control
set num_threads=1
tran 1p 10n
meas tran zpeak max v(z) from=5.99n to=9n
meas tran zend find v(z) at=8.99n
.endc
