# port delays now count from the built tree, so repair against them
set ::clock_tree_built 1
read_sdc $::env(MAHCLK_SDC)
repair_timing_helper
detailed_placement
