# ------------------------------------------------------------------------------
# constraint.sdc  timing constraints of agc_ctrl, 20 MHz loop clock
# ------------------------------------------------------------------------------

current_design agc_ctrl

# ------------------------------------------------------------------------------
# Macro timing
# ------------------------------------------------------------------------------
# The logic runs on the macro's clk_logic, which rises a chain delay after the
# falling edge of clk, where the comparators decide. The chain slows with the
# process, so each library is timed against the earliest edge and the latest
# flags at its own process: the slow library against the ss corners, the fast
# library against ff at 1.98 V and -40 C. The rows of the logic_clock bench
# hold the macro to these figures (ns after the falling edge).
set clock_edge_ss   4.0
set clock_edge_ff   2.0
set clock_edge_max  6.0
set flags_settle_ss 0.6
set flags_settle_ff 0.3

# corner_sta.tcl loads one library a session and names it in STA_CORNER. The
# flow's own session holds both libraries under one constraint and takes the
# slow process, whose flags leave the shorter lead against their path, so the
# worst slack of that session is the slow session's.
if { [info exists ::env(STA_CORNER)] && $::env(STA_CORNER) eq "fast" } {
  set clock_edge   $clock_edge_ff
  set flags_settle $flags_settle_ff
} else {
  set clock_edge   $clock_edge_ss
  set flags_settle $flags_settle_ss
}

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
set period 50.0
create_clock -name clk -period $period [get_ports clk]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# The flags are taken at the logic edge after their decision, a lead of the
# edge less their settling. They change next after the following falling edge,
# so their minimum gives the hold repair nothing to pad.
set flags [get_ports {det_hi det_lo}]
set_input_delay -clock clk -max [expr {$period - $clock_edge + $flags_settle}] $flags
set_input_delay -clock clk -min [expr {$period - $clock_edge_max}] $flags

# The RSSI flags and the reset come from outside the macro. A source on the
# rising edge of clk changes 25 ns less the chain delay after the logic edge,
# inside the 30 ns maximum, and the minimum of 0 covers any source.
set others [get_ports {rst_n rssi1 rssi2}]
set_input_delay -clock clk -max 30.0 $others
set_input_delay -clock clk -min 0.0 $others

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# The code, csel and fsel drive the kit's switch buffers, which must see the
# new code within 3 ns of the logic edge, so that it changes early in the zero
# phase and the paths settle in the rest of it.
set_output_delay -clock clk -max [expr {$period - 3.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]

# 5 % on cell and net delays, early and late, at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05
