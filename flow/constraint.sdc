# Times in ps, as the platform's Liberty.
current_design isslo_ctrl

# CLOCKS
# The count clock is taken at band 8's fastest setting divided by 8. The flow gives synthesis the
# period on the first line that sets clk_period, so that name is kept for the faster clock.
set ref_period 4000
set clk_period 800

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name clk_div -period $clk_period [get_ports clk_div]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# The bus and the loop's controls belong to clk_ref (pclk = clk_ref). rst_n is asynchronous and is
# released through a two-flop stage in each domain.
set io_delay [expr {0.2 * $ref_period}]
set bus_inputs [delete_from_list [all_inputs -no_clocks] [get_ports rst_n]]
set_input_delay $io_delay -clock clk_ref $bus_inputs
set_output_delay $io_delay -clock clk_ref [all_outputs]
set_false_path -from [get_ports rst_n]

# CROSSINGS
# Every signal that crosses between the clocks lands on the first stage of a two-flop synchroniser. The
# Gray count's bits must arrive within one count period of one another, so every crossing into a first
# stage is held to one clk_div period without clock latency, and its hold check is dropped.
set first_stages [get_pins -hierarchical *sync_stage1*/D]
if {[llength $first_stages] == 0} {
  error "no synchroniser first stage (sync_stage1) in the design"
}
foreach launch {clk_div clk_ref} {
  set_max_delay $clk_period -ignore_clock_latency -from [get_clocks $launch] -to $first_stages
  set_false_path -hold -from [get_clocks $launch] -to $first_stages
}

# A lost reference resets the restart stage at once, and the stage releases on clk_ref edges, so
# the path from clk_div into any reset pin in the reference domain is not timed.
set reference_resets [all_registers -clock clk_ref -async_pins]
if {[llength $reference_resets] == 0} {
  error "no reset pin in the clk_ref domain"
}
set_false_path -from [get_clocks clk_div] -to $reference_resets
