current_design tia_rangectl

# The design has no clock. Every path starts at range_select, and the whole
# make-before-break sequence must finish well inside the ADC's 100 ns track phase.
set range_budget_ns 2.0
set_max_delay $range_budget_ns -from [get_ports range_select] -to [all_outputs]
set_min_delay 0.0 -from [get_ports range_select] -to [all_outputs]

set_input_transition 0.2 [get_ports range_select]

# Gate and wire loads of the feedback and compensation switches (pF)
set_load 0.12 [get_ports sel_a]
set_load 0.06 [get_ports sel_a_n]
set_load 0.02 [get_ports {sel_b sel_b_n}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
