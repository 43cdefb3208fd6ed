# thetalin_serial, tester timing at 50 MHz

set period 20.0

# Clocks
# The tester moves sle on the sclk grid and keeps its rising edge a full period
# from any rising sclk, so sle is declared in phase with sclk at the same period.
# This gives the real 20 ns between the clocks for setup and the 10 ns from a
# falling sle to the first sclk for the shift enable. The zero-offset hold checks
# between the two clocks are pessimistic.
create_clock -name sclk -period $period [get_ports sclk]
create_clock -name sle -period $period [get_ports sle]

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Inputs
# sdata changes on the falling sclk, with 2 ns of tester skew either way.
set_input_delay -clock sclk -max [expr {$period / 2 + 2}] [get_ports sdata]
set_input_delay -clock sclk -min [expr {$period / 2 - 2}] [get_ports sdata]

# rst_n and te move only with both clocks idle, a half period from any edge.
set_input_delay -clock sclk [expr {$period / 2}] [get_ports {rst_n te}]

# Outputs
# trim, ven and ien hold the DAC and the test multiplexer static during a
# measurement, so they are only held to one sle period.
set_output_delay -clock sle 0 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
