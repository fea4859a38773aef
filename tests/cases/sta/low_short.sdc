# Both clocks low for 0.1 ns

# OpenSTA checks pulse widths only where a clock stops, and the domino's
# CLK to Z arc would carry the clock on to Z, so that arc is disabled here.
create_clock -name clk -period 10 -waveform {-3 6.9} [get_ports clk]
create_clock -name dclk -period 10 -waveform {0 9.9} [get_ports dclk]
set_clock_transition 0.1225 [all_clocks]
set_input_transition 0.1225 [get_ports d]
set_input_delay 1 -clock clk [get_ports d]
set_disable_timing -from CLK -to Z [get_cells gate]
