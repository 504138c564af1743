current_design tia_ctl

# The design has no clock. Every path starts at an input, and the whole
# make-before-break sequence must finish well inside the ADC's 100 ns track phase.
set input_budget_ns 2.0
set_max_delay $input_budget_ns -from [all_inputs] -to [all_outputs]
set_min_delay 0.0 -from [all_inputs] -to [all_outputs]

set_input_transition 0.2 [all_inputs]

# Gate and wire loads of the feedback, compensation, DAC, power-down and shunt switches (pF)
set_load 0.12 [get_ports sel_a]
set_load 0.06 [get_ports sel_a_n]
set_load 0.02 [get_ports {sel_b sel_b_n sel_c sel_c_n}]
set_load 0.02 [get_ports {d5 d4 d3 d2 d1 d0 d5_n d4_n d3_n d2_n d1_n d0_n}]
set_load 0.3 [get_ports {pd pd_n}]
set_load 0.1 [get_ports shunt]
set_load 0.01 [get_ports shunt_n]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
