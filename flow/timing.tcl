set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)

# READ
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
# Extracted, not estimated: OpenRCX ran on the routed layout in the flow's final step with the
# platform's rules, which have one corner, so both Liberty corners take the same parasitics.
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# STROBE GATE
# OpenSTA infers no gating check on the nor2b that gates clk with pre, so pre is held here to
# change only while clk is high: after its rising edge and before its falling edge at the gate.
set net [get_nets strobe]
while 1 {
  set driver [get_pins -of_objects $net -filter "direction == output"]
  set gate [get_cells -of_objects $driver]
  set inputs [get_pins -of_objects $gate -filter "direction == input"]
  if { [llength $inputs] != 1 } {
    break
  }
  set net [get_nets -of_objects $inputs]
}
set master [get_property $gate ref_name]
if { ![string match sg13g2_nor2b_* $master] } {
  error "strobe is driven by $master, not by a nor2b of clk and pre"
}
set clock_pin [get_pins -of_objects $gate -filter "lib_pin_name == A"]
set enable_pin [get_pins -of_objects $gate -filter "lib_pin_name == B_N"]
set clocks [get_full_name [get_property $clock_pin clocks]]
if { $clocks ne "clk" } {
  error "pin A of [get_full_name $gate] carries '$clocks', not clk"
}
set_data_check -rise_from $clock_pin -to $enable_pin -hold 0
set_data_check -fall_from $clock_pin -to $enable_pin -setup 0

# A data check is a zero-cycle check, so these pair pre's launch with the falling edge after it
# (setup) and with the rising edge that launched it (hold). OpenSTA warns that B_N is no endpoint
# but applies both, as the report shows.
set_multicycle_path -setup 1 -to $enable_pin
set_multicycle_path -hold -1 -to $enable_pin

# REPORTS
set report $::env(FLOW_REPORTS)/timing_$corner.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 >> $report
report_checks -path_delay min_max -to $enable_pin -digits 3 >> $report
report_check_types -violators >> $report
check_setup -verbose >> $report

# FIGURES
puts "setup_slack_ns_$corner = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns_$corner = [format %.4f [worst_slack -min]]"
