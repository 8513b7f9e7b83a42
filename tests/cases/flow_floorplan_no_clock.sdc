###############################################################################
# Created by write_sdc
###############################################################################
current_design isslo_ctrl
###############################################################################
# Timing Constraints
###############################################################################
set_input_delay 800.0000 -clock [get_clocks {clk_ref}] -add_delay [get_ports {paddr[0]}]
set_input_delay 800.0000 -clock [get_clocks {clk_ref}] -add_delay [get_ports {paddr[10]}]
set_input_delay 800.0000 -clock [get_clocks {clk_ref}] -add_delay [get_ports {paddr[11]}]
