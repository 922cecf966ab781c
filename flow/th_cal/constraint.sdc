current_design th_cal

# CLOCK
create_clock -name clk -period 25.0 [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]  ;# a kit buffer and its wire to the core

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# COMPARATOR DECISION
# The latch output is launched from the falling edge. The strobe comes 1.9 to 4.4 ns after
# clk falls and the latch decides within 1.1 ns, so 7 ns leaves the logic 5.5 ns before clk rises.
set_input_delay -clock clk -clock_fall -max 7.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 1.9 [get_ports cmp]

# RESET
# rst_n is released asynchronously and reset_sync retimes its release, so it gets no hold
# check. The bound keeps its release inside one cycle at every flop.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# CONTROLS TO THE CORE
set_output_delay -clock clk -max 2.0 [get_ports {short_en cmp_swap cal_done trim[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {short_en cmp_swap cal_done trim[*]}]

# COMPARATOR ENABLE
# cmp_en gates the strobe window, which opens 1.9 ns after clk falls at the fast corner,
# so it must settle within 1.5 ns of the falling edge at the port.
set_output_delay -clock clk -clock_fall -max 23.5 [get_ports cmp_en]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports cmp_en]
