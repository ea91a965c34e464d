# the output budgets follow the built tree: read the constraints again before repairing
set ::clock_tree_built 1
source $::env(SLICER_SDC)
repair_timing_helper

# the resizer leaves hold alone while any setup path fails; the paths from D that need it have
# more than half a period of setup slack
repair_timing -hold -hold_margin $::env(HOLD_SLACK_MARGIN) -allow_setup_violations
detailed_placement
