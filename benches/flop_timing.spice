* Flip-flop timing stimulus

.param clock_ramp=0.1667n data_ramp=0.1667n edge=4n fall=6n
.param first=0.2n second=3.5n initial=0 middle=0 final=1 load=5f again=1

* CLK rises at edge, falls at fall and rises again at again (50% points),
* each a full ramp of clock_ramp. again lies past the end of the run
* except for a low pulse. The including deck sets vdd and puts the cell
* on nodes clk, d, q and qn. tcl/icdot/timing.tcl sets the parameters
* with alterparam.
vclk clk 0 pwl(0 0 {edge-clock_ramp/2} 0 {edge+clock_ramp/2} {vdd} {fall-clock_ramp/2} {vdd} {fall+clock_ramp/2} 0
+ {again-clock_ramp/2} 0 {again+clock_ramp/2} {vdd})
* D starts at initial, moves to middle at first and to final at second,
* each a full ramp of data_ramp. Values are 0 or 1.
vd d 0 pwl(0 {initial*vdd} {first-data_ramp/2} {initial*vdd} {first+data_ramp/2} {middle*vdd}
+ {second-data_ramp/2} {middle*vdd} {second+data_ramp/2} {final*vdd})
