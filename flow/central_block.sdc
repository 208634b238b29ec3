# Central block constraints, read by sign-off at each corner

source /opt/signoff/sdc.tcl

# clocks
create_clock -name FCLK -period 0.8 [get_ports FCLK]
create_clock -name CLK -period 20 [get_ports CLK]

# The word clock is the divider's last stage, FCLK divided by eight, rising on an FCLK rising edge.
create_generated_clock -name WCLK -source [get_ports FCLK] -divide_by 8 [get_pins u_divider_3/Q]

set_clock_uncertainty -setup 0.05 [get_clocks {FCLK WCLK}]
set_clock_uncertainty -hold 0.02 [get_clocks {FCLK WCLK}]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell INV_X1 -pin Y [all_inputs]
set_load 0.010 [all_outputs]

# port budgets from the mean clock arrival
set fclk_outside [at_mean_arrival FCLK]
set clk_outside [at_mean_arrival CLK]
set_input_delay {*}$clk_outside -max 5.0 [get_ports {SI SE}]
set_input_delay {*}$clk_outside -min 1.0 [get_ports {SI SE}]
set_output_delay {*}$clk_outside -max 5.0 [get_ports SO]
set_output_delay {*}$clk_outside -min 0.0 [get_ports SO]
set_output_delay {*}$fclk_outside -max 0.2 [get_ports DATA]
set_output_delay {*}$fclk_outside -min 0.0 [get_ports DATA]

# RST_N is asynchronous and each domain releases it through its own synchroniser, so only its delay
# to the first stages is bounded.
set_max_delay -ignore_clock_latency 5.0 -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# The word register has four FCLK periods from its word clock edge to the lane's load edge, and changes
# again four periods after the load.
set_multicycle_path 4 -setup -end -from [get_clocks WCLK] -to [get_pins *.u_stage/D]
set_multicycle_path 3 -hold -end -from [get_clocks WCLK] -to [get_pins *.u_stage/D]

# The divider is held in reset until the same FCLK edge that releases the word register, so the word clock
# first rises four FCLK periods after the release, and no word clock edge falls on the release edge.
set_false_path -hold -from [get_cells u_fclk_release_1] -to [get_clocks WCLK]
