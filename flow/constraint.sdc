current_design tdc_cde

# clocks
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# stop clocks only the conversion toggle. Its edges come at least 40 ns apart and bear no
# phase to clk, so the two clocks are asynchronous and the toggle enters clk through the
# two-flop synchroniser.
create_clock -name stop -period 40.0 [get_ports stop]
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks stop]

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# clk ports
# rst_n is released on a clk edge by the SoC's reset synchroniser, so it is timed as a clk input.
set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports rst_n]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {sdo code[*]}]

# asynchronous inputs
# count_en and shift_en come from the tester with no relation to clk, and each enters a
# two-flop synchroniser, so their paths are false.
set_false_path -from [get_ports {count_en shift_en}]

# q settles 1.0 ns after a stop edge and holds until the next one, 40 ns or more later. The
# engine registers it once the toggle's change has passed the synchroniser, 20 ns to 30 ns
# after the stop edge, so no clk edge samples q while it moves and its paths are false.
set_false_path -from [get_ports {q[*]}]

# sign-off derate
# Late paths run 5 % slower and early paths 5 % faster, so the flow repairs against the
# margins that the corner timing judges.
set_timing_derate -late 1.05
set_timing_derate -early 0.95
