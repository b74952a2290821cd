# excerpt of 6_1_fill.sdc, written by the flow in run build/runs/flow/try1
###############################################################################
# Created by write_sdc
###############################################################################
current_design pll_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name ref_clk -period 4000.0000 [get_ports {ref_clk}]
set_propagated_clock [get_clocks {ref_clk}]
create_clock -name fb -period 1000.0000 [get_ports {fb}]
set_propagated_clock [get_clocks {fb}]
set_input_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {done}]
set_input_delay 800.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {done}]
set_input_delay 0.0000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {fb_ok}]
...
    -to [get_clocks {fb}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 2.0000 [get_ports {bleed}]
set_load -pin_load 2.0000 [get_ports {cal}]
set_load -pin_load 2.0000 [get_ports {cal_fail}]
...
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {state[1]}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {state[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
