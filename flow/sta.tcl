# Sign-off timing of the routed NOTAC logic in OpenSTA, one corner a session (flow/run.sh sets
# NOTAC_CORNER, NOTAC_LIB, NOTAC_NETLIST, NOTAC_SPEF, NOTAC_SDC and NOTAC_SDC_OUT). Parasitics are
# the flow's extraction of the routed design (OpenRCX with the platform's one rule set).
# notac/flow.py reads the report this prints.
puts "corner $::env(NOTAC_CORNER)"
puts "liberty $::env(NOTAC_LIB)"
read_liberty $::env(NOTAC_LIB)
read_verilog $::env(NOTAC_NETLIST)
link_design notac_ctrl
read_spef $::env(NOTAC_SPEF)
read_sdc $::env(NOTAC_SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# The derates as OpenSTA holds them, read back from its own SDC writer.
write_sdc -no_timestamp $::env(NOTAC_SDC_OUT)
set f [open $::env(NOTAC_SDC_OUT)]
foreach line [split [read $f] "\n"] {
  if {[string match "set_timing_derate*" $line]} { puts "derate: $line" }
}
close $f

puts "## check_setup"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "## setup"
report_checks -path_delay max -group_path_count 100 -endpoint_path_count 1 \
  -fields {slew cap fanout} -digits 4
puts "## hold"
report_checks -path_delay min -group_path_count 100 -endpoint_path_count 1 \
  -fields {slew cap fanout} -digits 4
puts "## end"
