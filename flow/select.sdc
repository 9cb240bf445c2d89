current_design select

# SAMPLE CLOCK
set clk_period 8.0
create_clock -name clk_fs -period $clk_period [get_ports clk_fs]

# CORE PINS
# d1 is the delay from lo_tx270 rising to clk_fs rising, both at the core's pins. The sample
# clock's block bench gives 151 ps at ff_hot and 333 ps at ss_cold. The setup of load is taken in
# the LO path (benches/blocks/strobe_write.sp, lo_driver driven by the LO path as the core wires
# it), and it counts until armed settles 50 ps ahead of lo_tx0 rising. At slow transistors, 1.08 V
# and 125 C, the slowest crossing, a rising toggle 0.41, 0.44 and 0.46 ns after clk_fs armed 116,
# 93 and 48 ps ahead, and at 0.49 ns it was taken a cycle late, so the circuit needs about 215 ps
# ahead of the lo_tx270 edge at which the latch closes. The load latch's own bench gives -37 ps of
# hold (ff_hot). Each is rounded outwards, to 250 ps of setup, and the hold is kept at 0 because
# the negative figure is a margin the constraints don't take.
set d1_min 0.15
set d1_max 0.34
set load_setup 0.25
set load_hold 0.0
set latch_setup 0.15
set strobe_q_close 0.50

# lo_tx270 as seen from select, a virtual clock whose rising edges come d1 before each clk_fs
# edge and every nanosecond between. The waveform uses the largest d1 and the hold budgets
# add the spread of d1, so both ends of the window hold for any d1 in the range.
create_clock -name lo_tx270 -period 1.0 -waveform [list [expr 1.0 - $d1_max] [expr 1.5 - $d1_max]]

# LOAD WINDOW
# load must change between the lo_tx270 edge that precedes clk_fs and the next one, so that
# the core takes every toggle on the first lo_tx270 edge after clk_fs at every corner (k = 0).
set_output_delay -clock lo_tx270 -max $load_setup [get_ports load]
set_output_delay -clock lo_tx270 -min [expr -($load_hold + $d1_max - $d1_min)] [get_ports load]

# SELECTION AND SIGNS
# The edge that takes load opens strobe_q through the next ph0 and strobe_i through the ph90
# after it, so strobe_q closes 500 ps after that edge. A word may change while a strobe is
# open, because its lines are low then, so it must settle a latch setup before strobe_q closes.
# That is a negative output delay. The previous strobes closed most of a sample earlier, so
# the hold side only asks that nothing moves before the clk_fs edge.
set_output_delay -clock lo_tx270 -max [expr $latch_setup - $strobe_q_close] \
  [get_ports {sel_i[*] sel_q[*] sign_i sign_q}]
set_output_delay -clock lo_tx270 -min [expr -$d1_max] [get_ports {sel_i[*] sel_q[*] sign_i sign_q}]

# BASEBAND WORDS
# The baseband launches the words on clk_fs and may take half the sample for its own logic.
set_input_delay -clock clk_fs -max [expr $clk_period / 2] [get_ports {word_i[*] word_q[*]}]
set_input_delay -clock clk_fs -min 0.0 [get_ports {word_i[*] word_q[*]}]

# RESET
# reset_n also holds the core's sample clock, so clk_fs is still when it rises. Bound its
# recovery to half a sample and drop the hold side.
set_max_delay [expr $clk_period / 2] -ignore_clock_latency -from [get_ports reset_n]
set_false_path -hold -from [get_ports reset_n]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
