* icdot_dor4_1 energy of CLK's edges at 100 MHz

.param ramp={0.122474n/0.6}

xdut clk vgnd vgnd vgnd vgnd vgnd vgnd vpb vpwr z icdot_dor4_1
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd 0 0
cz z 0 5f

* CLK toggles at 100 MHz with every input low, so Z stays low. The
* including deck sets vdd and may set ramp.
vclk clk 0 pulse(0 {vdd} 1n {ramp} {ramp} {5n-ramp} 10n)
.csparam vdd={vdd}

* A second deck for the CLK energy of icdot::char. It takes the third
* rising and falling edge at 21 ns and 26 ns, integrates the current of
* the well and the supply separately over each 5 ns half period, and
* takes the leakage from each half period's own last nanosecond.
.control
set num_threads=1
tran 1p 31n
meas tran supply_rise integ i(vpwr) from=21n to=26n
meas tran well_rise integ i(vpb) from=21n to=26n
meas tran supply_fall integ i(vpwr) from=26n to=31n
meas tran well_fall integ i(vpb) from=26n to=31n
let total = i(vpwr) + i(vpb)
meas tran quiet_high avg total from=25n to=26n
meas tran quiet_low avg total from=30n to=31n
let rise_fj = -vdd * (supply_rise + well_rise - 5n * quiet_high) * 1e15
let fall_fj = -vdd * (supply_fall + well_fall - 5n * quiet_low) * 1e15
print rise_fj fall_fj
.endc
