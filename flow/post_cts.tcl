# The flow's own repair after the tree is skipped. The SDC is read again so that the port budgets follow
# the built tree, and only then is timing repaired and the placement legalised.
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)
repair_timing_helper
detailed_placement
