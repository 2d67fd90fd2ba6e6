create_clock -name clk -period 100 [get_ports clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set clock_port [get_ports clk]
set async_inputs [get_ports {rst_n wake}]
set outputs [get_ports {enable preset clamp track ready live}]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [list $clock_port $async_inputs]
set_load 0.02 $outputs
set_input_delay 0 -clock clk $async_inputs
set_output_delay 20 -clock clk -max $outputs
set_output_delay 0 -clock clk -min $outputs

# clock gate
set clock_gate [get_cells clock_gate]
set idle_flop [get_cells {idle$*}]

# The OR is the only cell on the running clock in Sleep, so the flow must neither resize it nor
# buffer ahead of it.
set_dont_touch $clock_gate

# idle must settle while clk is still high after the edge that launched it, so that the OR never
# passes a partial edge. The timer infers no gating check on an OR, so the window is bounded here.
set_max_delay 40 -from [get_pins -of_objects $idle_flop -filter "name == CLK"] -to [get_pins clock_gate/B]
set_min_delay 0 -from [get_pins -of_objects $idle_flop -filter "name == CLK"] -to [get_pins clock_gate/B]

# asynchronous inputs
set wake [get_ports wake]
set rst_n [get_ports rst_n]

# wake is asynchronous to clk and is taken by a two-flop synchroniser, so its first stage keeps a
# bound but no hold check.
set_max_delay 10 -ignore_clock_latency -from $wake -to [get_pins {wake_sync[0]$*/D}]
set_false_path -hold -from $wake -to [get_pins {wake_sync[0]$*/D}]

# wake pulls idle's reset through call_n at any time and can release it at any time, so the path
# keeps a bound but no removal check. A release near an edge is harmless, because every other flop
# then has D equal to Q.
set_max_delay 10 -ignore_clock_latency -from $wake -through [get_pins -of_objects $idle_flop -filter "name == RESET_B"]
set_false_path -hold -from $wake -through [get_pins -of_objects $idle_flop -filter "name == RESET_B"]

# wake also reaches idle's D input through busy. Whenever wake differs from the first stage,
# call_n holds idle in reset, so D never samples a changing wake.
set_max_delay 10 -ignore_clock_latency -from $wake -to [get_pins -of_objects $idle_flop -filter "name == D"]
set_false_path -hold -from $wake -to [get_pins -of_objects $idle_flop -filter "name == D"]

# rst_n is asynchronous and its release is taken by the two-flop reset synchroniser, so it keeps a
# bound but no removal check.
set_max_delay 10 -ignore_clock_latency -from $rst_n
set_false_path -hold -from $rst_n
