* icdot_dor4_1 with an input that falls during evaluation

xdut clk a vgnd vgnd vgnd vgnd vgnd vpwr vpwr z icdot_dor4_1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* In the first cycle A is high when CLK rises and falls 0.4 ns later,
* which the gate forbids. In the second A falls 0.5 ns before CLK rises,
* which is legal. The including deck sets vdd and loads the models.
vclk clk 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0 10n 0 10.1n {vdd} 14n {vdd} 14.1n 0 16n 0)
va a 0 pwl(0 0 1n 0 1.1n {vdd} 2.4n {vdd} 2.5n 0 8n 0 8.1n {vdd} 9.5n {vdd} 9.6n 0 16n 0)
cz z 0 5f

* X has discharged in the first cycle and cannot recover, so Z stays high
* until precharge. In the second cycle Z stays low.
.control
set num_threads=1
tran 5p 16n
meas tran z_held find v(z) at=5.9n
meas tran z_precharged find v(z) at=7.9n
meas tran z_legal find v(z) at=13.9n
.endc
.end
