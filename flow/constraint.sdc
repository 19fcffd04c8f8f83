# Nevtik counter constraints

current_design nevtik_counter

# Clock at 100 MHz
create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Derate every cell and net by 5 percent both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port environment
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {start speed osc rst_n}]
set_load 0.01 [all_outputs]
set_max_transition 1.5 [current_design]

# Count port delays from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Synchronous inputs and the outputs
set_input_delay {*}$outside -max 3.0 [get_ports {start speed}]
set_input_delay {*}$outside -min 0.5 [get_ports {start speed}]
set_output_delay {*}$outside -max 3.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Give the asynchronous inputs a delay too, so the exceptions below match their paths
set_input_delay {*}$outside 0.0 [get_ports {osc rst_n}]

# osc comes from the free-running oscillator and only feeds the first stage of the two
# synchronisers on each clock edge, so no timing to it is meaningful.
set_false_path -from [get_ports osc]

# rst_n only clears the reset synchroniser, which releases the rest of the logic on the clock,
# so its assertion is asynchronous by design.
set_false_path -from [get_ports rst_n]
