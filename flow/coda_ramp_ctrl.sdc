# Coda-Ramp controller constraints
current_design coda_ramp_ctrl

# The platform takes ABC's target period from the clk_period line.
set clk_period 2.0
create_clock -name clk -period $clk_period [get_ports clk]

# derates
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# drive and loads
# Every output is loaded like the analog switch drivers: an sg13g2_buf_2 input (2.5 to 2.8 fF over the
# corners) and about 10 fF of wire. dout, valid and over take the same load for the logic that reads them.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.013 [all_outputs]

# comparator
# The latch answers within 1.0 ns of the rising clock. Its fastest answer, to a full-scale step of the ramp
# input, was 0.17 ns at ff, 1.32 V and -40 C in a trial deck of the preamp and latch schematics.
set_input_delay -max 1.0 -clock clk [get_ports cmp]
set_input_delay -min 0.15 -clock clk [get_ports cmp]

# asynchronous inputs
# rst_n reaches only the reset pins of the two reset synchroniser flops, and en and test only the first stage
# of their synchroniser. Each keeps a bound of one period on its own delay and no hold check.
set asynchronous [get_ports {rst_n en test[*]}]
set_input_delay 0.0 -clock clk $asynchronous
set_max_delay $clk_period -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# outputs settle within the cycle that launches them
set_output_delay 0.0 -clock clk [all_outputs]
