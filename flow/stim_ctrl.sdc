# stim_ctrl: 200 kHz tick, kit buffers at every port

set period 5000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set inputs [all_inputs -no_clocks]

# Ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# cmp is the comparator's decision on a strobe launched at the rising edge, and it is
# sampled at the falling edge. The other inputs are asynchronous and land in
# synchronisers, where a miss costs a tick at most. vstim_ok also clears the first two
# flops of its own synchroniser at any moment, so the recovery and removal checks that
# timing makes on that clear against this input delay mean nothing: a third flop
# without the clear keeps it out of the sequencer. A fifth of the period covers the
# pads, the analog core and the comparator's slowest decision. The 5 ns minimum is under
# the strobe's own round trip through the kit buffers and the latch.
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 5.0 $inputs

# Outputs drive kit buffers into level shifters and the comparator, none of them clocked
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Variation on top of the slow and fast libraries
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
