# The domino input falls 0.4 ns after the domino clock rises

# The launch clock rises 0.213 ns after the domino clock, so that with the
# tt CLK to Q fall of 0.187 ns of lib/ the launch flop brings the input down at
# 0.4 ns. At ss it falls later.
create_clock -name clk -period 10 -waveform {0.213 5.213} [get_ports clk]
create_clock -name dclk -period 10 -waveform {0 5} [get_ports dclk]
set_clock_transition 0.1225 [all_clocks]
set_input_transition 0.1225 [get_ports d]
set_input_delay 1 -clock clk [get_ports d]
