set results $::env(RESULTS_DIR)

read_db $results/6_final.odb

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)

read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# one extraction serves both corners, because the platform has a single RC rule set
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -violators

puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
