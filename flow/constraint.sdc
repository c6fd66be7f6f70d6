# gmc_cal at 10 MHz, ports as seen from the analog top

# Clock
set period 100
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Drivers and loads
# The analog top drives every input through a sky130_fd_sc_hd__buf_2, clk included. An output's
# load is one such buffer's input (1.7 fF) and its route.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets, counted from the registers' mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# rst_n is released by the system's reset synchronizer on clk, so recovery and removal are
# timed as for any input. 10 ns covers the synchronizer and the route.
set_input_delay {*}$outside -max 10 [get_ports rst_n]
set_input_delay {*}$outside -min 0 [get_ports rst_n]

# The comparator is strobed by cmp_clk, launched on the falling edge: 5 ns for the strobe to
# arrive, 30 ns for a 1 mV decision at the slow corner and 1 ns for its output buffer.
set_input_delay {*}$outside -clock_fall -max 36 [get_ports cmp_out]
set_input_delay {*}$outside -clock_fall -min 0 [get_ports cmp_out]

# The DAC code, the replica switches and the polarity must change within 10 ns of the edge, so
# that the DAC tails and the replica settle in the rest of the cycle.
set analog_controls [get_ports {code[*] half rep_rst step pol}]
set_output_delay {*}$outside -max [expr {$period - 10}] $analog_controls
set_output_delay {*}$outside -min 0 $analog_controls

# The strobe leaves on the falling edge and gets 5 ns, as budgeted for cmp_out above
set_output_delay {*}$outside -clock_fall -max [expr {$period - 5}] [get_ports cmp_clk]
set_output_delay {*}$outside -clock_fall -min 0 [get_ports cmp_clk]

# The system's registers read done and cal_err on clk, with half the period left for the route
set_output_delay {*}$outside -max [expr {$period / 2}] [get_ports {done cal_err}]
set_output_delay {*}$outside -min 0 [get_ports {done cal_err}]
