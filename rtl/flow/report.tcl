# Slack or idle power of the routed tune_ctrl with one Liberty corner loaded
read_liberty $::env(REPORT_LIBERTY)
read_db $::env(REPORT_RESULTS)/6_final.odb
read_sdc $::env(REPORT_RESULTS)/6_final.sdc
read_spef $::env(REPORT_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

if { $::env(REPORT_KIND) == "timing" } {
  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4
  report_checks -path_delay min_max -format end -group_path_count 5
  report_check_types -max_slew -max_capacitance -max_fanout -violators
} else {
  # Idle: every input static, and the clock stopped behind the gate. clk_ref keeps running
  # into the gate, whose clock pin draws power on every edge.
  set_power_activity -input -activity 0
  set_power_activity -pins [get_pins clock_gate/GCLK] -activity 0 -duty 0
  puts "idle"
  report_power -digits 4
  report_power -instances [get_cells clock_gate] -digits 4
}
