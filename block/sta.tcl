# Timing of the routed capreg_mfa at one corner

# Read the routed netlist and its parasitics
foreach lib $::env(STA_LIBS) {
  read_liberty $lib
}
read_verilog $::env(STA_RESULTS)/6_final.v
link_design capreg_mfa
read_spef $::env(STA_RESULTS)/6_final.spef
read_sdc $::env(STA_RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]

# Worst slacks
puts "corner $::env(STA_CORNER)"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_tns -digits 3
report_checks -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -fields {slew cap input_pins} -digits 3

# Carry chain through all eight adders, on each edge
foreach edge {rise fall} {
  puts "carry chain, $edge"
  report_checks -path_delay max -from a_reg_0/CLK -through add_0/COUT -${edge}_through add_7/COUT -to co_reg/D \
    -fields {slew cap input_pins} -digits 4
}

# SAVE through its always-on buffer, launched from the falling edge
report_checks -from [get_ports SAVE] -through [get_pins save_buffer/X] -path_delay min_max -fields {slew cap input_pins} -digits 3

# One retention flop's setup, to check against its Liberty by hand
report_checks -path_delay max -to s_reg_7/D -fields {slew cap input_pins} -format full_clock_expanded -digits 4

# SAVE's falling_edge arc to Q makes it a clock pin that no clock reaches
check_setup -verbose -no_clock
