# ==============================================================================
#  sta.tcl - routed sequencer timing at one corner
# ==============================================================================

foreach name {STA_CORNER STA_LIBERTY STA_ODB STA_RULES STA_SDC STA_RC_FACTOR} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "sta error: $name is not set"
    exit 1
  }
}

# ------------------------------------------------------------------------------
#  Design and parasitics
# ------------------------------------------------------------------------------

foreach liberty $::env(STA_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(STA_ODB)

# Wire RC is extracted at nominal and scaled to the corner, so that wires
# stand at the slow or fast end with the cells.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(STA_RULES)
set factor $::env(STA_RC_FACTOR)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor

# ------------------------------------------------------------------------------
#  Constraints and derate
# ------------------------------------------------------------------------------

read_sdc $::env(STA_SDC)
set_cmd_units -time ns
set_propagated_clock [get_clocks {clk done dwl}]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ------------------------------------------------------------------------------
#  Reports
# ------------------------------------------------------------------------------

proc report_pass {pass} {
  report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap fanout}
  report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap fanout}
  report_check_types -max_slew -max_capacitance -max_fanout -violators

  sta::redirect_string_begin
  report_disabled_edges
  set disabled [sta::redirect_string_end]
  foreach line [split $disabled "\n"] {
    if {[lindex $line end] eq "loop"} {
      lassign $line instance from to
      set net [get_full_name [get_nets -of_objects [get_pins $instance/$to]]]
      puts "loop_cut = $pass $instance/$from $instance/$to $net"
    }
  }

  puts "pass = $pass"
  puts "setup_slack_$pass = [sta::format_time [sta::worst_slack_cmd max] 4]"
  puts "hold_slack_$pass = [sta::format_time [sta::worst_slack_cmd min] 4]"
}

puts "corner = $::env(STA_CORNER)"

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_pass flops

# OpenSTA leaves preset and clear arcs out by default, which leaves the
# fall of RD on DONE, of WR on TW, of ASSIST on TA and busy's clear to PRE
# untimed. A second pass times them. The timer then also cuts the loop at
# the gate in front of busy's reset, whatever arc the SDC disables, so the
# end flag's path into busy's reset is timed in the first pass only.
set sta_preset_clear_arcs_enabled 1
report_pass resets

report_design_area
