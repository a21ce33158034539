current_design oro_sar

# CLOCK
# 20 ns, 50 MHz, from the tester
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ASYNCHRONOUS INPUTS
# start and valid enter two-stage synchronisers. sign is taken only after valid has been high
# on two successive synchronised samples, so it has been still for at least two clocks.
# On the first clock after rst_n is released every register but the synchronisers' first stages
# loads its reset value again, so recovery and removal are not checked.
set_false_path -from [get_ports {start valid sign rst_n}]

# OUTPUTS
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
