# rref_decoder timing constraints
#
# The decoder is combinational and has no clock: rng and trim are static pins, set once at power-up or at trim,
# and sel and ren then hold the resistor taps still. The flow times only paths between clocked points, so a
# virtual clock stands for whatever sets the pins and whatever the taps feed. Its 10 ns period is a placeholder
# budget, not a rate: the routed decoder takes about 2.5 ns from pin to pin at the slow corner and must meet
# the budget with margin at the slow and the fast corner. Hold against the same clock, with no delay outside,
# asks only that no path be faster than zero.

current_design rref_decoder

set period  10.0
set io_pct  0.2

# name a clock that reaches no pin
create_clock -name vclk -period $period

# budget each side a fifth of the period; hold against zero delay outside
set_input_delay  -max [expr {$period * $io_pct}] -clock vclk [all_inputs]
set_input_delay  -min 0.0 -clock vclk [all_inputs]
set_output_delay -max [expr {$period * $io_pct}] -clock vclk [all_outputs]
set_output_delay -min 0.0 -clock vclk [all_outputs]

# drive the inputs from a small buffer and load each output with a tap switch's gate and its wire
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# keep edges sharp enough for the switches
set_max_transition 1.0 [current_design]

# derate every cell and net delay by 5 %, early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay
