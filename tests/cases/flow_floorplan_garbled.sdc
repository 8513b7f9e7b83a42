###############################################################################
# Created by write_sdc
###############################################################################
current_design isslo_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk_ref -period 4000.0000 [get_ports {clk_ref}]
create_clock -name clk_div -period $clk_period [get_ports {clk_div}]
set_input_delay 800.0000 -clock [get_clocks {clk_ref}] -add_delay [get_ports {paddr[0]}]
set_input_delay 800.0000 -clock [get_clocks {clk_ref}] -add_delay [get_ports {paddr[10]}]
set_input_delay 800.0000 -clock [get_clocks {clk_ref}] -add_delay [get_ports {paddr[11]}]
