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

# constant outputs of the tie cell
set_load 0.005 [get_ports {tie_hi tie_lo}]

# The buffer and inverter tree is the clock tree and CTS is left out, so the clock is
# propagated from the start. STA checks no slew on an ideal clock network, and
# with no pin checked its slew-limit query returned an unset value, which
# failed ORFS's stage report in some runs.
set_propagated_clock [all_clocks]
