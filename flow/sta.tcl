# Derated timing at one corner

# Expect CASWEEP_RESULTS, CASWEEP_SDC, CASWEEP_CORNER and CASWEEP_LIBERTY from run.sh
foreach name {CASWEEP_RESULTS CASWEEP_SDC CASWEEP_CORNER CASWEEP_LIBERTY} {
  if { ![info exists ::env($name)] } {
    puts "sta.tcl: $name is not set"
    exit 1
  }
}
set corner $::env(CASWEEP_CORNER)
set derate_pct 5.0

# Load the routed design with one corner's Liberty and the extracted parasitics
read_db $::env(CASWEEP_RESULTS)/6_final.odb
read_liberty $::env(CASWEEP_LIBERTY)
read_sdc $::env(CASWEEP_SDC)
read_spef $::env(CASWEEP_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Apply the on-chip variation derate
set_timing_derate -early [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -late [expr {1.0 + $derate_pct / 100.0}]

# Report the worst paths and the figures
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "corner = $corner"
puts "derate_pct = $derate_pct"
puts "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
