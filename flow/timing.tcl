# One session on the routed correlator with one Liberty corner: worst slacks, or power at the typical library
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef
set report $::env(CORNER_REPORT)

if {$::env(CORNER_TASK) eq "power"} {
  # Workload: random bits at 1 Mb/s on DOUT, which toggles on half of them (once in 16 clocks), with ADDR, RATE
  # and RST_N steady.
  set_power_activity -input_ports [get_ports DOUT] -activity 0.0625
  set_power_activity -input_ports [get_ports {ADDR[*] RATE RST_N}] -activity 0.0
  report_power -digits 6 > $report
} else {
  check_setup -verbose > $report
  report_checks -path_delay max -format full_clock_expanded -digits 4 >> $report
  report_checks -path_delay min -format full_clock_expanded -digits 4 >> $report
  report_worst_slack -max -digits 4 >> $report
  report_worst_slack -min -digits 4 >> $report
}
