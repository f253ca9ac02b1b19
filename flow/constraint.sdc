# mpclk logic constraints (ps, fF)

current_design mpclk_logic

# Reference clock, 250 MHz
set period 4000
create_clock -name clk_ref -period $period [get_ports clk_ref]
set_clock_uncertainty -setup 50 [get_clocks clk_ref]
set_clock_uncertainty -hold 20 [get_clocks clk_ref]
set_clock_transition 20 [get_clocks clk_ref]

# Register bus and reset, synchronous to clk_ref
set bus_in [get_ports {reg_addr[*] reg_wdata[*] reg_we rst_n}]
set_input_delay -max [expr 0.2 * $period] -clock clk_ref $bus_in
set_input_delay -min 0 -clock clk_ref $bus_in
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $bus_in

# Detector flags and duty decision: asynchronous, two-flop synchronisers
set async_in [get_ports {early late dd_out}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $async_in
# bounded path into the first synchroniser stage
set_max_delay $period -ignore_clock_latency -from $async_in
# no hold check on an asynchronous input
set_false_path -hold -from $async_in

# Outputs: register read-back and static controls of the analog blocks
set_output_delay -max [expr 0.2 * $period] -clock clk_ref [all_outputs]
set_output_delay -min 0 -clock clk_ref [all_outputs]
set_load 2.0 [all_outputs]

# Design limits
set_max_transition 200 [current_design]
# a leaf of the clock tree drives up to 17 registers
set_max_fanout 20 [current_design]

# 5% derate, early and late, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
