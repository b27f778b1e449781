# one corner a session: its Liberty, the routed database, its parasitics and the constraints
foreach library $::env(CORNER_LIBS) {
  read_liberty $library
}
read_db $::env(FINAL_ODB)
read_sdc $::env(FINAL_SDC)
read_spef $::env(FINAL_SPEF)

puts "setup_slack = [sta::worst_slack_cmd max]"
puts "hold_slack = [sta::worst_slack_cmd min]"
report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
