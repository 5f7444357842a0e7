# Gain controller constraints

current_design lna_gain_ctrl

set clk_period 62.5

# Clock
create_clock -name CLK -period $clk_period [get_ports CLK]

# Derate
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Outputs to the level shifters
set_output_delay -max [expr {0.2 * $clk_period}] -clock CLK [all_outputs]
set_output_delay -min 0.0 -clock CLK [all_outputs]

# Asynchronous inputs
# GAIN changes at any time and is sampled only by the two-flop synchroniser. The release of
# RST_N is not synchronised either. On the first two edges after reset the sequencer sees low
# gain and reloads its reset state, and only the synchroniser moves, so a register that leaves
# reset one cycle late delays the sequence by a cycle and cannot move an enable.
set_false_path -from [get_ports {GAIN RST_N}]
