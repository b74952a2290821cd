current_design pll_ctrl

# clocks, in ps
set clk_period 4000
create_clock -name ref_clk -period $clk_period [get_ports ref_clk]

# fb stays below 1 GHz, since band 0 tops out near 7.1 GHz at fast_cold and N is at least 8
set fb_period 1000
create_clock -name fb -period $fb_period [get_ports fb]

# fb is asynchronous to the reference. Its count crosses in Gray code, so the skew between
# bits is bounded to one feedback period and hold is not checked.
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref_clk] $fb_period
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]

# the reference reaches the feedback domain only through the reset release, and the counter's
# start value is never used
set_false_path -from [get_clocks ref_clk] -to [get_clocks fb]

# variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# register bus, half the period each side
set bus_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_input_delay -max [expr {0.5 * $clk_period}] -clock ref_clk $bus_inputs
set_input_delay -min 0 -clock ref_clk $bus_inputs
set_output_delay -max [expr {0.5 * $clk_period}] -clock ref_clk [get_ports {reg_rdata[*]}]
set_output_delay -min 0 -clock ref_clk [get_ports {reg_rdata[*]}]

# analog status and the reset
set status_inputs [get_ports {rst_n ref_ok fb_ok flag done}]
set_input_delay -max [expr {0.2 * $clk_period}] -clock ref_clk $status_inputs
set_input_delay -min 0 -clock ref_clk $status_inputs

# the counter's state follows the feedback edge
set_input_delay -max [expr {0.2 * $fb_period}] -clock fb [get_ports {state[*]}]
set_input_delay -min 0 -clock fb [get_ports {state[*]}]

# analog controls
set control_outputs [get_ports {en preset psel[*] band[*] icp[*] rtrim[*] bleed ratio[*] start cal clear trim[*] locked cal_fail}]
set_output_delay -max [expr {0.2 * $clk_period}] -clock ref_clk $control_outputs
set_output_delay -min 0 -clock ref_clk $control_outputs

# drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]
