source $::env(PLATFORM_TCL)

define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $::env(RESULTS_DIR)/5_route.odb

# parasitics from the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(RESULTS_DIR)/5_route.spef
read_spef $::env(RESULTS_DIR)/5_route.spef

set ::clock_tree_built 1
source $::env(TILECLK_SDC)
set_propagated_clock [all_clocks]

foreach corner $::env(CORNERS) {
  puts "slack setup $corner [format %.3f [sta::worst_slack -corner $corner -max]]"
  puts "slack hold $corner [format %.3f [sta::worst_slack -corner $corner -min]]"
}
