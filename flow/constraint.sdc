# Decimator constraints

# Clock at the fast mode's 2.048 MHz
set clk_period 488.28
create_clock -name dclk -period $clk_period [get_ports dclk]
set_clock_uncertainty -setup 0.2 [get_clocks dclk]
set_clock_uncertainty -hold 0.05 [get_clocks dclk]

# Set drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derate early and late paths by 5 %
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Budget the ports from the registers' mean clock arrival.
# DOUT and RST may change anywhere in the first half of the bit.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival dclk]
set inputs [get_ports {dout rst}]
set_input_delay {*}$outside -max [expr {0.5 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
