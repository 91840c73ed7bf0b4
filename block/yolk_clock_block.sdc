# 4 ns clock (250 MHz) on the block's clock input
current_design yolk_clock_block

# The outputs rise from the falling clock edge and are captured at the next
# rising one, and the delay gate alone takes about 0.65 ns of that half period.
create_clock -name clk -period 4.0 [get_ports clk]
set_input_transition 0.05 [get_ports clk]

# each output drives 5 fF and is timed as data leaving the block
set clock_outputs [get_ports {clk_0 clk_1 clk_2 clk_3 clk_4}]
set_load 0.005 $clock_outputs
set_output_delay 0.4 -clock clk $clock_outputs

set divided_outputs [get_ports {div[*]}]
set_load 0.005 $divided_outputs
set_output_delay 0.4 -clock clk $divided_outputs

# reset of the bank, timed against the clock's rising edge for recovery and removal
set_input_transition 0.05 [get_ports rst_n]
set_input_delay 0.4 -clock clk [get_ports rst_n]

# constant outputs of the tie cell
set_load 0.005 [get_ports {tie_hi tie_lo}]

# The hand-written tree is in place before CTS, so the clock is propagated from the
# start. With an ideal clock STA checked no slew on the clock network, and its
# slew-limit query returned an unset value, which failed ORFS's stage report in
# some runs.
set_propagated_clock [all_clocks]
