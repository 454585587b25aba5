current_design sahwo_bandcal

# CLOCKS
create_clock -name clk_ref -period 25.0 [get_ports CLK_REF]
create_clock -name lo_div -period 2.5 [get_ports LO_DIV]
set_clock_uncertainty 0.1 [all_clocks]

# LO_DIV is asynchronous to CLK_REF. The gate and its acknowledge cross through two-stage synchronisers,
# and the count is read only once the acknowledge says it has stopped.
set_clock_groups -asynchronous -group {clk_ref} -group {lo_div}

# PORTS
set ref_inputs [get_ports {CAL_START EN_IN RNG_IN RST_N}]
set_input_delay 5.0 -clock clk_ref $ref_inputs
set_output_delay 5.0 -clock clk_ref [all_outputs]
set_input_transition 0.2 [all_inputs]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
