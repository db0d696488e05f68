# one corner of the routed dem_gen: DEM_ODB, DEM_SPEF, DEM_LIB, DEM_SDC
read_db $::env(DEM_ODB)
read_liberty $::env(DEM_LIB)
read_sdc $::env(DEM_SDC)
read_spef $::env(DEM_SPEF)
set_propagated_clock [all_clocks]

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# p2's fall at the clk port to the latest r
set fall_ns [expr {[lindex [[sta::find_clock clk] waveform] 1] * 1e9}]
set r_delay -1
set r_paths [find_timing_paths -to [get_ports {r[*]}] -path_delay max \
  -group_path_count 100 -endpoint_path_count 1]
if { [llength $r_paths] != 8 } {
  error "expected 8 paths to r, found [llength $r_paths]"
}
foreach path $r_paths {
  set arrival [get_property [lindex [get_property $path points] end] arrival]
  set r_delay [expr {max($r_delay, $arrival - $fall_ns)}]
}

puts "sta_setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "sta_hold_slack_ns = [format %.4f [worst_slack -min]]"
puts "sta_r_delay_ns = [format %.4f $r_delay]"
puts "sta_slew_violations = [sta::max_slew_violation_count]"
puts "sta_cap_violations = [sta::max_capacitance_violation_count]"
