# ----------------------------------------------------------------------------
# constraint.sdc   Clock and port timing of the demo block
# ----------------------------------------------------------------------------

current_design vusa_demo

set clk_period 5.0
create_clock -name core_clock -period $clk_period [get_ports clk]
set_input_delay  1.0 -clock core_clock [all_inputs -no_clocks]
set_output_delay 1.0 -clock core_clock [all_outputs]
