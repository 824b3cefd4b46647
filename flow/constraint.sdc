# cedwake qualifier constraints

current_design cedwake_qual

# Define the oscillator clock
# 250 kHz lies above the fastest osc of any corner (about 193 kHz) with margin
set period 4000.0
create_clock -name osc -period $period [get_ports osc]
set_clock_uncertainty -setup 0.2 [get_clocks osc]
set_clock_uncertainty -hold 0.05 [get_clocks osc]

# Forward the gated clock
create_generated_clock -name clk_out -source [get_ports osc] -combinational [get_ports clk_out]

# Derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Set drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# Bound the asynchronous inputs
# en_req, por_n and range_req are synchronised by osc flops in the RTL, so they keep a
# one-period bound for setup and recovery and have no hold or removal check.
set async_inputs [get_ports {en_req por_n range_req}]
set_input_delay 0.0 -clock osc $async_inputs
set_max_delay $period -from $async_inputs
set_false_path -hold -from $async_inputs

# Budget the outputs
# en is combinational (en_req or the gate register) and takes the same budget as range and ready.
set budgeted_outputs [get_ports {en range ready}]
set_output_delay -max [expr {0.2 * $period}] -clock osc $budgeted_outputs
set_output_delay -min 0.0 -clock osc $budgeted_outputs
