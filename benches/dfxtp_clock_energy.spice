* icdot_dfxtp_1 clock energy per cycle

* Two flip-flops on one clock, each with its own supply for VPWR and VPB.
* D is held at 0 on the first and at 1 on the second, so that each
* stores its D and Q never switches after the first edge.
xzero clk dzero vgnd vgnd vpwrzero vpwrzero qzero qnzero icdot_dfxtp_1
xone clk done vgnd vgnd vpwrone vpwrone qone qnone icdot_dfxtp_1
vpwrzero vpwrzero 0 {vdd}
vpwrone vpwrone 0 {vdd}
vgnd vgnd 0 0
vdzero dzero 0 0
vdone done 0 {vdd}
cqzero qzero 0 0.5f
cqnzero qnzero 0 0.5f
cqone qone 0 0.5f
cqnone qnone 0 0.5f

* CLK rises at 1 ns and every 10 ns after, six times, and falls 5 ns
* after each rise (50% points), every edge a ramp of length ramp. The
* including deck sets vdd and ramp.
vclk clk 0 pulse(0 {vdd} {1n-ramp/2} {ramp} {ramp} {5n-ramp} 10n 6)
.csparam vdd={vdd}

* A second deck for the clock energy of icdot_dfxtp_1 in Liberty. For
* each flip-flop it prints cycle_zero and cycle_one, the energy drawn
* from its supply over cycles three to five divided by three, less the
* leakage of a cycle, in J. The leakage is the mean current over 1 ns
* ending 0.1 ns before each edge of the fifth cycle's end, at CLK high
* and at CLK low, for 5 ns each. The ramps must stay under 0.4 ns.
.control
set num_threads=1
tran 1p 52n 0 5p
foreach name zero one
  meas tran charge_$name integ i(vpwr$name) from=20.5n to=50.5n
  meas tran high_$name avg i(vpwr$name) from=44.8n to=45.8n
  meas tran low_$name avg i(vpwr$name) from=49.8n to=50.8n
end
let cycle_zero = -vdd * (charge_zero / 3 - 5n * (high_zero + low_zero))
let cycle_one = -vdd * (charge_one / 3 - 5n * (high_one + low_one))
meas tran qzero_end find v(qzero) at=51n
meas tran qone_end find v(qone) at=51n
print cycle_zero cycle_one
.endc
