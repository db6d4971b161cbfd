current_design grulla_seq

# sequencer clock
# clk carries the 1 MHz sample clock as data, and clk_seq is the only clock
create_clock -name clk_seq -period 62.5 [get_ports clk_seq]
set_clock_uncertainty -setup 0.2 [get_clocks clk_seq]
set_clock_uncertainty -hold 0.05 [get_clocks clk_seq]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# enables and ready
# a third of the period is left to the level shifters and the wiring outside the sequencer
set_output_delay -clock clk_seq -max 20.0 [all_outputs]
set_output_delay -clock clk_seq -min 0.0 [all_outputs]

# sample clock
# clk is asynchronous to clk_seq and reaches only the first synchroniser flop. Its hold check is
# dropped, and a 2 ns bound keeps the path short, so the synchroniser keeps the period to settle.
set_input_delay -clock clk_seq 0.0 [get_ports clk]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports clk]
set_false_path -hold -from [get_ports clk]

# power-down
# pd clears every flop asynchronously, and at the first clk_seq edge after its release only the
# synchroniser stages (pd_sync[0], clk_sync[0]) can change. Removal is therefore not checked, and
# recovery keeps a loose 10 ns bound rather than a false path.
set_input_delay -clock clk_seq 0.0 [get_ports pd]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
