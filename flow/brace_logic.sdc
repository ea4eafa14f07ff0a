# brace_logic: CLK at 10 ns, ports timed from the mean clock arrival at the registers
# at_mean_arrival, from the sign-off command's helpers; the flow script finds them
source $::env(BRACE_SIGNOFF_SDC)

# The flow takes abc's target period from this line
set clk_period 10.0
create_clock -name CLK -period $clk_period [get_ports CLK]

# 5% on every cell and net delay
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# chip logic drives the inputs, the latches load SEL
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# CODE and TEST_EN leave registers of the chip's logic on CLK, and RST_N must be released by one
# too, so its recovery and removal are timed like the data. The chip's tree is balanced against
# this block's, so the delays count from our registers' mean clock arrival, and 30% of the period
# is left to that logic.
set inputs [all_inputs -no_clocks]
set outside [at_mean_arrival CLK]
set_input_delay {*}$outside -max [expr {0.3 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs

# SEL leaves on the falling edge and the latches close on the rising one. Of that half period,
# 2 ns is kept for the wires to the latches and their setup.
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
