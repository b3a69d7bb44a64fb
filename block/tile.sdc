# ---------------------------------------------------------------------------------------------
# tile.sdc: clocks and port delays of the Omtix tile
# ---------------------------------------------------------------------------------------------

# Clocks
create_clock -name clk     -period 10.0 [get_ports clk]
create_clock -name cfg_clk -period 20.0 [get_ports cfg_clk]
set_clock_groups -asynchronous -group clk -group cfg_clk

# Ports
set_input_delay  2.0 -clock clk     [get_ports {track_in[*]}]
set_output_delay 2.0 -clock clk     [get_ports {track_out[*]}]
set_input_delay  4.0 -clock cfg_clk [get_ports {cfg_in cfg_load reset_b}]
set_output_delay 4.0 -clock cfg_clk [get_ports cfg_out]
