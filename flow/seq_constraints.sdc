# Sequencer timing constraints, 1 GHz bench clock

create_clock -name clk -period 1.0 [get_ports clk]
set_clock_uncertainty 0.02 [get_clocks clk]

# Requester side: REQ and WE are launched by the same clock
set_input_delay 0.2 -clock clk [get_ports {req we}]
set_input_transition 0.1 [all_inputs]

# The phase lengths are static pins, changed only while READY is high and a
# cycle or more before the request they apply to, so no path from them is timed.
set_false_path -from [get_ports {t_dis[*] t_cut[*] t_wl[*] t_sns[*]}]

# RST_N only reaches the reset synchronizer, whose output is timed as usual
set_false_path -from [get_ports rst_n]

# Outputs go to buffers in the macro, whose own timing the transistor
# benches judge. Here each must settle within the cycle that launched it.
set_output_delay 0.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# WE is held from REQ until READY rises, and no flop or output acts on it
# before the second edge after the request is taken.
set_multicycle_path 2 -setup -from [get_ports we]
set_multicycle_path 1 -hold -from [get_ports we]

# Five percent derate, as sign-off judges the slack
set_timing_derate -early 0.95
set_timing_derate -late 1.05
