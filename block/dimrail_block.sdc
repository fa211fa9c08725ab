# dimrail_block constraints
create_clock -name clk -period 10.0 [get_ports clk]
set_input_delay 2.0 -clock clk [get_ports {d[*] rst_n_hv iso_n_hv}]
set_output_delay 2.0 -clock clk [get_ports {y[*] kept}]
set_load 0.01 [all_outputs]
set_load 0.04 [get_ports {y[3]}]

# Clock the isolation latch by ISO_N at its own pin, so that its data is timed against the falling
# edge while the isolation cells keep iso_n as data
create_clock -name iso_n -period 10.0 [get_pins hold_0/ISO_N]
