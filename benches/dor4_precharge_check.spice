* icdot_dor4_1 precharge current check

xdut clk a b c d vgnd vgnd vpb vpwr z icdot_dor4_1
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd 0 0
cz z 0 10f

* A second deck for dor4_precharge.idd_ua, with its own stimulus and
* measurement. Every input is high through a 3 ns evaluation, and CLK
* falls with a 0.02 ns ramp at 3 ns. The charge drawn from VPWR and VPB
* between 1 ns and 2 ns into the precharge, over that 1 ns, is the
* current, printed in uA as idd_check_ua.
vclk clk 0 pwl(0 {vdd} 3n {vdd} 3.033n 0)
va a 0 {vdd}
vb b 0 {vdd}
vc c 0 {vdd}
vd d 0 {vdd}

.control
set num_threads=1
option method=gear
tran 1p 5.1n 0 2p
let supply = i(vpwr) + i(vpb)
meas tran charge integ supply from=4.0165n to=5.0165n
let idd_check_ua = -charge / 1n * 1e6
print idd_check_ua
.endc
