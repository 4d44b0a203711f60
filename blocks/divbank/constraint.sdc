# Divider bank: one clock on port clk (a virtual clock when a stand-in netlist has no clk port).
set clk_period 4.0
if {[llength [get_ports -quiet clk]]} {
  create_clock -name clk -period $clk_period [get_ports clk]
  set_clock_uncertainty 0.05 [get_clocks clk]
} else {
  create_clock -name clk -period $clk_period
}
set inputs [all_inputs]
if {[llength [get_ports -quiet clk]]} {
  set inputs [lsearch -inline -all -not -exact $inputs [get_ports clk]]
}
set_input_delay [expr {0.2 * $clk_period}] -clock clk $inputs
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]
# On-chip variation, as the spec's table "Demo block constraints and corners" states it: late 1.05,
# early 0.95, on cell and net delays (clock and data paths alike; cell checks are not derated).
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
# Design rules: no set_max_transition / set_max_capacitance here; the limits are each cell's
# Liberty max_transition and max_capacitance (the spec's table).
