* icdot_dor4_1 droop check deck

* One copy sees the precharge and the CLK edge of benches/dor4_leak.spice,
* the other holds the evaluation with every input low as a DC solution.
* The including deck sets vdd.
.param ramp = {0.1n / 0.6}
xedge clk a a a a vgnd vgnd vpwr vpwr z icdot_dor4_1
xhold vpwr a a a a vgnd vgnd vpwr vpwr held_z icdot_dor4_1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vclk clk 0 pwl(0 0 2n 0 {2n + ramp} {vdd})
va a 0 0
cz z 0 10f
cheld held_z 0 10f

* The held copy's DC solution with X low also exists, so the operating
* point starts from X high.
.nodeset v(xhold.x)={vdd} v(held_z)=0

* A second deck for the droop of benches/dor4_leak.spice, with its own
* method. It prints X 100 ps after CLK crosses 50% from a 10 ns transient
* at 1 ps steps, less the held copy's X from the operating point in place
* of the lowest X over 100 us.
.control
set num_threads=1
op
let held = v(xhold.x)
tran 1p 10n
let half = v(vpwr)[0] / 2
meas tran edge when v(clk)=half rise=1 > /dev/null
let start = edge + 100p
meas tran settled find v(xedge.x) at=$&start > /dev/null
let droop = settled - op1.held
print droop
.endc
