# ==============================================================================
# rf_decoder.sdc    Decoder timing against its neighbouring registers
# ==============================================================================

current_design rf_decoder

# ------------------------------------------------------------------------------
# Virtual clock
# ------------------------------------------------------------------------------
# The decoder has no clock of its own and needs little speed, because the code
# is loaded from a control register and changes only between bursts. The
# 10 ns period stands for a 100 MHz register clock, faster than the receiver's
# control logic needs to run.

set clk_period 10.0
create_clock -name code_clock -period $clk_period

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# Each output drives one 8 um switch in each of the four active inductors,
# about 80 fF of gate, and about 300 um of route across the filter, so the
# load is taken as 150 fF.

set io_delay [expr {0.3 * $clk_period}]

set_driving_cell -lib_cell sg13g2_dfrbp_1 -pin Q [all_inputs]
set_input_delay  -clock code_clock -max $io_delay [all_inputs]
set_input_delay  -clock code_clock -min 0.1      [all_inputs]

set_load 0.15 [all_outputs]
set_output_delay -clock code_clock -max $io_delay [all_outputs]
set_output_delay -clock code_clock -min -0.1      [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -late  1.05
set_timing_derate -early 0.95
