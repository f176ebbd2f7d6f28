# cam_ctrl constraints for the stock flow

# Clock
# clk runs at up to 50 MHz. The host launches every input from its own registers on the rising edge.
create_clock -name clk -period 20.0 [get_ports clk]

# Inputs
# The enables and the address change 1 ns after the rising edge and are held by latches that close at
# that edge. pd changes up to 3 ns after the rising edge.
set data_inputs [get_ports {search_en write_en read_en addr0 addr1 addr2 addr3}]
set_input_delay -clock clk -min 1.0 $data_inputs
set_input_delay -clock clk -max 1.0 $data_inputs
set_input_delay -clock clk -min 0.0 [get_ports pd]
set_input_delay -clock clk -max 3.0 [get_ports pd]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]

# Outputs
# The host samples ready at the next rising edge, and we leave it 1 ns for its setup and wire. Its
# load is that of the benches, a kit inverter and 10 fF of wire. The other outputs drive the array,
# whose timing the transistor benches judge, so they get only their load: the gates of the blocks
# that each one drives, at about 1.5 fF per um of gate width, and the macro netlist's 12 fF of wire
# on the six nets that cross the array. Note that the pulse gates feed no register, so the timer
# infers no gating check on them either.
set_output_delay -clock clk -max 1.0 [get_ports ready]
set_output_delay -clock clk -min 0.0 [get_ports ready]
set_load 0.013 [get_ports ready]
set_load 0.104 [get_ports gclk]
set_load 0.105 [get_ports iso]
set_load 0.089 [get_ports pre_b]
set_load 0.087 [get_ports srch]
set_load 0.029 [get_ports wr]
set_load 0.101 [get_ports sae]
set_load 0.139 [get_ports sleep]
set_load 0.074 [get_ports wake]
set_load 0.002 [get_ports ws*]

# Stretched clock
# u_stretch_n rises two delay cells after the clock falls but falls with the clock, and the timer
# would take the delayed path for both edges. That closes the input latches 1.3 ns late at the slow
# corner, a false hold failure. We disable the delayed input, so both edges follow the clock. The
# latch opening and the ready flop's clock are then timed early, which lowers the hold slack of the
# paths they start, and makes the ready flop's own hold and removal checks (about 10 ns to spare)
# optimistic by the same amount.
set_disable_timing -from A -to Y [get_cells u_stretch_n]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# RTL cells kept as written
# The netlist is the one the transistor benches simulate, so no cell may be resized, removed or
# rewired, which also rules out buffering. The flow's supply hookup lifts the mark for a moment.
set_dont_touch [get_cells *]
set_dont_touch [get_nets *]
