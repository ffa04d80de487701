# one corner a session, named by the Liberty files in MAHCLK_LIBERTY
foreach library $::env(MAHCLK_LIBERTY) {
  read_liberty $library
}
read_db $::env(MAHCLK_ODB)
read_spef $::env(MAHCLK_SPEF)
report_parasitic_annotation
report_units

# port delays count from the built tree
set ::clock_tree_built 1
read_sdc $::env(MAHCLK_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 2
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 2
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
