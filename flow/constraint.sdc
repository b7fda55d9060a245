# POMIR sequencer constraints

# Clock
set clk_period 4000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Board drive and load
# Every input is taken as a kit clkbuf_2 driven with 2 ns edges, as clk is from the
# board, and every output drives a kit inverter or buffer at VDDL.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 -pin X \
    -input_transition_rise 2.0 -input_transition_fall 2.0 [all_inputs]
set_load 0.01 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets from the mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Asynchronous inputs
# Every input but clk is asynchronous. rst_n and vdh_ok clear the reset synchroniser,
# and the tester pins and the limit flag enter two-flop synchronisers. Each input is
# clocked at the edge, so that no endpoint is left unconstrained, and a bound on its
# delay replaces its setup, hold, recovery and removal checks.
set asynchronous [all_inputs -no_clocks]
set_input_delay {*}$outside 0.0 $asynchronous
set_max_delay -ignore_clock_latency 20.0 -from $asynchronous
set_false_path -hold -from $asynchronous

# Outputs
set output_budget [expr {0.2 * $clk_period}]
set_output_delay {*}$outside -max $output_budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
