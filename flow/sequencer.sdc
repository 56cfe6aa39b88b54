current_design sequencer

# CLOCK
create_clock -name clk -period 200 [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]

# en and bias_ok are asynchronous to clk and enter only through the clock gate's latch and the flip-flops' clear, which the synchroniser releases.
set_false_path -from [get_ports {en bias_ok}]

# gain2 is taken on the falling edge and must hold still from 2 ns before to 2 ns after clk falls.
set_input_delay -clock clk -clock_fall -max 198 [get_ports gain2]
set_input_delay -clock clk -clock_fall -min 2 [get_ports gain2]

# OUTPUTS
# The load stands for the reset switches of cmfb, the gates of clkgen and bias, and the wires between.
set_load 0.05 [all_outputs]

# clk_en, cm_rst and g2 must change only after clk falls and settle 20 ns before it rises again,
# because clkgen gates clk with clk_en in a NAND and the hold phases with g2. bias_en follows en
# alone and has no output delay.
set_output_delay -clock clk -max 20 [get_ports {clk_en cm_rst ready g2}]
set_output_delay -clock clk -clock_fall -min 0 -add_delay [get_ports {clk_en cm_rst g2}]
set_output_delay -clock clk -min 0 -add_delay [get_ports ready]
