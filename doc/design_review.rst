=====================
Passim design review
=====================

The plan was reviewed before design work by reviewers who had no part in it, working concrete
cases by hand. A second reading of the plan added cases C1 to C5. Each case is listed below with
its severity, the fix taken and the run that covers it. A run named as pending stands in the
sign-off pending list until it exists.

1. Findings on the plan
=======================

The findings below changed the plan before any circuit was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The replica bitline starts discharging before the selected row, because the replica
       enable skips the predecode and row gates. The split falls to about 66 mV and the
       test-mode ratio to about 32 % at tt.
     - high
     - A dummy decode row of the real gate types and loads enables the replica. Test mode
       selects stacks through a static registered select, so no gate is added to the enable.
     - split bench at every corner (split_mv, tm_ratio_pct, rl_skew_ps); macro bench
       (se_split_mv, tm_ratio_pct); tm_proof at tt
   * - R2
     - In retention a source line held high by a periphery gate forward-biases that gate's
       PMOS drain into the VDDP well, so the sleep switch isolates nothing.
     - high
     - The source line is held by an always-on keeper. Periphery logic drives only the gate
       of an NMOS pull-down whose shared footer is off in retention. No node held high in
       retention touches a drain or well of a VDDP PMOS.
     - retention bench at ff (vddp_ret_v, leak_per_bit_na, and the leakage by domain)
   * - R3
     - The only reset is released while VDDP ramps, so the sequencer can wake in a write state
       with a random address and overwrite a retained word.
     - high
     - Reset, clamps and diode mode are held until VDDP is good. The reset is released through
       two flops on CLK, and RDY rises when the sequencer leaves reset.
     - retention bench at every corner (errors, wl_wake_max_v); make wake-forced at ss and ff,
       from a forced write state, outside CI (design notes 6.10); the Icarus reset test is
       pending
   * - R4
     - A sleep switch small enough to leak 30 nA droops VDDP by 0.16 to 0.34 V in a read at ss.
     - high
     - A long-channel switch sized for 50 mV mean droop, with decoupling on VDDP, and a new
       leakage budget (array 120 nA, switch 60 nA, control 40 nA).
     - macro bench at ss (vddp_min_v, access_ns); retention bench at ff
   * - R5
     - The retention bench would measure while the cell supplies are still near VDD.
     - medium
     - The bench starts from a DC solve of the retention state with the stored words set.
     - retention bench (vddc0_v to vddc15_v, vddc_drift_mv_per_us)
   * - R6
     - The DC write margin credits an assist that a fast transient write does not get.
     - medium
     - Header, assist and write timer are sized from a transient complement write.
     - write_margin bench (flip_ps, timer_flip_ratio) at every corner, and its pulsed
       word-line margin at ss and sf, beside the DC row at ss
   * - R7
     - Precharge returns while the word line is still high at the end of a write.
     - medium
     - Precharge returns only after a dummy word line, a copy of the decode and driver path,
       has fallen.
     - handshake bench at every corner (wl_pre_overlap_ns, zero or less)
   * - R8
     - The offset budget counted only delvto.
     - medium
     - All four mismatch terms are budgeted, and input and latch pairs take L of 0.5 um or more.
     - offset bench, 30 samples at tt; the same samples at ff, 1.32 V and 105 C outside CI
       (design notes 2.7)
   * - R9
     - The whole-macro runs and the offset samples did not fit the CPU budget.
     - medium
     - Capacitance-only extraction, an offset search of at most eight steps, one thread a run,
       and the CPU time of every bench printed in CI.
     - CI prints each bench's CPU time

2. Cases from the second reading
================================

These cases were found by reading the plan and were each run on the first cut.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Rows 0, 5, 10 and 15 cannot show two predecoders wired to the same address bits,
       since A[3:2] equals A[1:0] in each of them.
     - high
     - The macro bench writes rows 0, 1, 2, 4 and 8 with a different word in each, and a
       decoder bench steps all 16 addresses.
     - decoder bench at every corner (errors, project row decoder_select); macro bench
   * - C2
     - RDY rises once precharge is switched on, not once it has restored the bitlines, so a read
       clocked at RDY can start on a leftover split.
     - high
     - A precharge timer (PDONE) gates RDY after reads and writes.
     - handshake bench at every corner: test-mode reads clocked at RDY's rise after a write,
       at two later taps and one raced at PDONE (handshake_errors)
   * - C3
     - A CLK edge during a write can move the open word line to another row.
     - high
     - Input registers hold while an access runs, and the edge is ignored.
     - handshake bench at every corner (stray_wl, project row write_edge_ignored)
   * - C4
     - The retention bench can wake before VDDP and the cell supplies have settled.
     - medium
     - The bench starts from a DC solve with VDDP collapsed and prints the drift of both.
     - retention bench at every corner (vddc_drift_mv_per_us, vddp_drift_mv_per_us)
   * - C5
     - After extraction the split would compare an extracted bitline with an estimated replica
       bitline.
     - medium
     - When the column is extracted, the replica bitline takes the extracted bitline load.
     - split bench at every corner on the extracted column, with the replica bitline's wire set
       from the extraction (split_normal, split_tm_ratio, replica_skew; design notes 8.7)

3. Review of the first cut
==========================

The first cut was run whole on a clean clone, its netlists, benches and sign-off report were
read, and the retention figures were checked with DC solves of one cell and of a 16-cell
column at ff, 1.32 V and 105 C. The changed plan was then reviewed again. Each finding is
listed below with the fix taken and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - A read that follows a read is ignored at ss (34 errors), because the read cycle ran to
       about 9 ns against the 10 ns bench clock; a write with a second CLK edge read back as
       zero at a 15 ns bench clock.
     - high
     - The stray-edge loss was a bench fault (design notes 4.4). DONE ends RD directly, the read
       restore is timed apart from the write restore, the replica restore is faster and DONE
       falls with the SE buffer (design notes 3.8).
     - macro and handshake benches at every corner (function, read_access, read_cycle,
       write_cycle, write_edge_ignored)
   * - R11
     - An edge at the rise of RDY loads RD and the address but not busy, so a read runs under
       precharge.
     - high
     - One gated clock loads every access flop; RDY waits for every reset to clear (design
       notes 3.7).
     - handshake bench: test-mode reads clocked at RDY and at two later taps, and one raced
       at PDONE, at every corner (handshake_errors)
   * - R12
     - A row header cannot lower VDDC enough to meet the retention row (2.35 nA a bit at ff).
     - high
     - A cell ground footer raises VSSC in retention with every NMOS body on VSS.
     - retention bench at ff with the leakage by domain
   * - R13
     - One footer device cannot both hold VSSC in a write and set it in retention.
     - high
     - A wide switch, on in normal operation, beside a small level device, sized together.
     - macro bench (vssc_write_mv); retention bench (settled VSSC)
   * - R14
     - The periphery's retention paths exceed their budget several times.
     - high
     - A budget path by path, with the bitline paths limited at the precharge device.
     - retention bench at ff, leakage by domain
   * - R15
     - The split is two to three times what the rows need, and a read costs 6.67 pJ.
     - medium
     - Energy measured by supply branch (make energy) before each change; split set for 110 to
       150 mV at the worst corner.
     - macro bench (read_energy) at tt; split bench at every corner
   * - R16
     - The replica's extra load is an ideal capacitor.
     - medium
     - Kit devices whose capacitance tracks the bitline.
     - split bench at every corner
   * - R17
     - The retention bench reads the cold corners before VDDC has settled.
     - medium
     - The bench starts near the settled retention state and prints the drift of VDDC, VSSC and
       VDDP.
     - retention bench at every corner
   * - R18
     - CI runs past its aim and prints zero for runs it could not read.
     - medium
     - Whole-macro checks split into macro and handshake benches that run side by side, sizing
       tables across the cores, and a CPU listing that names each run it could not read.
     - CI's CPU listing
   * - R19
     - The test-mode proof's threshold shift is a fixed number.
     - medium
     - The tm_proof bench applies 85 % of the least normal split that the shifted column shows in
       unshifted reads of the rows it counts.
     - tm_proof bench at tt

4. Review of the drawn column
=============================

The landed design was run whole on a clean clone and its extracted column was read net by net.
The findings on the floorplan, the read path and the energy of the drawn column (R20, R21 and
R23 to R29) stand open until the column is drawn again at the cell's pitch. The finding on the
sign-off's CPU time, the one on the test mode, the one on the cell supply and the one on the
timing documents are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - A shorter bench clock cannot bring CI to 30 minutes. A clean clone's CI read 22,600 s of
       CPU and took 62 minutes, with each whole-macro deck spending 44 ns in its wake-up.
     - medium
     - Five whole-macro decks of two to six accesses run side by side, each written at the
       run's own point with a bench clock set from the cycles measured at it and a wake-up
       through a fast clock. The retention bench starts from its solved state. The model bench
       runs shorter decks. The whole-macro decks run at a relative tolerance of 2e-4, whose
       effect on the figures is measured (design notes 4.8).
     - CI's CPU listing with every deck against its 10-minute cap, and the clean-clone CI run
       of 26 December 2026 (design notes 4.8)
   * - R30
     - The drawn amplifier isolates its inputs 0.23 ns after SE, so an 85 % offset passes test
       mode.
     - high
     - Skewed isolation inverters, SEISO between the input lines, an unisolated replica dummy.
     - tm_proof at tt (design notes 8.8)
   * - R31
     - The word line lifts the written VDDC above VDD, 1.85 V over VSSC at ff.
     - medium
     - VDDC on Metal4 off WL; charge-share capacitor on the header gate. VDDC still exceeds VDD
       as WL rises.
     - macro, macro_tm (design notes 8.9)
   * - R32
     - The documents gave access times without conditions and let RDY read as data valid.
     - low
     - Access figures named for a read one bench clock after the last; RDY defined as the
       restore alone.
     - datasheet sections 2 and 4, README
