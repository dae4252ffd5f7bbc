# seq: one 100 MHz clock, ports against a synchronous neighbour
source /opt/signoff/sdc.tcl

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# loads
# trk and sel[3:0] drive phase_gen, and on[3:0] and first[3:0] the bias
# bank's switch gates. Their input capacitance is measured from the
# transistors on every run (SEQ_LOADS_SDC). busy, overrun and ready go to the
# converter's digital side, taken as 10 fF of gate and wire.
source $::env(SEQ_LOADS_SDC)
set_load 0.010 [get_ports {busy overrun ready}]

# inputs come from a neighbour's small buffer
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

# port budgets
# The neighbour is clocked by the same tree. Its clock-to-Q and wire get 20%
# of the period each way, and no credit is taken for them at hold (-min 0).
# The delays count from the mean clock arrival at the registers.
set outside [at_mean_arrival clk]
set port_budget [expr {0.2 * $clk_period}]
set_input_delay {*}$outside -max $port_budget $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max $port_budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
