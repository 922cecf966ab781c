# CORNERS
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}

# ROUTED DESIGN
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(CONSTRAINTS)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# WORST SLACK
foreach corner $::env(CORNERS) {
  puts "slack setup $corner [sta::worst_slack -max -corner $corner]"
  puts "slack hold $corner [sta::worst_slack -min -corner $corner]"
}
