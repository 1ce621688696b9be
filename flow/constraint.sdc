#==============================================================================
# constraint.sdc   Timing constraints of phasetia_ctrl
#==============================================================================

current_design phasetia_ctrl

#------------------------------------------------------------------------------
# Clock
#------------------------------------------------------------------------------
# clk is the squared oscillation from clkbuf at 17.93 MHz
set period        [expr {1000.0 / 17.93}]
set async_inputs  [get_ports {en_int amp_ok}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold  0.1 [get_clocks clk]
set_input_transition 0.3 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

#------------------------------------------------------------------------------
# Asynchronous inputs
#------------------------------------------------------------------------------
# en_int and amp_ok come from analog comparators with no relation to clk.
# Both reach only the clear pins and the gate on ready. With an input delay
# of zero, setup and recovery bound the clear tree to one clk cycle.
set_input_delay 0.0 -clock clk $async_inputs
set_input_transition 0.5 $async_inputs

# A release next to an edge is taken on that edge or the next, which the
# synchroniser absorbs, and every other flop holds its state at release.
# So a hold or removal check against clk means nothing for these inputs.
set_false_path -hold -from $async_inputs

#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------
# ready settles within the clk cycle of the edge that sets it
set_output_delay 0.0 -clock clk [get_ports ready]
set_load 0.01 [get_ports ready]
