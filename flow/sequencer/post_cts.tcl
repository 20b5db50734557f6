# ==============================================================================
#  post_cts.tcl - timing repair on the built clock tree
# ==============================================================================

set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [get_clocks {clk done dwl}]

repair_timing_helper

detailed_placement
check_placement -verbose
