# ns_ctrl timing repair after the clock tree

# Reread the SDC with the tree built, so that port delays count from the mean clock arrival
set ::clock_tree_built 1
read_sdc $::env(NS_CTRL_SDC)

# Repair setup and hold at both corners
repair_timing_helper

# Legalise the repaired cells
detailed_placement
check_placement -verbose
