# ------------------------------------------------------------------------------
# constraint.sdc  timing constraints of agc_ctrl, 20 MHz loop clock
# ------------------------------------------------------------------------------

current_design agc_ctrl

set period 50.0
create_clock -name clk -period $period [get_ports clk]

# The flags come from comparators that decide at the falling edge (25 ns) and
# hold, so 30 ns covers their decision and wiring. The minimum of 0 also covers
# a source clocked at the rising edge, such as the RSSI flags or the reset.
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max 30.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

# The code, csel and fsel drive the kit's switch buffers, which must see the
# new code within 10 ns of the edge.
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]

# 5 % on cell and net delays, early and late, at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05
