# ============================================================================
#  Makefile - build targets of the Passim macro
# ============================================================================

PYTHON ?= python3
YOSYS  ?= yosys
BUILD  := build

.PHONY: all tables sequencer flow netlists benches layout extract energy sequencer-smoke sequencer-bench sequencer-reset screening test signoff check crossings drv wake-forced offset-ff clean

all: tables sequencer netlists benches layout extract

# ----------------------------------------------------------------------------
#  Sizing tables
# ----------------------------------------------------------------------------

tables: $(BUILD)/sizing/gmid.csv $(BUILD)/sizing/gate_delay.csv

$(BUILD)/sizing/gmid.csv: sizing/gmid.py
	$(PYTHON) sizing/gmid.py --out $(BUILD)/sizing

$(BUILD)/sizing/gate_delay.csv: sizing/gate_delay.py
	$(PYTHON) sizing/gate_delay.py --out $(BUILD)/sizing

# ----------------------------------------------------------------------------
#  Sequencer
# ----------------------------------------------------------------------------

sequencer: $(BUILD)/rtl/passim_sequencer.sp

$(BUILD)/rtl/passim_sequencer_syn.v: rtl/passim_sequencer.sv scripts/synth_sequencer.tcl
	@mkdir -p $(BUILD)/rtl
	$(YOSYS) -q -l $(BUILD)/rtl/synth_sequencer.log -c scripts/synth_sequencer.tcl

$(BUILD)/rtl/passim_sequencer.sp: $(BUILD)/rtl/passim_sequencer_syn.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py --netlist $< --output $@

# Stock OpenROAD flow and STA at slow and fast, in build/flow/sequencer (about a minute)
flow:
	$(PYTHON) scripts/flow_sequencer.py --work $(BUILD)/flow/sequencer

# ----------------------------------------------------------------------------
#  Generated netlists and benches
# ----------------------------------------------------------------------------

netlists:
	$(PYTHON) scripts/gen_column.py
	$(PYTHON) scripts/gen_netlists.py

benches: netlists
	$(PYTHON) scripts/gen_benches.py

# ----------------------------------------------------------------------------
#  Column layout
# ----------------------------------------------------------------------------

layout: $(BUILD)/gds/passim_column.gds

# The extracted column (capacitance only) that the sign-off simulates, for hand runs of the decks
extract: $(BUILD)/extracted/passim_column.spice

$(BUILD)/extracted/passim_column.spice: $(BUILD)/gds/passim_column.gds spice/passim_column.sp
	signoff extract signoff/passim.toml passim_column

$(BUILD)/gds/passim_column.gds: scripts/draw_column.py
	$(PYTHON) scripts/draw_column.py --output $@

# ----------------------------------------------------------------------------
#  Read energy by supply branch, at typical
# ----------------------------------------------------------------------------

energy: netlists extract
	$(PYTHON) scripts/gen_energy.py
	@mkdir -p $(BUILD)/energy
	$(PYTHON) scripts/gen_energy.py --spiceinit > $(BUILD)/energy/.spiceinit
	cd $(BUILD)/energy && ngspice -b -o energy.log ../../benches/energy.sp > /dev/null
	$(PYTHON) scripts/gen_energy.py --table $(BUILD)/energy/energy.log

# ----------------------------------------------------------------------------
#  Tests and sign-off
# ----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

# The drawn column's sign-off runs on one core beside the macro's, which takes every core, and
# its report is printed once the macro's is done; either failing fails the target
signoff:
	@mkdir -p $(BUILD)
	signoff run signoff/passim_column.toml -j 1 > $(BUILD)/signoff_column.log 2>&1 & column_job=$$!; \
	signoff run signoff/passim.toml; status=$$?; \
	wait $$column_job; column=$$?; \
	cat $(BUILD)/signoff_column.log; \
	$(PYTHON) scripts/cpu_times.py build/signoff/passim; \
	if [ $$column -ne 0 ]; then exit $$column; fi; exit $$status

check: test signoff

# Data retention voltage with mismatch at ff and fs, outside CI (about 5 minutes)
drv: netlists
	$(PYTHON) scripts/gen_footer_benches.py
	$(PYTHON) scripts/drv.py --out $(BUILD)/drv

# Wake-up with every sequencer flop forced into a write, ss and ff, outside CI (about an hour)
wake-forced: sequencer benches extract
	$(PYTHON) scripts/wake_forced.py --corner ss,ff --out $(BUILD)/wake_forced

# Sense amplifier offset at ff, 1.32 V, 105 C, 30 samples, outside CI
offset-ff:
	signoff sim signoff/passim.toml offset --corner ff --at vdd=1.32 --at temp=105 -j 1 --out $(BUILD)/offset_ff

# Test-mode screening over mismatch draws, from the model and offset runs of a
# sign-off run (RUN), outside CI
RUN ?= $(BUILD)/signoff/passim
screening:
	$(PYTHON) scripts/screening.py --model "$(RUN)/spec/model/{corner}" --offsets $(RUN)/spec/offset \
	    --out $(BUILD)/screening

sequencer-smoke:
	tests/sequencer/run_smoke.sh

# Logic benches in Icarus, as the sign-off runs them
sequencer-bench: sequencer
	$(PYTHON) benches/sequencer_bench.py

sequencer-reset: sequencer
	$(PYTHON) benches/sequencer_reset.py

# Run once outside CI, before the corners count as closed
crossings:
	$(PYTHON) scripts/crossings.py --out $(BUILD)/crossings

clean:
	rm -rf $(BUILD)
