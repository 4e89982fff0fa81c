# Test checker constraints

# Recovered clock
# The fastest rate that the receiver decodes is the stretch rate of 1.25 Mb/s (800 ns).
# The clock is timed at 500 ns, so that RCLK keeps 300 ns of margin over that rate for
# the jitter of the PWM edges and the spread of the taps, at no cost in cells.
set clk_period 500.0
create_clock -name RCLK -period $clk_period [get_ports RCLK]

# Allow the line's jitter on every setup check
set_clock_uncertainty -setup 2.0 [get_clocks RCLK]

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Decoded data
# DOUT changes on tap 36, half a bit after RCLK rises on tap 18. A tenth of the period on
# either side covers the spread of the taps, the RCLK buffer and the decoder's clock-to-Q.
set_input_delay -clock RCLK -max [expr {0.6 * $clk_period}] [get_ports DOUT]
set_input_delay -clock RCLK -min [expr {0.4 * $clk_period}] [get_ports DOUT]

# Static test pins
# RSTN and TM only clear the checker, and their release is retimed by the two-register
# synchroniser on RCLK. Every register holds its cleared value until the release has
# passed it, so the clear need only reach all registers within one period, and it has
# no hold check.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports {RSTN TM}]
set_false_path -hold -from [get_ports {RSTN TM}]

# LOCK and ERRCNT are read by the tester while they stand still, so they need only
# settle within one period.
set_max_delay $clk_period -ignore_clock_latency -to [get_ports {LOCK ERRCNT[*]}]
set_false_path -hold -to [get_ports {LOCK ERRCNT[*]}]
