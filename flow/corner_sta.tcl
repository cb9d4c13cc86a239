# ------------------------------------------------------------------------------
# corner_sta.tcl  worst slacks of the routed agc_ctrl at one corner
# ------------------------------------------------------------------------------
# One corner's Liberty a session. Both corners read the flow's one nominal
# extraction (6_final.spef), not a minimum and a maximum of the wires.
foreach name {STA_CORNER STA_LIBERTY STA_NETLIST STA_SPEF STA_SDC} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "corner_sta: $name is not set"
    exit 1
  }
}

foreach library $::env(STA_LIBERTY) {
  read_liberty $library
}
read_verilog $::env(STA_NETLIST)
link_design agc_ctrl
read_spef $::env(STA_SPEF)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# Every net of the netlist must carry extracted parasitics.
report_parasitic_annotation

puts "corner $::env(STA_CORNER)"
report_units
foreach library [get_libs *] {
  puts "liberty [get_name $library]"
}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
