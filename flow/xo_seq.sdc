# Cobtrel sequencer constraints

current_design xo_seq

# Crystal clock, 25 MHz
set clock_period 40.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.3 [get_clocks clk]

# Inputs and outputs at a fifth of the period
# EN, BIAS_OK and the amplitude flags are asynchronous and pass through the
# reset and flag synchronisers, but they are timed as synchronous inputs so
# that every path into and out of the block carries a budget.
set io_delay [expr {0.2 * $clock_period}]
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]

# Drive and load of the macro's own cells
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]
