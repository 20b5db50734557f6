# ==============================================================================
#  constraint.sdc - timing constraints of the sequencer
# ==============================================================================

# ------------------------------------------------------------------------------
#  Clocks
# ------------------------------------------------------------------------------

# Macro clock. A read or write cycle takes 5 to 8 ns from CLK to RDY at ss,
# and no edge is taken before RDY, so a 10 ns period bounds the cycle with
# margin and is the period of the whole-macro benches.
create_clock -name clk -period 10 [get_ports CLK]

# DONE and the fall of DWL clock the end flags. They come from the analog
# core, once per access, some nanoseconds after the access edge, so each is a
# clock of its own at the access period.
create_clock -name done -period 10 [get_ports DONE]
create_clock -name dwl  -period 10 [get_ports DWL]

# TA and TW end ASSIST and WR through their resets, PRDONE and PDONE end the
# restore that RDY waits for, and VGOOD comes from the supply detector. None
# of them is related to CLK, so their input delays refer to a virtual clock
# of the core's events and the crossings below bound them.
create_clock -name core -period 10

# ------------------------------------------------------------------------------
#  Self-reset loop
# ------------------------------------------------------------------------------

# An end flag clears busy through busy's reset, and the fall of busy clears
# the end flag through the flag's own reset, which ends the pulse. The loop
# is cut at the end flags' RESET_B to Q arcs. Clearing a flag only releases
# busy's reset and PRE, and RDY, which gates the next access edge, waits for
# that release, so the pulse end meets no check.
set end_flags [get_cells -filter "ref_name =~ sg13g2_dfrbp*" {read_ended* write_ended*}]
set_disable_timing -from RESET_B -to Q $end_flags

# ------------------------------------------------------------------------------
#  Interface
# ------------------------------------------------------------------------------

set synchronous_names {A0 A1 A2 A3 RE WE TM}
for {set bit 0} {$bit < 16} {incr bit} {
  lappend synchronous_names D$bit
}

set synchronous_inputs [get_ports $synchronous_names]
set core_inputs        [get_ports {TA TW PRDONE PDONE VGOOD}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat $synchronous_inputs $core_inputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CLK DONE DWL}]

# Estimated load of the core's input gates and their wiring
set_load 0.02 [all_outputs]

# Address, data, enables and TM are set up by the host against CLK
set_input_delay -max 2.0 -clock clk $synchronous_inputs
set_input_delay -min 0.1 -clock clk $synchronous_inputs

set_input_delay 0 -clock core $core_inputs

# The decoder, write drivers and word-line drivers take their inputs at once,
# so every output is held to a delay from CLK or from the event that moves it,
# below, and the output delay only anchors those bounds.
set_output_delay 0 -clock clk [all_outputs]

# CLK to RD is 0.93 ns at ss on transistors. 2.5 ns leaves the read access
# budget to the decoder and the replica.
set_max_delay 2.5 -from [get_clocks clk] -to [all_outputs]

# ------------------------------------------------------------------------------
#  Asynchronous crossings
# ------------------------------------------------------------------------------

# Paths between the access clock and the end-flag clocks, and from the core's
# events, are crossings whose edges the handshake orders, not a common clock.
# Each keeps a 2 ns setup bound from its launching pin, which the handshake
# covers (DONE to PRE is 0.20 ns and the restore after it over 1 ns at ss on
# transistors). Their hold and removal checks are dropped, because each event
# follows the one it depends on by nanoseconds.
set event_clocks [get_clocks {done dwl core}]

set_max_delay 2.0 -ignore_clock_latency -from $event_clocks -to [get_clocks clk]
set_max_delay 2.0 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks {done dwl}]
set_false_path -hold -from $event_clocks -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks {done dwl}]

# ------------------------------------------------------------------------------
#  Reset assertion
# ------------------------------------------------------------------------------

# The fall of VGOOD clears the synchroniser, and its output clears every
# access flop. RD and WR are gated by VGOOD itself, and no access is taken
# until VGOOD has risen again and two CLK edges have passed, so the
# assertion through the synchroniser is bound by one period instead of 2 ns.
# The synchroniser's output never falls on a CLK edge, since it only ever
# clocks in a one once set.
set synchroniser [get_cells -filter "ref_name =~ sg13g2_dfrbp*" {sync_first* reset_n*}]
set_max_delay 10 -ignore_clock_latency -from [concat [get_ports VGOOD] $synchroniser] \
  -fall_through [get_pins -filter "direction == output" -of_objects $synchroniser]
