# Wake-up sequencer constraints

# The receiver clocks the sequencer at 16 MHz.
create_clock -name clk -period 62.5 [get_ports clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# The enables drive bias and power switches in the analog blocks, which sample nothing, so the
# outputs have a load but no output delay.
set_load 0.01 [all_outputs]

# pd is asynchronous and only clears the registers. Its release is taken up by the two-stage
# synchroniser, and the counter's clock stays gated until the synchroniser has released, so
# no path from pd needs a recovery, removal or data check.
set_false_path -from [get_ports pd]
