# No domino clock, so that OpenSTA finds no check on A

create_clock -name clk -period 10 -waveform {-3 2} [get_ports clk]
set_clock_transition 0.1225 [all_clocks]
set_input_transition 0.1225 [get_ports d]
set_input_delay 1 -clock clk [get_ports d]
