* icdot_dfxtp_1 clock-to-Q, setup and hold

* CLK rises at c1 and c3 and falls at c2 and c4 (50% points) with full
* linear ramps of cr. D starts at d0, moves to d1 at ta and to d2 at tb,
* each with a full ramp of dr. Values d0 d1 d2 are 0 or 1. The including
* deck sets vdd; tcl/icdot/timing.tcl sets the rest with alterparam.

.param cr=0.1667n dr=0.1667n c1=1n c2=3.5n c3=6n c4=8.5n
.param ta=4.75n tb=7n d0=0 d1=0 d2=1 load=5f

xdut clk d vgnd vgnd vpwr vpwr q qn icdot_dfxtp_1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vclk clk 0 pwl(0 0 {c1-cr/2} 0 {c1+cr/2} {vdd} {c2-cr/2} {vdd} {c2+cr/2} 0
+ {c3-cr/2} 0 {c3+cr/2} {vdd} {c4-cr/2} {vdd} {c4+cr/2} 0)
vd d 0 pwl(0 {d0*vdd} {ta-dr/2} {d0*vdd} {ta+dr/2} {d1*vdd} {tb-dr/2} {d1*vdd} {tb+dr/2} {d2*vdd})
cq q 0 {load}
cqn qn 0 {load}
