# Timing is repaired here rather than in the CTS step, so the port delays are read again
# against the built tree first.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
repair_timing_helper
detailed_placement
