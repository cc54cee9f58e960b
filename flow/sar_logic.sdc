current_design sar_logic

set period 125.0
create_clock -name clk -period $period [get_ports clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports cmp]
set_load 0.005 [all_outputs]
set_load 0.010 [get_ports {ready done dout[*]}]

# the comparator strobes at the falling edge (62.5 ns) and decides within about 10 ns,
# so cmp can change from 62.5 ns and is settled by 75 ns after the rising edge
set_input_delay -clock clk -max 75.0 [get_ports cmp]
set_input_delay -clock clk -min 62.5 [get_ports cmp]

# rst_n clears the reset synchroniser alone, which resamples its release, so it has no timed path
set_false_path -from [get_ports rst_n]

# the drivers and DAC settle in the high phase before the comparator strobes at the falling
# edge, so every output must switch within 10 ns of the rising edge
set_output_delay -clock clk -max [expr {$period - 10.0}] [all_outputs]

# the kit buffers that take the outputs sample nothing, so an output need only change after the edge
set_output_delay -clock clk -min 0.0 [all_outputs]
