# cromdac_controller constraints at the 25 ns converter clock
current_design cromdac_controller

# clk is p1, high for the first 11.9 ns of each period
create_clock -name clk -period 25 -waveform {0 11.9} [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# tester lines, driven on the falling clock edge with up to 2 ns of skew
set_input_delay -clock clk -clock_fall -max 2.0 [get_ports {rst_n sen sdi}]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports {rst_n sen sdi}]

# decisions change after p1e falls (11.6 ns) and are held from the p2 latch (12.5 ns plus 1 ns)
set_input_delay -clock clk -max 13.5 [get_ports {dh dl}]
set_input_delay -clock clk -min 11.6 [get_ports {dh dl}]

# The tester samples sdo on the next rising edge with 5 ns of setup and no hold.
set_output_delay -clock clk -max 5.0 [get_ports sdo]
set_output_delay -clock clk -min 0.0 [get_ports sdo]

# The stage retimes these lines in a latch that closes when p1 falls (11.9 ns), so a change
# must arrive 0.5 ns before that to act in the same period.
set_output_delay -clock clk -max 13.6 [get_ports {tm_en tsel1 tsel0 fen fup fdn}]
set_output_delay -clock clk -min 0.0 [get_ports {tm_en tsel1 tsel0 fen fup fdn}]
