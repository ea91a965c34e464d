current_design slicer_ctrl
source /opt/signoff/sdc.tcl

create_clock -name clk -period 1.0 [get_ports clk]
set_input_transition 0.05 [all_inputs]
set_load 0.01 [all_outputs]

# the slices are clocked from the pin, not from this tree, so D counts from the clock at the port:
# D changes between 221 ps (ff_hot) and 492 ps (ss_cold) after the clock edge
set_input_delay -clock clk -min 0.221 [get_ports {d[*]}]
set_input_delay -clock clk -max 0.492 [get_ports {d[*]}]

# rst_n and recal are asynchronous and enter synchronisers, so only their wires are bounded
set_input_delay -clock clk 0 [get_ports {rst_n recal}]
set_max_delay 0.5 -from [get_ports {rst_n recal}]
set_false_path -hold -from [get_ports {rst_n recal}]

# the receiving registers and trim drivers sit on a tree like this one: outputs count from the
# registers' mean clock arrival once the tree is built
set receiver [at_mean_arrival clk]
set_output_delay {*}$receiver -max 0.3 [all_outputs]
set_output_delay {*}$receiver -min 0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
