# ============================================================================
#  synth_sequencer.tcl - map the sequencer onto sg13g2_stdcell
# ============================================================================

yosys -import

set root    [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out     $root/build/rtl
file mkdir $out

# ----------------------------------------------------------------------------
#  Read and elaborate
# ----------------------------------------------------------------------------

read_liberty -lib $liberty
read_slang $root/rtl/passim_sequencer.sv --top passim_sequencer
hierarchy -check -top passim_sequencer

# synth reports two logic loops through the asynchronous resets of busy and
# the end flags. They are intended: clearing busy clears the flags, which
# ends the reset pulse on busy.
synth -top passim_sequencer -flatten

# ----------------------------------------------------------------------------
#  Map to kit cells
# ----------------------------------------------------------------------------

# Delay, scan, latch and hold cells are kept out of the logic on purpose.
# The access clock gate and its buffer are kit cells instanced in the RTL.
dfflibmap -liberty $liberty -dont_use *sdf* -dont_use *dlh* -dont_use *dll* -dont_use sg13g2_dfrbpq*
abc -D 1000 -liberty $liberty -dont_use sg13g2_dlygate* -dont_use sg13g2_sighold -dont_use sg13g2_antennanp \
    -dont_use sg13g2_lgcp_1 -dont_use sg13g2_slgcp_1 -dont_use *sdf* -dont_use sg13g2_dl*
opt_clean -purge
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean -purge

# ----------------------------------------------------------------------------
#  Reports and netlist
# ----------------------------------------------------------------------------

tee -o $out/passim_sequencer_cells.rpt stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr -nohex -nodec $out/passim_sequencer_syn.v
