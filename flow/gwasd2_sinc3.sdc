current_design gwasd2_sinc3

set period 976.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# io
set inputs [list [get_ports rst] [get_ports mode] [get_ports bit_in]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# bit_in changes after p1 falls, which follows the falling edge of clk by the clock
# generator's dead time and the comparator's decision, well inside a tenth of a period.
# rst and mode come from the same clock domain. The minimum of 0 keeps a hold check
# on every input although bit_in never changes that early.
set_input_delay -clock clk -max [expr {0.6 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs

# the words are taken by a register on the next rising edge
set_output_delay -clock clk -max [expr {0.5 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
