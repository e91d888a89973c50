current_design dwa_core

# CLOCK
# The DAC phase ckd from clkgen, 16 MHz, 50 % duty. The DAC units register sel on its falling edge.
set period 62.5
create_clock -name clk -period $period [get_ports clk]

# INPUTS
# The comparators decide within 10 ns of the rising edge, and the SR latches hold therm until the
# next decision. rst_n has no synchroniser here, so the datasheet requires it synchronous to clk
# and settled 20 ns after the rising edge.
set_input_delay -clock clk -max 10.0 [get_ports {therm[*]}]
set_input_delay -clock clk -max 20.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports {therm[*] rst_n}] ;# no decision before the rising edge

# SELECTS
# sel1 and sel2 are combinational and go straight to the DAC units' flip-flops, which take
# 0.3 ns of setup and 0.15 ns of hold against the falling edge. therm then has half a period
# less its 10 ns and the setup time, and the pointer a whole period.
set selects [get_ports {sel1[*] sel2[*]}]
set_output_delay -clock clk -clock_fall -max 0.3 $selects
set_output_delay -clock clk -clock_fall -min -0.15 $selects
set_load 0.010 $selects ;# unit flip-flop input and wire, 10 fF

# CODE
# dout keeps 1.5 ns of clock-to-output after the falling edge, written as an output delay of
# the remaining period.
set codes [get_ports {dout[*]}]
set_output_delay -clock clk -clock_fall -max [expr {$period - 1.5}] $codes
set_output_delay -clock clk -clock_fall -min 0.0 $codes
set_load 0.010 $codes

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
