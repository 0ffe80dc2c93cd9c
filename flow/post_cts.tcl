# the stock repair after the tree is skipped and run here instead, because the port
# budgets must be taken again from the built tree before repairing.
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

repair_timing_helper

detailed_placement
check_placement -verbose
