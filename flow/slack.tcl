# Worst setup and hold slack of the routed phase logic at one corner
# Environment: RESULTS (the flow's results folder), LIBERTY, SDC, REPORT

read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# OpenSTA leaves the clear-to-output arcs of the registers untimed unless told, and the
# clears reach every output through them.
set sta_preset_clear_arcs_enabled 1

# Paths behind the figures
set report $::env(REPORT)
report_parasitic_annotation -report_unannotated > $report
check_setup -verbose >> $report
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 4 >> $report
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 4 >> $report
report_check_types -violators -verbose >> $report

# Figures
# An empty timing graph gives an infinite slack, so a slack past one period fails.
set period [get_property [get_clocks clk] period]
foreach {name check} {setup_ns max hold_ns min} {
  set slack [worst_slack -$check]
  if { ![string is double -strict $slack] || abs($slack) > $period } {
    error "no $check path timed: worst slack $slack"
  }
  puts [format "%s = %.4f" $name $slack]
}
