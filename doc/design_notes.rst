===================
Passim design notes
===================

Each design failure met while building the first cut is kept here with its cause and fix. The
run that showed it is named where one exists.

1. Bit cell and row blocks
==========================

1.1 Long-channel NMOS leak more in retention
   At ff, 1.32 V, 105 C an off sg13_lv_nmos of 0.15/0.13 um leaks about 1.1 nA and one of
   0.15/0.5 um about 10 nA (hand sweep of a single device). Every NMOS that is off in retention
   therefore takes minimum L, and only PMOS take long L to cut leakage.

1.2 Retention operating point on the wrong state
   A DC solve of the retention state with the cell nodes guessed at VDD found 7.8 uA and VDDC at
   0.71 V, a state with no stored data. The guesses must start the stored nodes near the
   expected VDDC, which the retention bench does.

1.3 Assist ended after the word line
   The header returned to on about 400 ps after ASSIST fell at ss, after WL had fallen, because
   the long-L pull-ups of the header-mode gate were slow. Short-L pull-ups fixed it, with long L
   kept only on the device that is off in retention.

1.4 Kit gate in the always-on header control leaked
   A kit sg13g2_a21oi_1 on VDD leaks 9.2 nA at ff with HOLD high, 0.57 nA a bit. The same
   function is built from devices in the row supply and leaks 0.5 nA.

1.5 Source line left half low into the next read
   split bench at tt: the test-mode split came out larger than the normal one (185 against
   174 mV). The weak always-on SL keeper recharged SL so slowly that the row's SL was still at
   0.35 V when the next read began, so the cells started discharging at once. SL is now pulled
   up by a PMOS gated by RL, which never fights the pull-down and restores SL within the
   precharge time. The dummy row carries the same pull-up.

1.6 Decoder too slow with small gates
   RD to RL took 295 ps at tt with and3_1 predecode gates, at the 300 ps budget. and3_2 and
   nand2_2 give 272 ps (decoder bench, tt).

1.7 SNM code failed on flat curve ends
   Sorting a mirrored transfer curve by its output broke on repeated values at ss and fs. The
   sweep order is reversed instead, and a monostable cell gives a negative SNM.

2. Column and sensing
=====================

2.1 Sense amplifier without first-phase gain
   A strong tail pulled the integration nodes to ground before the outputs separated, giving
   wrong decisions at 90 mV and about 20 mV of offset. A narrow integration tail with a wide
   tail delayed through a kit delay gate fixed it.

2.2 Offset that depended on the previous read
   NAND inputs sat directly on the amplifier outputs, and their Miller load depends on the
   latch state (26 mV systematic offset). A buffer now isolates each output.

2.3 Offset dominated by the latch NMOS
   Offset sigma in the column grew with sampling time to about 13 mV. The latch NMOS were raised
   to 2 um2, giving 7.9 mV over 30 samples at tt.

2.4 Write driver too weak
   The driver at 2 um took 249 ps at ss to pull 40 fF to 50 mV. 5 um with four fingers takes 121 ps.

2.5 Replica stacks out of step with the cell
   The replica first copied an older read stack (two devices of 0.15/0.5 um). It now copies the
   cell's stack (0.15/0.13 um read-line device, 0.15/1.4 um data device).

2.6 Test-mode ratio set by the SE path delay
   split bench at tt: SE rose about 0.37 ns after RBL crossed the trip point, longer than half
   the replica discharge time, so the test-mode ratio sat near 75 %. The replica load was raised
   so that the replica time is about 1.5 times the SE path delay.

2.7 Offset at ff, 1.32 V and 105 C
   The first phase of the amplifier has the least gain at ff and high supply, so make offset-ff
   runs the offset bench there once, outside CI, with the 30 fixed-seed mismatch samples of the
   sign-off row (signoff sim, folder /tmp/runs/main/offset_ff, 25 December 2026). The sigma is
   4.63 mV, with samples from -7.07 to 12.97 mV, against 12 mV. The same samples give 4.4 mV at tt.

3. Sequencer, timers and sleep switch
=====================================

3.1 Early PDONE through a delay gate
   A chain of dlygate4sd3 swallowed a short PRE low pulse and raised PDONE 78 ps after it. The
   precharge timer is a PRE-gated chain of short dlygate4sd1 stages, so PDONE falls at once with
   PRE and rises 0.94 ns after it at tt.

3.2 Decoupling capacitor oxide leakage
   An NMOS capacitor on VDDP drew about 7 nA/um2 at ff, 105 C. A PMOS capacitor, which has no
   oxide bias in retention, replaced it.

3.3 Kit gates on the always-on supply leaked
   At ff, 105 C a buf_2 leaks 14 nA and an inv_4 11 nA. The always-on control uses devices of its
   own and small kit gates.

3.4 VGOOD rose before VDDP was up
   After the leakage fixes VGOOD came at 76 % of VDDP at ff. A stacked detector pull-down and a
   larger delay capacitor put it at 90 %.

3.5 Precharge returned with RD still high
   The first sequencer raised PRE one flop delay ahead of the fall of RD. PRE now waits for RD to
   fall (term read_ended and not RD).

3.6 A clock edge during a write moved the word line at sf
   macro bench at sf: a second CLK edge 1 ns into the write of row 8, with A = 3, raised WL3 and
   the read-back missed 24 bits. One sequencer flop (busy) drove the hold multiplexers of all 22
   input registers and rose in about 1.5 ns at sf, so at the second edge the registers still
   loaded. Three copies of the flop, kept apart in synthesis, held the input registers until the
   clock gate of 3.7 replaced the hold multiplexers.

3.7 An edge at the rise of RDY loaded some registers and not others
   In the first cut RDY rose when busy cleared, while busy's reset stayed asserted for about
   0.6 ns more (1.2 ns at ss) until the end flag cleared. An edge in that window was ignored by
   busy, yet RD, TMQ and the address registers loaded, because their hold multiplexers were
   enabled by "not busy". At ss RD then rose under precharge with busy low (macro bench at ss,
   124.3 ns), and an edge 0.8 ns after RDY was ignored altogether. Every flop that an access
   edge loads now hangs on one gated clock (a kit sg13g2_lgcp_1 and a buf_8), whose enable is
   RDY and a request, so an edge is taken by all of them or by none. RDY rises only after the
   end flags have cleared, which releases busy's reset, and DONE has fallen, which releases RD's.
   Idle edges clock nothing, which also removes the input registers' idle clock energy.

3.8 Read cycle beyond 7 ns at ss
   macro bench at ss, with the clock gate of 3.7: a read took 9.25 ns from CLK to RDY and a write
   7.39 ns. The stage delays that the bench prints (read of row 1, write of row 1) were:

   ========================================  ==========
   Read stage at ss                          Delay (ns)
   ========================================  ==========
   CLK to RD                                 0.79
   RD to SE (decoder, replica discharge)     2.14
   SE to DONE (dummy sense amplifier)        0.86
   DONE to PRE                               0.22
   PRE to the fall of DONE                   3.29
   Fall of DONE to RDY                       1.91
   ========================================  ==========

   The replica bitline falls almost to VSS before RD ends, and its 0.6 um precharge device then
   had to lift it back to the SE trip point while the replica stacks still conducted. DONE fell
   only after the dummy sense amplifier had reset as well. The replica precharge is now 2 um,
   and DONE is the dummy amplifier's output gated by the SE buffer's middle node, so it falls
   as soon as the buffer turns. The write spent 1.38 ns from WL to the end of WR and 1.84 ns in
   the five-stage restore timer. One assist delay gate and one restore stage were removed: the
   word-line pulse at ss is then 482 ps, 3.9 times the worst flip of 16 mismatch samples
   (write_margin bench at ss), and the bitline level at the rise of RDY is printed by the macro
   bench. With the long-L precharge of 6.0 the four-stage timer ends after a full-swing bitline
   is back within 50 mV of VDD at ss, sf and fs (1.24 against 1.02 ns at ss, 0.97 against 0.88 ns
   at fs, precharge_restore deck run by hand at each corner on 2026-12-25). At tt and ff it ends
   up to 0.17 ns earlier, and the next access releases precharge at least 0.6 ns after RDY.

   After DONE the chain still ran through two flop resets in series (busy, then the end flag)
   before RDY, 1.9 ns at ss. An end flag now clears busy at once, so that chain runs during the
   restore, and RDY waits for the restore of the last access itself (the short timer and the
   fall of DONE after a read, the full timer after a write).

   The stage budget at ss with these changes (macro bench at ss in the sign-off run of
   25 December 2026, folder /tmp/runs/main/full2, read of row 1 and write of row 1) is given in
   the following table. The read cycle is 6.36 ns and the write cycle 5.89 ns, so the bench's
   10 ns clock leaves 57 % over the slower one.

   ========================================  ==========  ========================================  ==========
   Read stage at ss                          Delay (ns)  Write stage at ss                         Delay (ns)
   ========================================  ==========  ========================================  ==========
   CLK to RD                                 0.93        CLK to WR                                 0.95
   RD to SE (decoder, replica discharge)     1.66        WR to WL1                                 0.56
   SE to DONE (dummy sense amplifier)        1.14        WL1 to the fall of WR (write timer)       1.27
   DONE to PRE                               0.20        Fall of WR to the fall of DWL             0.37
   PRE to the fall of DONE                   1.12        Fall of DWL to PRE                        0.66
   Fall of DONE to PRDONE                    -0.15       PRE to PDONE (restore timer)              1.49
   PRDONE to RDY                             1.45        PDONE to RDY                              0.54
   ========================================  ==========  ========================================  ==========

   PRDONE, the short restore timer, ends before DONE falls, so after a read RDY waits for the
   fall of DONE and for the end flag, which clears only once busy has cleared.

3.9 Tool notes
   Yosys reported all outputs undriven until the Liberty file was read with read_liberty -lib.
   Icarus does not compile the kit's Verilog models, so the sequencer's smoke bench runs on the RTL.

4. Benches
==========

4.1 Operating point of the whole macro at ss
   macro and split benches at ss: the DC operating point failed in gmin and source stepping
   (-40 C), and the transient fallback stopped with a timestep too small after 30 minutes.
   The benches now power up from zero with a 1 ns supply ramp (uic), as the silicon does, with
   RET high, and the first access waits for VDDP good and the reset synchroniser.

4.2 Retention state from a DC solve
   retention bench at ff: a DC solve with .nodeset guesses for the stored words landed on the
   metastable state of every cell (Q and QB at 0.32 V, 185 uA). The stored words now start as
   initial conditions, and the bench settles for 10 us with steps of up to 20 ns and prints the
   drift of every VDDC and of VDDP.

4.3 CPU time of the whole-macro bench
   macro bench at tt: the first run with a 5 ps step limit did not finish in 30 minutes. With
   steps of up to 100 ps and trtol 20 it takes about 21 minutes of CPU at tt, still above the
   15 minutes at ss that the plan allows.
   In the sign-off run of 25 December 2026 (folder /tmp/runs/main/full1) the macro bench took
   841 to 945 s of CPU a corner and the handshake bench 986 to 1145 s. A hand run of the
   handshake deck at tt with a 250 ps step limit (folder /tmp/runs/main/hs_step) was still
   running after 1240 s, against 1130 s with 100 ps, and was stopped: the steps are set by the
   edges, not by the limit.

   Three hand runs of the macro deck at tt on the extracted column (folders e0, e1 and e2 under
   /tmp/runs/s7/exp) compared the solver settings. The following table gives them.

   ==============================  ========  ==============  ===============  ==========
   Setting                         CPU (s)   access_ns       read_energy_pj   Split (mV)
   ==============================  ========  ==============  ===============  ==========
   reltol 1e-4 (as before)         1000      4.402           9.267            133.5
   reltol 1e-4, KLU solver         stopped   none            none             none
   reltol 1e-3 (ngspice default)   507       4.487           9.360            133.8
   ==============================  ========  ==============  ===============  ==========

   The KLU run stopped on a timestep too small at 0.99 ns, in the supply ramp. The default
   reltol halves the CPU time and moves the access time by 2 % and the read energy by
   1 %, but the macro deck at tt then stopped on a timestep too small at 102.2 ns (folder
   /tmp/runs/s7/macro_tt_e), where reltol 1e-4 runs through. The whole-macro decks keep reltol
   1e-4, so that no corner of the sign-off is lost to the solver.

   The split deck, which the split bench, its fault and the model bench all run, now ends as
   RD of its TM read falls, at 29 ns in place of 32 ns. SE of the TM read comes 0.75 ns (ss) to
   1.81 ns (ff) before that in the model bench's runs of the same deck, and nothing after SE is
   measured. The following table gives the split bench before and after the change
   (``signoff sim signoff/passim.toml split --corner X``, 26 December 2026), with the time
   that each run's log prints. Every printed figure stayed the same to its last digit.

   ======  ====================  ====================  ========  ============  ==========
   Corner  CPU to 32 ns (s)      CPU to 29 ns (s)      split_mv  tm_ratio_pct  rl_skew_ps
   ======  ====================  ====================  ========  ============  ==========
   tt      140.8                 125.7                 161.82    62.059        -0.068
   ss      134.7                 114.9                 163.26    61.18         -1.89
   ======  ====================  ====================  ========  ============  ==========

4.4 A stray-edge write lost at a 15 ns bench clock
   macro bench at ss with its 10 ns clock: every read that followed a read was ignored, giving
   34 errors, because the read cycle ran to about 9 ns (3.7 and 3.8). A trial at a 15 ns bench
   clock then read row 8 back as zero at tt and ss after the write with a second CLK edge. The
   cause was the bench, not the macro. The generator summed clock periods in floating point, and
   at 15 ns the sum for the write's own edge came out one rounding step above the edge it was
   meant to replace (14 ns plus six periods against 44 ns plus four periods). The step that
   reshaped the clock for the stray edge then removed the write's own edge, ngspice warned of
   non-increasing PWL times, and the stray edge 1 ns later wrote the inverted data into row 3,
   while row 8 kept its power-up zeros. At 10 ns the rounding fell the other way, which the
   10 ns clock hid. Clock edges are now computed from their index, and the generator stops on a
   PWL source whose times do not increase. The stray-edge case now runs in the handshake bench.

4.5 Retention wake-up stopped on a timestep at ff
   retention bench at ff: after 10 us of retention with steps of up to 20 ns, the wake-up
   stopped with a timestep too small at the first clock edges (node inside the bench CLK
   driver). A 2 ns step limit did not cure it. The looser truncation-error bound (trtol 20)
   that the other whole-macro benches use was the cause: the retention bench now keeps the
   default bound, and its ff run wakes and reads back (6.9).

4.6 An edge from RDY lost in the clock's high phase
   handshake bench at tt: the test-mode read clocked at the rise of RDY after a write read back
   the previous word (16 errors). The write ended 4.6 ns after CLK, inside the free clock's 5 ns
   high phase, so the edge tapped from RDY met a clock that was already high and made no edge.
   In the slots whose read edge comes from RDY the free clock now falls 1 ns after the write
   edge.

4.7 A raced edge's retry left a 63 ps clock low
   handshake bench at ss, edge tapped from PDONE: the test-mode read of row 3 read back the
   previous word (16 errors). A rerun of the bench deck by hand to 158 ns with the sequencer's
   nodes saved showed that the macro ignored the raced edge in full: the clock gate's enable
   rose 164 ps before CLK, inside the gate latch's setup, and access_clock_raw stayed at 1 mV.
   The tap stayed high until its window closed 0.6 ns before the next free edge, so CLK fell
   for 63 ps and only to 0.36 V before the retry edge, and no clock gate could take it. The
   cause was the bench: a tap's window now closes 2 ns before the next free edge, which leaves
   the retry a full clock low phase.

4.8 CPU time of the sign-off
   The clean-clone CI run of 26 December 2026 on the first drawn column took 62 minutes on 8
   cores and read 22,600 s of CPU. The following table gives its CPU by bench, read from the
   logs that the CPU listing prints.

   ============================================  ============  =======  ===========
   Bench                                         A run (s)     Runs     All (s)
   ============================================  ============  =======  ===========
   handshake                                     1241 to 1493  5        6,920
   macro                                         1108 to 1268  5        5,990
   retention                                     704 to 788    6        4,530
   model                                         414 to 482    5        2,210
   tm_proof                                      999           1        999
   offset, split, decoder, write margin, others                         about 1,960
   ============================================  ============  =======  ===========

   Hand runs of the decks on this machine show where a whole-macro deck's time goes. Every
   timepoint costs about 0.3 s, of which device evaluation takes 64 % and the sparse LU
   factorisation 22 % (``rusage all`` after 15 ns of the macro deck at tt). KLU was slower
   still. A read or a write costs about 280 timepoints whatever the bench clock, because the
   access's own edges set the steps, while an idle nanosecond costs about 10. The wake-up from
   power-up costs 335 timepoints in its first 21 ns with no clock edge, and every bench clock
   edge while RDY is low adds about 50 more (21 ns at ff with 0, 3 and 9 fast edges: 335, 551
   and 821 timepoints). A shorter bench clock and decks split into shorter decks therefore cut
   little. Splitting adds one wake-up a deck, and shortening the clock removes only idle
   nanoseconds.

   The solver's relative tolerance sets the timepoints of every access. The macro deck at tt
   (six accesses, 6.5 ns clock, hand runs of 26 December 2026 on a loaded machine) gave the
   following figures at each setting.

   ======================  ==========  ==========  =======  ======  ======  ======  ======
   Setting                 Timepoints  Iterations  CPU (s)  Access  Read    Write   Energy
                                                            (ns)    cycle   cycle   (pJ)
                                                                    (ns)    (ns)
   ======================  ==========  ==========  =======  ======  ======  ======  ======
   reltol 1e-4, trtol 20   2537        11023       665      4.624   5.438   4.141   9.003
   reltol 2e-4, trtol 20   1820        8391        499      4.660   5.497   4.184   8.970
   reltol 5e-4, trtol 20   1258        6408        397      4.700   5.594   4.244   9.013
   reltol 1e-3, trtol 20   983         5544        342      4.716   5.594   4.233   9.015
   reltol 1e-3, trtol 7    1435        6831        416      4.678   5.544   4.225   8.958
   ======================  ==========  ==========  =======  ======  ======  ======  ======

   A looser tolerance lengthens every delay a little, because the larger steps of the gear
   method damp the edges. The handshake deck at ss, where the write cycle has the least room,
   gave 6.84, 6.97 and 7.11 ns of write cycle and 8.07, 8.23 and 8.34 ns of read cycle at
   1e-4, 2e-4 and 5e-4, so 5e-4 would put write_cycle over its 7 ns on the solver alone. The
   whole-macro decks and tm_proof run at 2e-4.

   The whole-macro decks were rebuilt as follows (scripts/gen_benches.py).

   * Five decks of two to six accesses run side by side (macro, macro_tm, handshake,
     handshake_late, handshake_race), with every access of the old macro and handshake
     programs. A deck that reads a row that another deck writes starts it as a stored word, and
     macro_tm also reads a stored row 0, which an aliased write to row 4 or 8 would overwrite.
   * benches/whole_macro.py writes each deck at the run's own point, so the bench clock follows
     the corner: 7.0 ns at tt, 11.0 at ss, 5.5 at ff, 9.0 at sf and 8.5 at fs, and 11 ns at any
     other point. Every deck prints clock_margin_pct, the clock over its slowest cycle, which a
     project row holds to 20 % or more.
   * A fast bench clock gives the reset synchroniser four edges from 12 to 18 ns, and the first
     access edge comes at 21 ns in place of 44 ns.
   * The read energy is taken over 11 ns from the read's edge, on the macro deck's last read, as
     before.

   The old and new decks at tt were run side by side on 26 December 2026 (hand runs of the
   decks that the sign-off writes, ``rusage all`` after each run). The following table gives
   their cost. Other jobs and other machines' load shared the cores, so the seconds hold only
   against each other, while the iterations do not depend on the load.

   ================================  ========  ==========  ==========  =======
   Decks at tt                       Accesses  Timepoints  Iterations  CPU (s)
   ================================  ========  ==========  ==========  =======
   macro, old (44 ns wake, 11 ns)    11        4915        20537       1411
   handshake, old                    8         6069        26264       1872
   macro, new (7 ns clock, 2e-4)     6         1851        8508        602
   macro_tm                          6         1711        7990        572
   handshake                         4         1635        7764        577
   handshake_late                    2         1441        6888        507
   handshake_race                    2         1133        5313        399
   Old decks together                19        10984       46801       3283
   New decks together                20        7771        36463       2657
   ================================  ========  ==========  ==========  =======

   The new decks take 22 % fewer iterations and 19 % less CPU at tt, and the longest of them a
   third of the old handshake deck. The old decks gave the figures of the last sign-off run again
   (access 4.181 ns, read energy 10.05 pJ, read cycle 5.00 ns, write cycle 4.21 ns). The
   following table gives the figures that moved with the new decks, from ``signoff sim`` runs of
   one deck at one corner on 26 December 2026, against the sign-off run of 25 December 2026.

   =============================  ===========  ===========  ===========================================
   Figure                         Old          New          Why it moved
   =============================  ===========  ===========  ===========================================
   Read access, tt                4.18 ns      4.52 ns      reads 7 ns apart find VDDP recovering
   Read access, ss                7.17 ns      7.15 ns      same 11 ns clock, shorter decks and solver
   Read access, ff                3.23 ns      3.75 ns      5.5 ns clock, VDDP recovering
   Read access, sf                5.89 ns      6.26 ns      9 ns clock, VDDP recovering
   Read access, fs                5.15 ns      5.46 ns      8.5 ns clock, VDDP recovering
   Read energy, tt                10.05 pJ     10.17 pJ     the solver (2e-4)
   Read cycle, ss                 8.21 ns      8.25 ns      the solver
   Read cycle, sf                 6.56 ns      6.83 ns      9 ns clock, VDDP recovering
   Write cycle, ss                6.84 ns      6.97 ns      the solver
   Least VDDP in a read, sf       0.818 V      0.817 V      as before
   =============================  ===========  ===========  ===========================================

   Every error count stayed 0 at every corner, and every row that was met is still met. The
   sign-off rows that these decks share (function, read_access, read_cycle and write_cycle) hold
   the new decks through project rows of the same limits (function_tm, read_access_tm,
   read_cycle_race, write_cycle_late, write_cycle_race and the handshake rows of each deck).

4.9 A deck ended inside its last access
   handshake_late deck at tt: the read-back of its last tapped read failed as out of interval.
   The deck stopped one bench clock after its last edge, but a write with a read at the rise of
   RDY takes two. A deck now stops at the end of its last access.

4.10 A deck's errors figure taken for an ngspice error
   macro deck at ss: the command bench reported a failed run on a clean log, because the
   pattern for ngspice's error lines also took the figure line ``errors = 0``. The pattern now
   takes ``error`` as a whole word only.

4.11 Reads that follow closely find VDDP still recovering
   macro deck at tt with a 6.5 ns bench clock: the read cycle was 5.44 ns against 4.98 ns at
   11 ns, only 16 % under the clock, and the access grew from 4.18 to 4.62 ns. A read that
   starts a few nanoseconds after the last access meets VDDP still recovering from that
   access's sag, 0.921 V at least against 0.938 V. The bench clocks were set again from the
   cycles measured at the new clocks, and every deck prints its clock_margin_pct.

4.12 Read energy over one short bench clock
   macro deck at tt with a 7 ns bench clock: the read energy came to 9.34 pJ over one clock
   from the read's edge, and to 11.84 pJ over 11 ns from the edge of a read that came 7 ns after
   the last one. The first window leaves out the end of the read's own VDDP recovery, and the
   second takes in the end of the last read's. The read energy is again taken as the old bench
   took it: the read and the access before it each get an 11 ns slot.

5. Write margin, fault and crossings
====================================

The write_margin bench holds one row supply and 16 cells. Cell 0 stores the opposite data and
is written, while the other 15 already hold the written data, so a single cell fights the
header in assist. Each bitline is pulled by 2 kohm, BL to ground and BLB to VDD, and VSSC is
tied to ground. Besides the locked DC margin, the bench runs a complement write timed by the
write timer at the same corner, repeats it with 16 fixed mismatch seeds on the fighting cell
(the rest of the row stays nominal), and at ss and sf searches for the lowest word-line level
at which that timed write still lands. All figures below are schematic, from
``signoff sim signoff/passim.toml write_margin`` on 2026-12-25 (run folders
/tmp/runs/write/sim_ss_sf2 for ss and sf, /tmp/runs/write/sim_tt_ff_fs for tt, ff and fs).

5.1 Timed write against the write timer
   WR and ASSIST rise together. ASSIST falls at the TA tap and WR at the TW tap, and WL follows
   WR through copies of the predecode gate, the row gate and the WL driver. The flip time runs
   from WL at half swing to the crossing of Q and QB, and the timer pulse from the dummy WL rise
   to TW. The results at each corner, with the timer of the first cut, are listed in the table
   below.

   ====== ======== ======== =========== =========== ======== =======
   Corner VDDC     Flip,    Flip, worst Timer pulse Margin   Pulse
          low (V)  nominal  of 16 (ps)  (ps)        (ps)     / flip
                   (ps)
   ====== ======== ======== =========== =========== ======== =======
   tt     1.153    71.4     76.9        483.6       406.7    6.29
   ss     1.046    110.8    123.8       657.7       533.8    5.31
   ff     1.259    54.4     57.2        406.9       349.7    7.11
   sf     1.033    93.9     102.5       636.7       534.2    6.21
   fs     1.047    84.2     92.6        539.0       446.4    5.82
   ====== ======== ======== =========== =========== ======== =======

5.2 Pulsed and DC write margin
   The pulsed margin is the supply less the lowest WL level that still writes within the timer
   pulse, found by bisection to within 1.4 mV. The following table sets it beside the DC margin
   of the locked row, at each corner's own supply and temperature. The locked row (ss, 1.08 V,
   -40 C) reads 548.5 mV against the specification's 300 mV.

   ====== ========== ============ ============== ===============
   Corner DC margin  VDDC at the  Pulsed margin, Pulsed margin,
          (mV)       DC flip (V)  nominal (mV)   worst seed (mV)
   ====== ========== ============ ============== ===============
   ss     548.5      1.063        336.1          299.7 (seed 7)
   sf     525.7      1.067        438.5          395.4 (seed 7)
   ====== ========== ============ ============== ===============

5.3 The assist acts little in a timed write
   During the timed write VDDC falls by only 34 mV at ss and 47 mV at sf, because one fighting
   cell discharges the row's VDDC slowly and the flip is over in about 100 ps. The DC sweep
   lets VDDC settle, down to 0.79 V at the fs flip point, and so credits an assist that a real
   write never gets. The cell still writes at every corner on that small sag, but the pulsed margin
   of the worst of 16 samples at ss is 300 mV, against 549 mV for the DC row. No circuit was
   changed. A stronger write (wider access device or weaker pull-up) is the lever if the
   pulsed margin is to be held to a limit, because the header cannot lower VDDC much within
   100 ps. The charge-share capacitor on the header gate (section 8.9) lowers VDDC within about
   0.2 ns, after the flip, and the bench's figures at ss stay as they were: a worst flip of
   123.6 ps and a worst-seed pulsed margin of 282.2 mV (``signoff sim signoff/passim.toml
   write_margin --corner ss``, 27 December 2026).

5.4 Write pulse over five times the worst flip
   The timer pulse was 5.3 to 7.1 times the worst flip time over the five corners (table of 5.1),
   against the planned factor of 2. One assist delay gate was then removed from the timer (3.8):
   the write_margin bench at ss (2026-12-25, /tmp/runs/main/wm_ss) gives a 481.9 ps pulse
   against a 123.9 ps worst flip, a ratio of 3.9, and a pulsed margin of 282.2 mV for the worst
   seed. The project row write_pulse_ratio holds the ratio at 2 or more at every corner.

5.5 Timer taps measured on a power-up glitch
   write_margin bench at ss: the timer run reported TW 2.27 ns ahead of the dummy WL. While
   the periphery supply ramps when cold, the WR buffer glitches to about 0.4 V and the first
   rising edge of WR was taken there. The measures now count edges from 1.5 ns on.

5.6 Mismatch seed overridden by the sign-off header
   write_margin bench under signoff sim at ss: all 16 samples gave the same flip time. The
   sign-off header sets a seed option of its own, and ngspice keeps the first one that it
   reads. The bench's seed now stands ahead of the header include.

5.7 Write timer outside the bench's sign-off netlist
   The sign-off netlist of a command bench holds only the cells that its entry lists, and the
   write_margin entry first listed the bit cell and the row supply, so the bench read the
   timer's schematic from spice/ of the same checkout. The entry now lists passim_writetimer,
   and the bench stops when its netlist lacks the timer. The bench holds VSSC at ground, so
   the footer's rise during a write is not in these figures (the macro bench prints it).

5.8 Planted circuit fault
   The fault read_port_on_storage_node lands the first read stack's RL device on the storage
   node Q instead of the stack node RN1, a slip that turns the decoupled read into a 6T-style
   read. It is caught by the read SNM row, as shown in the following table (snm bench,
   ``signoff run signoff/passim.toml --only =spec --items=read_snm`` on a clean and on a
   patched copy, 2026-12-25, folders /tmp/runs/write/fault_clean and fault_planted).

   ====== ============ ==============
   Corner Clean (mV)   Planted (mV)
   ====== ============ ==============
   tt     422.1        169.1
   ss     483.1        232.4
   ff     341.7        81.0
   sf     402.8        157.6
   fs     432.0        171.7
   ====== ============ ==============

   ``signoff run --only faults`` was not used, because without the other checks in the same
   run it first reruns every specification row on a clean copy, whole-macro benches included.

5.9 Crossings
   ``make crossings`` runs the shortest bench of each block once, outside CI, at three
   crossings of the specification's ranges: ss at 1.32 V and -40 C, ss at 1.08 V and 105 C, and
   ff at 1.08 V and 105 C. The configured benches run through ``signoff sim`` with the supply and
   temperature set by ``--at`` and no mismatch samples, and the hand decks of the column and the
   write timer are rewritten to the crossing. No block uses a kit resistor or capacitor (every
   capacitor is an estimated wire load or a MOS device), so the crossing of passives against
   transistors does not apply. The sequencer was not run, because only the whole-macro benches
   hold it. The results of the run of 2026-12-25 (folder build/crossings) are given in the
   following table. Every row that applies was met and every hand deck read back without error.

   ================== ============= ============= ============= ==============
   Figure (bench)     ss 1.32 V     ss 1.08 V     ff 1.08 V     Limit
                      -40 C         105 C         105 C
   ================== ============= ============= ============= ==============
   read_snm (snm)     544.6 mV      418.1 mV      341.7 mV      250 mV min
   write_margin       670.6 mV      549.6 mV      616.7 mV      300 mV min
   pulsed margin,     462.5 mV      380.6 mV      not run       none
   worst seed
   flip, worst seed   74.6 ps       117.1 ps      78.1 ps       none
   timer pulse        434.5 ps      760.7 ps      532.1 ps      none
   decoder errors     0             0             0             0
   RD to RL (decoder) 252 ps        443 ps        288 ps        none
   split_normal       308.9 mV      252.3 mV      228.6 mV      90 mV min
   split TM ratio     60.4 %        54.0 %        58.4 %        50 to 75 %
   replica RL skew    -0.5 ps       -2.4 ps       -1.5 ps       20 ps
   RD to SE (split)   1.19 ns       2.34 ns       1.49 ns       none
   offset, nominal    0.11 mV       -0.11 mV      0.11 mV       none
   sleep switch leak  0.02 nA       3.5 nA        28.0 nA       60 nA max
   VDDP droop (sleep) 20.6 mV       37.2 mV       31.8 mV       none
   column errors      0             0             0             none
   column read delay  0.51 ns       0.94 ns       0.92 ns       none
   PRE to PDONE       0.91 ns       1.54 ns       0.98 ns       none
   (write timer)
   ================== ============= ============= ============= ==============

   The offset bench ran without mismatch, so its figure shows only that the search converged.
   The pulsed margin runs at ss and sf alone, so it has no figure at the ff crossing.

   The ss crossing at 1.08 V and 105 C is the slowest read seen. RD to SE takes 2.34 ns there
   against 1.95 ns at ss and 1.88 ns at sf (split bench, signoff sim, 2026-12-25, folder
   /tmp/runs/write/split_ss_sf), and its test-mode ratio of 54.0 % lies below the design target
   of 55 % though inside the row. The read access at this crossing needs the whole-macro bench,
   which was not run, so it stands open.

6. Retention
============

In retention the cell ground VSSC of the whole array rises on the cells' own leakage. The cell
ground footer holds a 16/0.13 um switch in 1 um fingers, on under VGOOD in normal operation,
and two diode-connected 0.15/0.13 um devices in series that set VSSC once the switch is off.
The switch lifts VSSC by 13.4 mV during a 16-cell complement write (vssc_write_mv, macro bench
at ss, run macro_ss_3 of 2026-12-25). The bitlines float in retention. The precharge devices
are 0.6/0.30 um with a 1.0/0.13 um equalising device, the header-gate pull-down of each row
supply is a stack of two 0.6/0.13 um devices, and the SL footer is 12/0.13 um.

6.1 Settled retention state
   The settled levels come from the array bench (array_retention, one second of retention) and
   the data retention voltage from scripts/drv.py (make drv), which lowers VDDC of one cell
   with the kit's mismatch models (30 samples, seeds 1 to 30, both stored values) at the
   settled VSSC and bitline level until the cell flips. The following table gives the levels,
   the worst retention voltage of the 30 samples and the margin of the settled cell supply
   over it (make drv, run drv_3 of 2026-12-25, which holds the array runs as well). No cell of
   the array lost its data in the array bench at any corner.

   ======  ========  ========  =============  =======  ==========
   Corner  VSSC (V)  VDDC (V)  VDDC-VSSC (V)  DRV (V)  Margin (V)
   ======  ========  ========  =============  =======  ==========
   ff      0.432     1.254     0.822          0.120    0.702
   tt      0.418     1.129     0.711          0.094    0.617
   ss      0.545     0.926     0.381          0.129    0.252
   sf      0.577     1.052     0.476          0.199    0.277
   fs      0.382     0.916     0.535          0.128    0.407
   ======  ========  ========  =============  =======  ==========

   The cold corners set the margin, because the diodes then need 0.5 V or more to carry the
   array's leakage, and sf sets the highest VSSC, because its fast PMOS leak into a slow
   footer. A third diode would raise VSSC at ff but leave less than 0.4 V across the cell at ss.

6.2 Retention leakage by domain
   Runs are named by their folder. The whole-macro figure is 0.955 nA a bit (244.4 nA) against
   the 1.0 nA limit (retention bench at ff, 1.32 V, 105 C, run ret_ff_3 of 2026-12-25, 40 us
   from the start state, every drift below 0.11 mV/us, no bit lost, read-back without error).
   The bench measures each domain as the current of its own supply branch in a bench copy of
   the macro top. The cells feed most of the bitline leakage through their access devices, so
   that part counts in the array row. The array bench splits it by path at the same corner
   (run array_ff_4).

   ==============================  ===========  ===========  ==========
   Domain                          Macro (nA)   Array (nA)   Plan (nA)
   ==============================  ===========  ===========  ==========
   Cells, row supplies, footer     142.7        141.9        115
   SL keepers and SL footers       16.2         15.4
   Precharge devices (33)          34.5         26.0
   Sleep switch                    29.2                      30
   Always-on control               21.8
   Total                           244.4        183.2        205
   ==============================  ===========  ===========  ==========

   In the array bench the cells return 67.5 nA through the footer (VSSC at 0.432 V), the write
   driver stacks sink 78.2 nA from the bitlines, which float at 0.106 V, and the header-mode
   networks take 22.1 nA. Of the plan's 60 nA for everything outside the array and the switch,
   the write driver stacks alone take 78 nA.

6.3 Data kept by corner
   The retention bench holds the stored words in retention for 40 us from its start state,
   wakes the macro with CLK running and reads four rows back. Every corner was run on
   2026-12-25 (runs ret_CORNER_2, before the equalising device was widened, and ff again in
   ret_ff_3 with the same levels). The cold corners drift by less than 1 mV/us at the end but
   are not settled (section 5.9), so their cell supply lies above the settled one of section
   5.1, which the retention voltage script covers.

   ======  ========  =============  =============  ======
   Corner  VSSC (V)  VDDC-VSSC (V)  Drift (mV/us)  Errors
   ======  ========  =============  =============  ======
   ff      0.431     0.822          0.10           0
   tt      0.470     0.644          0.49           0
   ss      0.329     0.509          0.71           0
   sf      0.576     0.476          0.11           0
   fs      0.367     0.515          0.62           0
   ======  ========  =============  =============  ======

6.4 Leakage attempts
   Every attempt was measured at ff, 1.32 V, 105 C on 2026-12-25.

   =====================================================  ==========  ==================
   Change                                                 nA a bit    Run
   =====================================================  ==========  ==================
   First-cut footer (32 um switch, 2 um fingers),          1.02 (a)    array_ff_base
   precharge 0.6/0.13 um
   Precharge 0.6/0.30 um, switch in 1 um fingers,          1.044       ret10_v1_ff (b)
   stacked header-gate pull-down
   Switch 16 um, SL footer 12 um                           0.954       ret_ff_2
   Equalising device 1.0/0.13 um                           0.955       ret_ff_3
   =====================================================  ==========  ==================

   (a) The array alone (261 nA), without the sleep switch and control. (b) Hand run of the
   retention bench with 10 us of retention.

6.5 The footer switch set VSSC at ff
   array bench at ff: the first-cut 32 um switch leaks 54 nA at 0.3 V with its gate low, more
   than the diodes carry, so it held VSSC at 0.387 V. The write lifted VSSC by only 5.9 mV at
   ss (run macro_ss_1), so the switch was halved to 16 um. It lifts VSSC by 10.3 mV (run
   macro_ss_2), 13.4 mV with the wider equalising device (run macro_ss_3), and lets VSSC settle
   at 0.432 V. Fingers of 1 um leak about 10 % less a micron than fingers of 2 um. A stack does
   not help at this drain voltage: two 64 um devices in series leak 42 nA at 0.3 V against
   54 nA for one 32 um device (hand sweep at ff).

6.6 A weaker precharge moved the bitline leakage into the cells
   array bench at ff: the 0.6/0.13 um precharge devices carried 116 nA into the floating
   bitlines and on into the off write driver stacks. With 0.6/0.30 um they carry 26 nA, but the
   array drew only 44 nA less, because the bitlines then float down to 0.106 V and the cells'
   access devices and read stacks feed the stacks instead. The stacks sink 2.4 nA a bitline at
   0.1 V, so the write driver, not the precharge, sets this leakage. Bitlines held at VDD in
   retention draw 535 nA in the same bench, because every off access device then passes the
   bitline's leakage into its low node, so they stay floating.
   The longer device slows the full restore after a write from 0.56 to 0.89 ns at fs, within
   the 1 ns target and the 1.21 ns of the precharge timer (precharge_restore bench, hand run at
   fs, 16 columns and the replica on PRE_N). A read restore of a 0.3 V swing then equalised the
   bitlines to 5 mV in 0.58 ns at fs, against 0.43 ns before and the 0.56 ns of the read restore
   timer (PRDONE). Wider precharge devices did not help, because the inv_2 that drives PRE_N
   slows (0.9/0.30 um gave 0.58 ns, 1.2/0.30 um 0.59 ns). A 1.0/0.13 um equalising device
   instead of 0.3/0.13 um brings it back to 0.43 ns and costs no retention leakage, because both
   bitlines float at the same level.

6.7 Header-gate pull-down leaked in retention
   array bench at ff: the 0.3/0.13 um pull-down of the header gate holds VDDC across it in
   retention and leaked 1.0 nA a row. Two 0.6/0.13 um devices in series pull down as hard and
   leak 0.47 nA (8.8 nA less over 16 rows).

6.8 The SL leakage is set by the SL footer
   The 16 off SL pull-downs lift the shared footer node to about 0.1 V, where the footer
   device conducts its full off current, so only the footer's width sets this leakage. 12 um
   instead of 24 um gives 15 nA instead of 28 nA, and changes the split at sf by 0.1 mV and RD to
   SE by 15 ps (split bench, runs split_sf_base and split_sf_2). The access time at ss moved
   from 3.946 to 3.972 ns (macro bench, runs macro_ss_1 and macro_ss_2), and to 3.976 ns with
   the wider equalising device (run macro_ss_3), with no error.

6.9 Bench notes
   retention bench at ff: with trtol 20 the wake-up stopped on a timestep too small at 40.005 us
   (run ret_ff_1). With the default truncation bound it completes, at about 10 minutes of CPU.
   The bench cannot settle the cold corners, which take about 0.1 s (array bench at ss), because
   ngspice's least step is 1e-11 of the step limit, and with a 20 ms limit the run stopped at
   1 ps (run ret1s_ff). The bench therefore starts every corner at the lowest settled cell supply
   (VDDC 0.86 VDD, VSSC 0.55 V, the ss state), and the array bench and the retention voltage
   script cover the settled cold state.
   array bench at ss: the first step failed on the SL footer node, held only by off devices.
   1e17 ohm from every node to ground (rshunt) lets it start, and changes no current by more
   than a femtoampere.

6.10 A forced write state overwrote a row at wake-up
   make wake-forced runs a deck outside CI that wakes the macro from the retention state with
   every sequencer flop held by switches in a write to row 10 (complement data, reset released)
   until VDDP reaches a quarter of VDD, and RET falling at once. At ss (run wake/ss, 25 December
   2026) WL10 rose to 0.88 V during the VDDP ramp, 8 cells of row 10 flipped and the read-back
   after wake-up had 16 errors. VGOOD held the sequencer reset from the start, but at -40 C and
   a VDDP of a few hundred millivolts the reset took until 9.9 ns (VDDP 0.94 V) to clear the
   write flop, while the word-line driver, an inverter on VDDP, followed VDDP from the start.
   The 0.5 um WL clamp on HOLD cannot hold against it. RD and WR now leave the sequencer through
   an and2_2 whose second input is VGOOD, which sits on the always-on supply, so a gate with one
   input firmly low holds RD and WR low at any VDDP. In the same deck at ss (run wake2/ss) WL
   stays below 9.5 mV, the write flop clears at 5.9 ns, VGOOD rises at 11.4 ns, no cell is
   lost and the read-back has no error. The gate adds one stage to RD and WR, which reaches the
   decoder and the dummy row alike, so the replica still tracks.

6.11 The widened replica precharge leaked from VDD
   The sign-off run of 25 December 2026 (folder /tmp/runs/main/full1) measured 1.006 nA a bit at
   ff, 1.32 V and 105 C, against 0.955 nA in section 6.2. The precharge domain had grown from
   34.5 to 45.3 nA. The replica precharge had been widened from 0.6 to 2 um for the read cycle
   (3.8), and in retention it leaked from VDD into the replica bitline's off load devices, which
   hold RBL near VSS, so it ran at its full off current. It is now fed from VDDP, which collapses
   in retention. The retention bench at ff, 1.32 V and 105 C (signoff sim, folder
   /tmp/runs/main/ret_ff_vddp) then gives 0.965 nA a bit, with 29.8 nA in the precharge domain,
   23.4 nA in the SL path, no bit lost and a read-back without error. The precharge level of RBL
   now follows VDDP, as the SE inverter's trip point already did.

7. Read energy and split
========================

The read energy is measured by supply branch with make energy. It runs a bench copy of the macro
top, with a zero-volt source in each block's supply branch, through two reads at tt and
integrates each branch over the window of the second read, in which every Q bit toggles. The
window is the one the macro bench uses for read_energy_pj. Every figure below comes from a run on
25 December 2026, in a run folder under /tmp/runs/energy unless build/energy is named. The
bench copy splits the column schematic into branches, so its table leaves out the wiring of the
drawn column, which the macro bench's figure holds (section 8.7).

7.1 Energy by branch
   The table gives the energy of one read by branch before and after the changes of 7.2 to 7.5.
   Both columns are make energy at tt in build/energy (folders energy_base and energy_iso2). The
   first ran on the sequencer with its access clock gate and the first-cut column.

   ======================  ============================  ======  ======
   Branch                  Block                         Before  After
   ======================  ============================  ======  ======
   vbr_seqp                sequencer                     1.214   1.259
   vbr_decp, vbr_drvp      decoder, row drivers          0.131   0.131
   vbr_arrayp              column periphery              3.534   1.866
   sense x16               sense amplifiers (in above)   2.937   1.412
   latch x16               output latches (in above)     0.597   0.454
   vbr_array               precharge on VDD              0.358   0.343
   vbr_row                 row supplies and cells        0.071   0.071
   vbr_dummyp, vbr_dummy   dummy decode row and SL       0.175   0.174
   vbr_replicap            SE path, dummy SA, DONE       0.426   0.421
   vbr_replica             replica precharge             0.143   0.101
   vbr_timerp              timers                        0.215   0.216
   VDD                     whole macro (pJ)              6.325   4.639
   ======================  ============================  ======  ======

   Read-back errors were zero in both runs. The 4 pJ row is not met. The blocks outside the
   column periphery and the replica draw 2.2 pJ, 1.3 pJ of it in the sequencer, so the column
   periphery and the replica would have to fit in 1.8 pJ against 2.4 pJ now.

7.2 Tail delay gate
   The kit delay gate that fires the wide tail drew 33 fJ of the amplifier's 196 fJ a read. A
   starved inverter pair with a 0.15/1.5 um pull-down gives 176 ps against the gate's 159 ps, for
   5 fJ.

7.3 Output latch
   The buffers ahead of the NAND latch and the buf_2 Q driver drew 49 fJ a read with Q toggling.
   Inverters ahead of a NOR latch keep equal loads on both amplifier outputs, and a buf_1 drives
   the pin's one flip-flop input, for 36 fJ. The replica's DONE path takes the same gate types (an
   inverter, two NOR gates and a buf_2), so DONE still follows Q.

7.4 Replica load
   The replica's ideal 50 fF capacitor became nine off 2 um NMOS drains, about 15 fF, whose
   junctions follow the bitline's own. The split bench gives these figures, one run a corner
   (folders split_CORNER_iso2).

   ======  ==========  ========  =======
   Corner  Split (mV)  TM ratio  RL skew
   ======  ==========  ========  =======
   tt      168.1       66.6 %    -0.7 ps
   ss      200.5       64.9 %    -0.1 ps
   ff      171.9       63.1 %    -1.2 ps
   sf      134.9       63.9 %    -1.3 ps
   fs      195.6       65.4 %    -0.7 ps
   ======  ==========  ========  =======

   The first cut gave 267 mV and 60.6 % at tt. A smaller load lowers the split further, but the
   ratio then rises toward 70 % at tt, because the SE path delay does not shrink with the load.

7.5 Test-mode proof passed in test mode
   tm_proof at tt with the changes of 7.2 to 7.4 (folder tm_proof_tt): the first read's split was
   178.8 mV and the applied shift 152.0 mV, and every read of the shifted column came back right
   (normal_errors 0, tm_errors 0). The amplifier did not decide at SE. The narrow tail integrates
   for about 200 ps while the cells keep separating the bitlines, so the amplifier saw the split
   at SE plus a growth g. The proof needs g below (0.85 - ratio) times the split, which is 33 mV
   now and was 63 mV with the first cut's 258 mV split and 60.6 % ratio, so the lower split, and
   not the delay change, broke it. In a bench of the amplifier alone, with the bitline separating
   at 0.25 mV/ps, the flip-point shift at a 179 mV split was 250 mV with the starved delay and 246
   mV with the first cut's delay gate (folder growth).

   PMOS devices between the bitlines and the input gates now turn off 40 ps after SE, through two
   small inverters. Turned off at SE itself they left 0.82 to 0.91 of the split after injection and
   kickback, for widths of 0.3 to 2 um, and tm_proof at tt gave one normal-mode error (folder
   tm_proof_tt_iso). With the 40 ps delay tm_proof at tt measured a 175.0 mV split, applied a 148.7
   mV shift and gave normal_errors 0 and tm_errors 2 (folder tm_proof_tt_iso2). The offset sigma
   fell from 8.9 mV (7.2 alone, folder offset_tt_c0) to 4.4 mV over 30 samples at tt (folder
   offset_tt_iso2), against 7.9 mV in the first cut. The likely reason is that the integration
   nodes pull the isolated gates down as they fall, which lowers the pair's overdrive and raises
   the first-phase gain. The noise estimate rose from 2.79 to 3.21 mV rms (sa_noise at tt, folder
   sa_noise_tt), with the isolation devices on at its bias point.

   The proof now runs on the extracted column. The bench script benches/tm_proof.py copies
   passim_column out of the netlist that it is given as passim_column_shifted and places it in
   column 0 of the bench copy of the array, and the other fifteen columns are the extracted
   column itself. The layout draws XMIN1 as two halves, and the gates of both move onto a node
   that VSHIFT holds below BLG. The script stops when the count of such devices differs from
   the fingers of XMIN1 in the schematic. The rest of the deck is still written by
   scripts/gen_benches.py. The run at tt (signoff sim signoff/passim.toml tm_proof --corner tt,
   folder /tmp/runs/tmproof/tt_extracted) gave the following figures.

   ==============  ======  ============================
   Figure          Value   Row
   ==============  ======  ============================
   split_mv        154.61  none
   shift_mv        131.42  none
   normal_errors   0       tm_proof_normal, met
   tm_errors       0       tm_proof_tm, not met (min 1)
   ==============  ======  ============================

   The shifted column read every word right in test mode as well. A hand copy of the run's deck
   with more measures (folder /tmp/runs/tmproof/diag) shows that SEISO crosses half supply
   0.34 ns after SE, and until then the cells keep separating the input gates. The table gives the
   reads in which BL is the high side, where the shift works against the read, in mV.

   ===  ======  ============  ======================  ===========
   Row  Mode    Split at SE   Gate split at SEISO     After shift
   ===  ======  ============  ======================  ===========
   0    normal  153.4         201.0                   69.6
   2    normal  138.1         190.2                   58.8
   0    TM      101.5         163.3                   31.9
   2    TM      89.4          155.3                   23.9
   ===  ======  ============  ======================  ===========

   In test mode the 131.4 mV shift exceeds the split at SE, but the gate split grows by 62 and
   66 mV before the isolation turns off, so the amplifier still sees the right sign. On the
   schematic SEISO rose 73 ps after SE (section 8.5) and the proof held. Section 8.8 gives the
   cause on the drawn amplifier and the repair.

7.6 Smaller amplifier devices raised the offset
   Before the isolation, input pairs of 1 um2 with latch NMOS of 0.5 um2 gave 12.5 mV sigma, and
   four of 30 samples fell outside the offset bench's 27 mV search range. Latch NMOS of 1 um2 with
   2 um2 inputs gave 11.6 mV. Without the delayed tail the amplifier resolved too slowly for the
   bench's 1 ns window (10.7 mV, four samples out of range). These were hand runs of the offset
   deck with the sign-off seeds 1 to 30 (folder sa).

7.7 Attempts at the 4 pJ row
   Four configurations were measured with the energy deck at tt. The second and third were not
   kept, because they leave the offset above its 9 mV target before the isolation, and the last
   is the design.

   =======  ==============================================  ===========  ==========
   Attempt  Change                                          Read energy  Offset
   =======  ==============================================  ===========  ==========
   1        7.2 to 7.4                                      5.33 pJ      8.9 mV
   2        1, with an input pair of 1 um2                  4.90 pJ      10.0 mV
   3        2, with reset devices of 0.3 um                 4.79 pJ      not run
   4        1, with the input isolation of 7.5              4.64 pJ      4.4 mV
   =======  ==============================================  ===========  ==========

   The isolation leaves room in the offset for smaller devices, but a smaller input pair also
   keeps less of the split behind the isolation devices (0.75 with a 1 um2 pair and 1 um2 latch
   NMOS, amplifier bench), which the proof does not allow.

8. Column layout
================

One full column is drawn by scripts/draw_column.py with gdstk (``make layout``, cell
passim_column in build/gds/passim_column.gds). Every device is drawn by layer at the size of its SPICE
block, and the kit gates of the write driver and the output latch as transistors of the kit's
own sizes. The column is 36.98 um wide and 97.79 um tall (3616 um2, against 7009 um2 for the
first drawing with one track per net). Its sign-off configuration signoff/passim_column.toml is
of kind analog and holds the column alone. It compares the layout with the column netlist less
its estimated wire load, which ``make layout`` writes to build/column/passim_column.sp with
scripts/gen_column.py. Figures of the first drawing come from runs on 25 December 2026 in
folders under /tmp/runs/column, and those of the compact drawing from runs of the same day in
folders under /tmp/runs/column2.

8.1 Floorplan
   The blocks are stacked from the output latch at the bottom to the precharge at the top, and
   the bitlines run up the full height on Metal5. Each periphery block holds, from its lower
   edge, a substrate tie, the NMOS field of Metal3 tracks, the NMOS row, the PMOS row, the PMOS
   field and the well ties. Every terminal of a periphery block climbs a Metal2 strap to the
   track of its net in its own field, and Metal4 lines join the fields.

   The bit cell is drawn by hand at a pitch of 2.80 um. It holds three rows across the column.
   The read row at the bottom is one Activ strip with BL, RL, the 1.4 um read device, SL, the
   second read device, RL and BLB. The middle row holds the access and pull-down devices
   between the same two bitline contacts, and the top row holds the two 1.0 um pull-ups in the
   cell's own well with its tie. The gate of each pull-down runs on in GatPoly to its pull-up
   and to its read device, so that each storage node needs one gate contact. Q reaches its gate
   between the two NMOS rows and QB above the pull-ups, and the two never cross. The read and
   source lines run below the read row and the word line beside the pull-ups, on Metal3 across
   the full width. The supply line runs on Metal3 between the middle and top rows across the cell
   only, and on Metal4 at the height of the pad row from there to either edge (section 8.9). BL
   and BLB drop from Metal5 onto pads between the read and supply lines, straight over their
   contacts, and VSSC and VSS drop onto pads of their own in the same band. Each cell has a
   substrate tie beside it under the VSS line. The following table gives the blocks as drawn.

   =================  ===========  ==========  ======  ======
   Block              Height (um)  Width (um)  Tracks  Wells
   =================  ===========  ==========  ======  ======
   Output latch       15.53        15.76       20      VDDP
   Sense amplifier    19.53        35.78       23      BL, BLB, VDDP
   Write driver       10.16        24.16       11      VDDP
   Bit cell (x16)     2.80         6.47        4       VDDCn
   Precharge          4.60         7.36        4       VDD
   =================  ===========  ==========  ======  ======

   Periphery blocks are 0.4 um apart and the precharge well 1.9 um above the last cell's well,
   so that wells of different nets keep 1.8 um of PWell between them. The cells' own wells are
   1.88 um apart. The bitline lines stand 4.46 um apart over the cells' bitline contacts and
   between the bitline terminals of the precharge, write driver and isolation devices. The two
   write devices stand side by side, each nearest its bitline line, with the bitline tracks
   next to the row. The word, read and source lines and VDDCn span the full width, so that
   columns can abut. All 75 ports are labelled in the top cell, VDDCn on Metal4 and the others
   on Metal3.

8.2 Sense amplifier
   The input pair, the latch NMOS and the latch PMOS are each split into two halves of half the
   width and placed A B B A in their row, so that each pair shares one centroid. Every latch
   PMOS half stands over the latch NMOS half of the same side, and each inverter of the SE path
   over its NMOS, so that their common nets join with one Metal2 strap across both rows and
   need no Metal4 line. OUTBL and OUTBLB, and SET and RESET in the latch, run on adjacent tracks
   of equal length with a free track on either side. BLG and BLBG run between X1 and X2 in the
   order X1, BLG, BLBG, X2 in the NMOS field and its mirror image in the PMOS field, with a free
   track between each two, so that each input sees its own side's X node at the same distance.
   In the PMOS field SEISO takes the track between BLBG and BLG (section 8.8).
   The Metal4 lines of X1 and X2 stand side by side, and those of BLG and BLBG one free line
   apart, each pair over the middle of its terminals. The output lines serve both the amplifier
   and the latch. The isolation devices sit in their own
   wells on BL and BLB at the left end of the PMOS row.

8.3 Latch-up ties
   The kit limits the distance from any N+ Activ in PWell to a substrate tie (LU.b) and from any
   P+ Activ in a well to a well tie (LU.a) to 20 um, and the extension of a tie's Activ beyond
   its last contact (LU.d, LU.d1) to 6 um. Every periphery NMOS row has a substrate tie along
   its full length and every periphery well its own tie along the well, both contacted every
   0.34 um. Each bit cell has a substrate tie of three contacts beside its NMOS rows and a well
   tie of one contact beside its pull-ups. The worst distances in the drawn column follow.

   ===============================  =========  ==========  =====
   Rule                             Ties       Worst (um)  Limit
   ===============================  =========  ==========  =====
   N+ Activ to substrate tie, LU.b  19         10.16       20
   P+ Activ to well tie, LU.a       22         7.82        20
   ===============================  =========  ==========  =====

8.4 Sign-off results
   The sign-off run final3 (``signoff run signoff/passim_column.toml``, two cores) passed DRC
   with the kit's KLayout decks on one thread each, matched 282 devices, 160 nets and 75 ports
   in LVS, extracted 677 fF of wiring (844 fF in the first drawing) and caught the planted
   fault in LVS. The configuration's own row is the larger bitline capacitance in the
   precharged read state with SE low (bench column_bitline), held to the 28.7 fF that the read
   timing was set for, which is the schematic device load of 16.7 fF plus the 12 fF wire
   estimate. The row is still missed. The following table gives it.

   ======  =======  ========  ======
   Corner  BL (fF)  BLB (fF)  Status
   ======  =======  ========  ======
   tt      39.71    41.67     missed
   ss      40.15    42.11     missed
   ff      38.63    40.55     missed
   ======  =======  ========  ======

   The load on BLB at tt splits into three parts. The devices alone give 17.7 fF (the bench
   with every wiring capacitor taken out, folder nocap, on the first compact drawing). The
   wiring of BLB itself adds 16.4 fF (34.1 fF with only the capacitors that touch BL or BLB,
   folder onlybl_pitch2). The wiring of BLBG, which the open isolation device joins to BLB,
   adds the last 7.6 fF. About 8.8 fF of the wiring on BLB is in the 16 cells, at 0.55 fF a
   cell (a three-cell extraction, folder unit). The other 7.6 fF is in the line through the
   periphery and in the periphery blocks, chiefly to VSS, SEISO, WR, PRE_N and VDD. The
   estimate of 28.7 fF leaves 12 fF for all the wiring, and the amplifier input alone takes
   7.6 fF of it.

   Each step of the compact drawing was a sign-off run with DRC clean and LVS matched. The
   offset is the systematic offset of a hand run of the offset deck at tt on the extracted
   column, with the search widened to 300 mV, 12 bisection steps and a 2 ns window, in folder
   offset_cell4 for run cell4 and likewise for the others. The following table gives the steps
   in order, with the bitline figure in fF at tt, ss and ff.

   ==========================================================  =======  =====  =====  =====  ===========
   Step                                                        Run      tt     ss     ff     Offset (mV)
   ==========================================================  =======  =====  =====  =====  ===========
   First drawing, one track per net                            base     63.07  63.67  61.85  -0.22
   Bit cell drawn by hand at 2.8 um pitch                      cell4    52.01  52.46  50.76  -0.37
   Write devices side by side, free track between the inputs   periph1  45.25  45.70  44.12  -20.00
   Bitlines on Metal5, 0.2 um wide                             narrow   43.84  44.29  42.72  -20.00
   Inputs between mirrored X1 and X2 tracks, bitline pads      sa2b     44.57  45.02  43.46  0.07
   Source and read lines below the read row                    cell6    44.07  44.52  42.96  -0.07
   Free track between BLB and PRE_N in the precharge           pre1     43.83  44.27  42.71  -0.07
   Block lines clear only of spine lines at their height       span3    42.81  43.25  41.69  1.54
   Input lines one free line apart                             pitch2   41.67  42.11  40.55  -0.22
   ==========================================================  =======  =====  =====  =====  ===========

   Six further attempts were run and not kept, because each moved the offset. BLG and BLBG on
   the tracks nearest the rows gave 40.31 fF at tt and -3.7 mV (folder sa1). The mirrored input
   tracks nearest the rows gave 41.53 fF and -10.6 mV, and raised OUTBL from 34 fF to 44 fF of
   wiring (folder sa4). The input lines one free line apart, while every block line still kept
   clear of every spine line, gave 43.58 fF and -3.0 mV (folder sa3). With the lines clear of
   spine lines only at their height and BLG left of BLBG, the figure was 42.75 fF and the
   offset 2.4 mV (folder span2). Two free tracks between each X node and its input in both
   fields gave 42.24 fF and 2.4 mV (folder wide1). BL and BLB on the amplifier's PMOS field
   tracks nearest the row gave 42.75 fF and 5.8 mV (folder sabl1).

   Two changes to the cell were tried on the three-cell extraction alone and not kept. A Metal4
   bitline line with no Metal4 pad gave 0.554 fF a cell against 0.548 fF on Metal5, and the
   bitline pads midway between the read and supply lines 0.541 fF against 0.548 fF.

8.5 Sense amplifier on the extracted column
   Hand runs at tt compare the extracted column with the column netlist. Times are from SE at
   half swing to the node at half swing, with the offset deck's input at 20 mV for the compact
   drawing (folder sepath_pitch2) and the deck's own search for the first two columns. A run of
   the same kind on the first drawing gave 221, 538 and 732 ps (folder sepath_base). The
   following table gives the result.

   ==================================  =========  =============  ===========
   Figure                              Schematic  First drawing  Compact
   ==================================  =========  =============  ===========
   SE to SEISO (ps)                    73         221            225
   SE to SEDLY (ps)                    242        538            540
   SE to OUTBL falling (ps)            422        732            776
   Systematic offset, 2 ns (mV)        -0.22      -0.22          -0.22
   ==================================  =========  =============  ===========

   The first two columns come from folders sa_schematic and sa_extracted under /tmp/runs/column,
   where both offsets fall in the same 0.15 mV step of the search. Within the deck's own 1 ns
   window the extracted amplifier does not resolve, and the deck reports the offset above its
   search range. The starved pull-down that sets the tail delay and the small isolation
   inverters drive 2.8 to 7.7 fF of wiring, which the schematic lacks, beside device loads of
   about 1 fF. The compact drawing leaves the SE path as it was. Its output falls 44 ps later,
   because the mirrored input tracks moved X1 and X2 apart. The offset of the compact drawing
   is that of run pitch2 in section 8.4. The offset deck now runs 2 ns a step, and drives SE
   through a buf_8 into 575 fF, the load of the other fifteen drawn columns and the line
   between them.

8.6 Design failures
   The following failures were met while drawing the column.

   LVS, run first. The layout had 183 nets against 160, and every PMOS body was a net of its
   own. The straps of the tie strips had no Via1 between the tie's Metal1 and the strap, so no
   well reached its net. A Via1 on each tie strap fixed it (run second, 207 devices and 75
   ports matched, DRC clean).

   DRC, run fifth. Sixteen M2.b errors came from the via stacks that join the cell substrate
   ties to VSS, whose 0.3 um Metal2 pads ended 0.20 um below the straps landing on the lowest
   track. Pads of 0.28 um and 0.52 um from tie to track fixed them. Two M3.d errors came from
   tracks with one via, 0.6 um long. Tracks of at least 0.75 um fixed them (run sixth, clean).

   Bitline load. The first extraction gave 257 fF on BL and 325 fF on BLB (column_bitline at
   tt after run second), 112 fF of it between the two bitlines, whose Metal4 lines and cell
   tracks ran side by side beyond the widest block. Moving BL left and BLB right of the cells,
   drawing each read port as one series stack, a free track beside the bitline tracks, the cell
   grounds over the pull-downs and Metal4 lines over their own terminals brought it to 59 and
   64 fF (after run sixth). BLG had carried 30 fF, because its Metal4 line stood right of all
   devices.

   Amplifier offset. With one-sided neighbours on the pair tracks (SE beside OUTBL and X2, VDDP
   beside X1), OUTBL coupled 2.34 fF to SE against 0.19 fF on OUTBLB, and X2 3.77 fF against
   0.49 fF on X1. The systematic offset was 21.9 mV in the 2 ns window (folder sa_one_sided).
   Pairs on adjacent tracks between free tracks brought it to -0.22 mV (folder sa_extracted).

   Amplifier speed. At first the SE path inverters had their NMOS and PMOS apart, with 15 and
   19 fF on SEISN and SEISO and 10 fF on SEDN, and neither SEISO nor SEDLY rose within 0.54 ns
   of SE (folder offx2). Stacking each PMOS over its NMOS brought SEISN and SEDN to 2.8 fF, with
   the times of section 8.5.

   Compact cell, DRC, run cell1. Sixteen Act.d errors came from the cell well ties of one
   contact, 0.09 um2 of Activ against 0.122 um2. Ties of 0.3 by 0.44 um fixed them, as a taller
   tie broke NW.e in the 0.92 um well (run cell2). Sixty-four pSD.i errors came from a pSD edge
   0.255 um from the pull-up gates against 0.30 um. A taller pSD fixed them (run cell3, clean).

   Amplifier offset after the periphery step, run periph1. The step cut the bitline figure by
   6.8 fF but set the offset to -20.0 mV. Its free track and free line between BLG and BLBG, in
   their old place beside X2 and TAIL, left BLG coupled 2.12 fF to X1 and X2 and 1.99 fF to
   TAIL, against 1.69 fF and 3.12 fF on BLBG. Putting the old arrangement back gave -5.2 mV
   (folder pad2), as the moved bitline and ground lines had shifted the input couplings a
   little, BLG to X2 from 0.45 fF to 0.62 fF among them. The mirrored order X1, BLG, BLBG, X2
   brought the offset to 0.07 mV (run sa2b).

   Bitline strap, DRC, run pad1. A bitline strap of the contact's own width left the read-row
   contact and the pad's Via1 without the 0.05 um Metal1 end enclosure (M1.c1, V1.c1). A wider
   piece of Metal1 at each of them fixed it (run pad2). In the same way the read line's Metal2
   pad first held its two vias with 0.045 um at the ends (M2.c1, V2.c1, run cell5), and 0.05 um
   fixed it (run cell6).

   Bitline lines in the amplifier, run pre1. The block lines of a pair kept three lines clear
   of every spine line, even of the bitline lines that end at the top of the amplifier. BLG and
   BLBG were pushed to 11.1 um, far right of their terminals at 2.9 to 8.5 um, and their tracks
   ran over the whole input pair. Keeping clear only of the spine lines at a line's own height
   put them at 5.8 um and cut 1.0 fF (run span3).

8.7 The drawn column in the macro
   The column now has its layout key in signoff/passim.toml, so every bench that holds it
   (macro, handshake, split, offset, retention and tm_proof) simulates its extraction,
   capacitance only, and ``make extract`` writes the same netlist for hand runs. The extracted
   netlist is flat, and a cell's node xcell5.q is named xcell5_q in it. The sign-off renames such
   probes only for a column instanced at the top of a probe's path, so the generated decks name
   the flat nodes themselves. The estimated wire loads of the column, the row drivers and the
   array went out with the layout key. The following table compares them with the extraction
   (column sign-off run col2).

   ======================  ==============  ==========================================
   Line                    Estimate (fF)   Extracted (fF)
   ======================  ==============  ==========================================
   Bitline (BLB)           12              16.5, and 8.0 on BLBG behind the isolation
   Word line of a row      10              258 (16 columns at 16.1)
   Read line of a row      10              159 (16 columns at 9.9, 7.8 of it to SL)
   Source line of a row    8               258 (16 columns at 16.1)
   SE                      20              365 in the columns
   ======================  ==============  ==========================================

   The amplifier sets the column's width of 36.98 um, against the cell's 6.47 um, and every row
   line and SE cross that width in each column. SE, PRE_N and WR also run between the columns,
   which are not drawn, so each takes an estimated 150 fF (15 pitches at the 0.27 fF/um of the
   extracted read line).

   The replica and the dummy row take their loads from the extraction. The replica bitline's
   wire is 24.5 fF (BLB and BLBG), and the dummy source line and dummy word line take 258 fF
   each. The dummy read line first took its 159 fF of wiring, which left RLD 48.0 ps behind
   RL at tt and 57.3 ps at sf (folders split_tt and split_sf under /tmp/runs/s7), because half
   of RL's wiring is to its own SL, which falls as RL rises. 100 fF gave -5.4 and -8.9 ps, and
   92 fF gives 0.5 and -2.5 ps (folders split_tt_b and split_sf_b). One more 2 um load device on
   the replica bitline set the split at sf to 113.1 mV.

   The first runs on the extracted column (hand runs of the macro deck at tt, folders e0 and e3
   under /tmp/runs/s7/exp, and the handshake bench at ss, folder hs_ss) showed where it lost
   time. The following table gives the read at tt against the clean-clone CI run on the schematic.

   ====================================  =========  =========
   Read at tt                            Schematic  Extracted
   ====================================  =========  =========
   CLK to RD (ns)                        0.56       0.61
   RD to SE (ns)                         1.09       1.80
   SE to OUTBL falling (ns)              not run    0.90
   OUTBL to Q (ns)                       not run    1.06
   Access time (ns)                      2.35       4.40
   Read energy (pJ)                      4.74       9.27
   Read cycle at ss (ns)                 6.38       8.39
   Write cycle at ss (ns)                6.08       7.19
   ====================================  =========  =========

   The replica now discharges its larger load, as the bitline does, and the split is kept, so
   RD to SE grows with the bitline capacitance of section 8.4. The energy follows the wiring
   that every read swings: SE, the amplifier's own nodes (X1 and X2 about 15 fF each, OUTBL and
   OUTBLB about 35 fF each, in every column), PRE_N, RL and SL.

   The following changes were made in turn, each run at one corner. The handshake runs and the
   tmdiag run named in this list ran at reltol 1e-3 (section 4.3), which moves
   their times by about 2 %.

   - Word-line and read-line drivers at inv_8, with the dummy row's and the write timer's copies,
     and a second replica precharge device gated from PRE on VDDP, since PRE_N turns slowly
     across the columns. The split rose to 127.0 mV at sf (folder split_sf_c), and the cycles at
     ss did not improve (8.47 and 7.27 ns, folder hs_ss_c).
   - Kit gates of the output latch at inv_2, nor2_2 and buf_2, and the isolation inverters of
     the amplifier at 0.6/0.3 and 1.0/0.5 um, drawn and matched in LVS (run col3). SEISO now
     rises 0.27 ns after SE against 0.34 ns (folder tmdiag). The offset sigma is 5.67 mV with a
     mean of -7.6 mV (folder offset_tt_d), against 5.55 mV and -1.1 mV before the change
     (folder offset_tt).
   - PRE_N driven by own devices with a stacked pull-down, 2.7 times the kit inv_2. The
     retention leakage stayed at 0.970 nA a bit at ff, 1.32 V and 105 C (folder ret_ff_pren),
     but the read cycle at ss stayed at 8.68 ns (folder hs_ss_e) and the read energy at tt rose
     to 10.17 pJ with the changes above (folder macro_tt_f), so the kit inv_2 is back.
   - The SE buffer at inv_4 and inv_16 for the 0.6 pF of SE. The test-mode proof had failed
     with the drawn amplifier (section 7.5): with the inverters above it still read every word
     right (split 180.8 mV, shift 153.7 mV, tm_errors 0, folder tm_tt_d), because the gate split
     grew by 55 mV between SE and SEISO (folder tmdiag). With the faster SE it gives
     normal_errors 0 and tm_errors 1 at a 172.1 mV split and 146.3 mV shift (folder tm_tt_g),
     and the split at sf is 124.8 mV with a TM ratio of 61.2 % (folder split_sf_g).

   Handshake errors at ss, run hs_ss_c. The reads clocked at the rise of RDY after a write never
   started, so Q kept the word before. The tap's window closed 8.2 ns after the write edge,
   RDY rose 7.27 ns after it, and the tap gates left no edge in between. The 10 ns bench clock
   left 18 % over the slowest cycle (8.47 ns), under the 20 % that the bench needs. The
   whole-macro bench clock is now 11 ns, and the handshake bench at ss has no error (folder
   hs_ss_d).

   The wider latch devices make the column 98.29 um tall (3635 um2), and LVS matches 207 devices
   once parallel fingers are merged, with 75 ports (run col3). The sign-off run of 25 December
   2026 on the extracted column (folder /tmp/runs/main/full3) gives the following figures.

   ======================  ======  ======  ======  ======  ======
   Figure                  tt      ss      ff      sf      fs
   ======================  ======  ======  ======  ======  ======
   Access time (ns)        4.18    7.17    3.23    5.89    5.15
   Read cycle (ns)         4.98    8.21    3.66    6.56    6.29
   Write cycle (ns)        4.21    6.84    3.02    5.44    5.39
   Split at SE (mV)        161.8   163.3   161.5   122.8   175.6
   TM ratio (%)            62.1    61.2    60.4    61.2    64.5
   ======================  ======  ======  ======  ======  ======

   Function, handshake, retention, decoder and test-mode proof rows are met at their corners,
   the offset sigma is 5.75 mV at tt and the read energy 10.05 pJ. The access time at ss, sf and
   fs and the read cycle at ss stay missed. The next step is a column drawn at a pitch near the
   cell's, with the amplifier folded, which shortens every row line and SE by the same factor.

8.8 Isolation that follows SE
   The test-mode proof failed on the drawn column. With its shift set from unshifted reference
   reads of the rows that it counts (section 7.5), the tm_proof deck at tt gave a 150.07 mV
   split, a 128.12 mV shift (85.4 %), normal_errors 0 and tm_errors 0 (``signoff sim
   signoff/passim.toml tm_proof --corner tt``, 26 December 2026). Hand copies of the deck that
   wrote out the amplifier's nodes showed the cause. SE rises slowly, as one inv_16 drives its
   0.6 pF from a VDDP that has sagged to 1.09 V, and the balanced minimum isolation inverters
   (PMOS/NMOS 0.6/0.3 um and 1.0/0.5 um) held SEISN high until SE reached about 0.9 V. SEISO
   crossed half supply 225 to 252 ps after SE, and until then the cell went on separating the
   input gates. In the shifted reads the gate split at SEISO was 33 to 47 mV above the split at
   SE (row 0 in test mode 157.8 against 112.7 mV, row 2 145.8 against 99.3 mV), so the
   amplifier read right.

   The first inverter now trips near the NMOS threshold (0.3/2 um), and the second pulls SEISO
   up through a 1 um PMOS against a 0.3 um NMOS. Once the isolation turns off early, the
   couplings into the floating gates count. From its old track beside SE, SEISO coupled 0.80 fF
   into BLG and 0.52 fF into BLBG, which gave the offset deck a systematic offset of -19.9 mV
   and put 2 of its 30 samples beyond the search range. Hand runs of the offset deck on the
   extraction of each placement of the SEISO track in the PMOS field gave the following
   systematic offsets.

   ==========================================  ================
   SEISO track                                 Systematic (mV)
   ==========================================  ================
   Nearest the row                             +11.3
   Fourth                                      +21.6
   Fifth                                       over +27
   Between BLBG and BLG                        -3.3
   Ninth                                       below -27
   Twelfth                                     -25.6
   Beside SE, as drawn before                  -19.9
   ==========================================  ================

   SEISO now runs between BLBG and BLG, and a free track between SE and VDDP keeps 3 fF a
   column off SE. The column keeps its 36.98 by 98.29 um, and its sign-off passes DRC and LVS
   (``signoff run signoff/passim_column.toml``, 27 December 2026).

   The following table gives the inverter sizes that were tried, in hand runs of the tm_proof
   deck at tt and the handshake deck at ss with the widths edited in the extracted netlist. The
   delay is from SE to SEISO at half swing in the macro at tt. The first four rows were run on
   the old track order, the others on the new one, the fifth without the free track beside SE.
   The write cycles were run with the replica's dummy amplifier sized as the column's, and the
   one in parentheses with the dummy described below.

   ======================  ===========  =========  =============  ======================
   Inverters, PMOS/NMOS    SE to SEISO  tm_errors  Write cycle,   Result
   (um)                    (ps)                    ss (ns)
   ======================  ===========  =========  =============  ======================
   0.6/0.3, 1.0/0.5        225 to 252   0          6.97           the fault
   0.3/1.5, 3.0/0.3        95 to 105    1          not run        not pursued
   0.3/2.0, 2.0/0.3        88 to 96     1          not run        not pursued
   0.3/3.0, 2.0/0.3        73 to 80     2          not run        offset, as above
   0.3/3.0, 2.0/0.3        not run      2          7.06           write cycle
   0.15/1.5, 1.0/0.3       not run      not run    7.00           write cycle
   0.6/4.0, 1.0/0.3        not run      not run    7.00           write cycle
   0.6/2.0, 1.0/0.5        not run      2          7.01           write cycle
   0.3/2.0, 1.0/0.3        103 to 114   2          7.01 (6.98)    kept
   ======================  ===========  =========  =============  ======================

   Every size that followed SE closely put the write cycle at ss at or over its 7 ns, against
   6.97 ns before. The handshake deck clocks that write 2.5 ns after the RDY of a read, and it
   started on a VDDP still recovering from the read, at 1.024 V against 1.032 V before. Two
   causes were measured. The replica's dummy amplifier, isolated like the others, decided
   later, so DONE and the end of the read came 0.3 ns later (read cycle 8.55 against 8.23 ns),
   and each amplifier drew about 8 fC more from VDDP in its decision. A VDDP decoupling of
   960 um2 in place of 800 um2 gave 7.03 ns, because the larger capacitance recovers more
   slowly through the same sleep switch, whose width the retention leakage row holds. The dummy
   amplifier now keeps its input devices on and has no isolation inverters (passim_dummysense
   in the replica), as RBL does not go on separating from a cell after SE. With it the write
   cycle at ss is 6.98 ns and the read cycle 8.03 ns.

   The following table compares the figures that moved, from ``signoff sim signoff/passim.toml
   BENCH --corner CORNER`` runs of one bench at one corner on 26 December 2026 (before, the
   offset from the sign-off run of 25 December 2026) and 27 December 2026 (after).

   =====================================  ==========  ==========  ===========================
   Figure                                 Before      After       Bench, corner
   =====================================  ==========  ==========  ===========================
   tm_errors                              0           2           tm_proof, tt
   Gain of the gate split over SE (mV)    not run     8.70        tm_proof, tt
   SE to SEISO (ps)                       225 to 252  103 to 114  tm_proof hand copy, tt
   Read access (ns)                       4.37        4.54        macro, tt
   Read access with the TM read (ns)      4.52        4.96        macro_tm, tt
   Read access (ns)                       7.14        7.23        macro, ss
   Read cycle (ns)                        8.23        8.03        handshake, ss
   Write cycle (ns)                       6.97        6.98        handshake, ss
   Read energy (pJ)                       10.17       10.35       macro, tt
   Offset sigma, 30 samples (mV)          5.75        7.15        offset, tt
   Offset mean (mV)                       -8.85       -1.01       offset, tt
   =====================================  ==========  ==========  ===========================

   An amplifier that decides on the split at SE, with its gates floating, resolves more slowly,
   most of all on the smaller split of a test-mode read, which now sets the macro_tm access at
   tt 38 ps inside its 5 ns. The offset samples fall from -18.0 to +11.7 mV. Two earlier
   extractions with the SEISO track or the inverter sizes moved gave 4.40 and 4.85 mV (offset
   bench at tt, 26 December 2026), so a sigma of 30 samples moves this much between
   extractions, and the 12 mV row holds on each.

   The noise bench holds SE at 0.46 VDD, where the new first inverter has already turned the
   isolation off, and it printed 118 mV rms from input gates that .noise saw with no gain. It
   now biases the replica's passim_dummysense, the same pair, tail and latch with the input
   devices held on, and gives 3.21 mV rms referred to the gates, as before (``signoff sim
   signoff/passim.toml sa_noise --corner tt``, 27 December 2026). The kT/C of the gates sampled
   at isolation is not in it.

8.9 Cell supply lifted by the word line
   The written row's VDDC rose above VDD in every write on the drawn column. The macro decks now
   hold two project rows on each written row (cell_supply_write and vddc_assist, and their _tm
   copies): the peak of VDDC less VSSC during its write, at most 1.6 V, the rating of the kit's lv
   devices between any two terminals, and the peak of VDDC over VDD while its WL and ASSIST are
   both high, at most 0. As first written, a write whose WL and ASSIST never overlapped gave -VDD
   and passed that row; it now gives VDD and fails it. On the drawing before this change they gave
   1.671 V and +494 mV at tt and 1.849 V and +554 mV at ff (macro bench; 1.663 V, +484 mV and 1.841
   V, +544 mV on macro_tm; ``signoff sim signoff/passim.toml BENCH --corner CORNER``, 27 December
   2026). At ff the header's drain to well junction was forward biased by the lift above VDD.

   The cause was the drawn WL line beside VDDC on Metal3 across the 36.98 um of the column:
   7.49 fF from WL0 to VDDC0 in one column, three quarters of VDDC0's 10.1 fF of wiring, or
   120 fF a row. While WL rose, the 0.6 um header was still on but could not hold VDDC, which
   rose about 0.19 V in 0.1 ns at tt. The header then entered diode mode with VDDC above VDD,
   and a diode-connected PMOS only sources current, so VDDC stayed up until the assist ended.

   Two changes were kept. In the layout, VDDC takes Metal3 only across the cell, from 3.3 um
   left of the cell's centre line to 0.56 um right of the VSS spine, and Via3 up to a Metal4
   line at the height of the pad row on either side, away from WL. The extraction gives 1.88 fF
   from WL0 to VDDC0, of 5.77 fF. A first route with the Metal4 line at the supply line's own
   height and the vias beside the VSSC and VSS spines gave 1.68 fF, but its Metal4 crossed under
   BL alone and added 1.0 fF to BL. With the left via 0.27 um from the BL climb, BL still took
   0.065 fF from each supply line, and at 0.77 um it takes 0.027 fF, 0.31 fF over the old
   drawing, and BLB none. The column keeps its size, DRC and LVS pass, and its bitline row moves
   from 42.39 to 42.41 fF at ss (``signoff run signoff/passim_column.toml``, 27 December 2026).
   In the circuit, a 40 fF MIM capacitor on the header gate HG takes a share of VDDC's charge
   when the row enters diode mode, through XMHGP, widened from 0.3 to 1 um so that the share
   is made within about 0.2 ns. HG sits at VSS while the header is on and follows VDDC in
   retention, so the capacitor leaks nothing there. The retention deck starts the header gates
   at the retention level of VDDC.

   The following table gives each attempt at the two rows, in hand copies of the macro deck at
   tt and ff cut after the first write (row 0) with the nodes written out, 27 December 2026.
   The lowest VDDC is the lowest while WL and ASSIST are both high.

   ===============================================  ============  ==========  =============
   Change                                           Peak over     Over VDD,   Lowest VDDC,
                                                    VSSC, tt /    tt / ff     tt / ff (V)
                                                    ff (V)        (mV)
   ===============================================  ============  ==========  =============
   Metal4 route alone                               1.40 / 1.54   210 / 231   1.216 / n.r.
   and 40 fF on HG, XMHGP 1 um (kept)               1.39 / 1.53   206 / 223   0.956 / 1.055
   and 80 fF on HG, XMHGP 1 um                      1.39 / 1.53   206 / 223   0.905 / 0.959
   and 60 fF, XMHGP 2 um, DN gate skewed early      1.38 / 1.50   183 / 189   0.892 / 0.997
   and 108 fF, XMHGP 2 um, DN gate skewed early     1.38 / 1.50   183 / 189   0.773 / 0.849
   ===============================================  ============  ==========  =============

   n.r.: not run. The Metal4 route alone was run at ff only as the whole macro deck (1.536 V,
   +231 mV, ``signoff sim``), and its lowest VDDC there was not written out.

   The skewed DN gate had 1.5 um NMOS and a 0.3 um PMOS on WL. With the Metal4 route alone VDDC
   stayed above VDD for the whole assist at tt and only came back to 1.216 V as ASSIST fell, so
   the assist did not lower the cell supply at all. With the capacitor it falls below VDD within
   about 0.2 ns of the word line and reaches 0.96 V at tt. The larger capacitors lower VDDC
   further but take it to 0.46 V (108 fF) at tt once the falling word line pulls it down too,
   and the faster switching moved the peak by 23 mV only, so neither was kept.
   With the kept capacitor VDDC dips to 0.70 V at tt as the word line falls, after ASSIST, and
   the header brings it back to within 20 mV of VDD by the rise of RDY.

   vddc_assist stays unmet, with its figures in signoff/pending. In every attempt VDDC is
   already 0.17 to 0.20 V over VDD when WL reaches half swing, while the header is still on.
   The charge share starts once the row's own WL has switched the header, and no circuit
   driven by that WL acts before then. What is left of the coupling is the 7.8 um of Metal3
   across the cell beside WL (about 1.5 fF) and the cell's own WL and VDDC wiring (about 0.4 fF);
   a column at the cell's pitch keeps the first. Routing VDDC through the cell on Metal2, away
   from WL, or starting the share from the row's write select ahead of WL are the levers left.

   The following table gives the figures of the kept design from ``signoff sim
   signoff/passim.toml BENCH --corner CORNER`` runs on 27 December 2026, against the runs before
   this change (section 8.8).

   =====================================  ==========  ==========  ===========================
   Figure                                 Before      After       Bench, corner
   =====================================  ==========  ==========  ===========================
   VDDC over VSSC in a write (V)          1.849       1.532       macro, ff
   VDDC over VDD in the assist (mV)       +554        +223        macro, ff
   VDDC over VSSC in a write (V)          1.671       1.394       macro, tt
   VDDC over VDD in the assist (mV)       +494        +206        macro, tt
   Read access (ns)                       4.54        4.55        macro, tt
   Read access with the TM read (ns)      4.96        4.99        macro_tm, tt
   Read access (ns)                       7.23        7.26        macro, ss
   Read cycle (ns)                        8.03        8.04        handshake, ss
   Read cycle after the raced edge (ns)   8.11        8.11        handshake_race, ss
   Write cycle (ns)                       6.98        6.95        handshake, ss
   Read energy (pJ)                       10.35       10.36       macro, tt
   Split at SE (mV)                       123.8       121.1       split, sf
   Split at SE (mV)                       164.2       135.0       split, ss
   Test-mode ratio (%)                    61.2        70.2        split, ss
   Model split error (%)                  3.66        8.87        model, ss
   Retention leakage per bit (nA)         0.961       0.965       retention, ff
   Write margin with assist (mV)          542.6       543.6       write_margin, ss
   Write pulse over the worst flip        2.49        2.50        write_margin, ss
   tm_proof least split (mV)              151.35      145.53      tm_proof, tt
   tm_errors                              2           2           tm_proof, tt
   =====================================  ==========  ==========  ===========================

   The read access moves by under 1 %. The row's read line now couples 0.38 fF into VDDC in a
   column, against 1.02 fF, so it lifts VDDC, and with it the read device's gate, less during a
   read, and the cell read current of the model bench's block run at tt falls from 10.09 to
   9.73 uA. The split and model figures at
   ss move most, because the split deck reads row 5 while the array is still powering up, with
   15 cells of the row undecided (section 12.7). With the larger XMHGP, VDDC of row 5 reaches
   VDD sooner after HOLD falls, and then falls to 0.96 V as those cells resolve in the read,
   against 1.05 V before (hand copies of the split deck at ss with the nodes written out); the
   cell read current there falls from 7.21 to 5.93 uA. Every row still holds. The write margin
   and the write pulse ratio come from the 25 December 2026 sign-off run before and a
   ``signoff sim`` run after; the retention leakage's before is from a ``signoff sim`` run of 27
   December 2026.

9. Sequencer through the stock flow
===================================

The sequencer in rtl/passim_sequencer.sv is placed and routed by the kit's stock
OpenROAD-flow-scripts Makefile for ihp-sg13g2, driven only by the variables in
flow/sequencer/config.mk. scripts/flow_sequencer.py runs the flow to the finished layout in
build/flow/sequencer, then times the routed design in OpenSTA at the slow and fast corners, one
corner loaded at a time, with a 5 % derate (early 0.95, late 1.05 on cells and nets). It prints
violations, setup_slack_ns and hold_slack_ns, which the sequencer_flow bench holds to the
specification's rows. `make flow` runs it by hand. The transistor benches keep their own Yosys
netlist from scripts/synth_sequencer.tcl.

9.1 Flow settings
   The variables that differ from the platform's defaults are given in the following table.

   ========================  ===============================  =======================================
   Variable                  Value                            Reason
   ========================  ===============================  =======================================
   SYNTH_HDL_FRONTEND        slang                            The RTL is SystemVerilog
   CORNERS                   slow fast                        Repair sees both corners in one session
   SLOW_LIB_FILES            platform, 1.08 V, 125 C          Platform default
   FAST_LIB_FILES            platform, 1.32 V, -40 C          Platform default
   HOLD_SLACK_MARGIN         0.1 ns                           Covers the 5 % derate of the STA
   SETUP_SLACK_MARGIN        0.1 ns                           Covers the 5 % derate of the STA
   CTS_CLUSTER_SIZE          8                                Liberty's fanout limit binds clocks too
   CTS_BUF_DISTANCE          100 um                           Root buffering under the same limit
   SKIP_CTS_REPAIR_TIMING    1                                Repair runs in POST_CTS_TCL instead
   POST_CTS_TCL              flow/sequencer/post_cts.tcl      SDC read again on the built tree
   MAKE_TRACKS               flow/sequencer/make_tracks.tcl   Metal1 to Metal5 at 0.48 by 0.42 um
   FASTROUTE_TCL             flow/sequencer/fastroute.tcl     Layer adjustment 0.3
   CORE_UTILIZATION          30 %                             Small block, short routes
   PLACE_DENSITY             0.60
   FILL_CELLS                sg13g2_fill_1, sg13g2_fill_2     No decap cells
   ========================  ===============================  =======================================

   The STA extracts the routed wires with the platform's OpenRCX rules and scales their R and C
   by 1.11 at slow and 0.89 at fast, so that the wires sit at the same end as the cells.

9.2 Constraints
   CLK is the only external clock, at 10 ns. A read or write cycle takes 5 to 8 ns from CLK to
   RDY at ss, and no edge is taken before RDY, so 10 ns bounds the cycle with margin and is the
   period of the whole-macro benches. The other constraints of flow/sequencer/constraint.sdc are
   listed in the following table.

   ======================================  ==========================================================
   Constraint                              Reason
   ======================================  ==========================================================
   Clocks done and dwl on DONE and DWL     They clock the end flags, once per access, from the core
   Virtual clock core                      Input reference of TA, TW, PRDONE, PDONE and VGOOD
   RESET_B to Q disabled on end flags      Cuts the self-reset loop of busy and the end flags
   Inputs 0.1 to 2.0 ns from CLK           A0 to A3, D0 to D15, RE, WE and TM, set up by the host
   2.5 ns from CLK to every output         CLK to RD is 0.93 ns at ss on transistors (3.8)
   2 ns between clk and done, dwl, core    Crossings that the handshake orders, kept bounded
   No hold or removal on those crossings   Each event follows the one it depends on by nanoseconds
   10 ns on the fall of the synchroniser   Reset assertion, with RD and WR gated by VGOOD directly
   ======================================  ==========================================================

   The loop is cut at the end flags because clearing a flag only releases busy's reset and PRE,
   and RDY, which gates the next access edge, waits for that release. No path is declared false
   outright. The RTL holds one busy flop, which drives five pins in the routed netlist, so no kept
   or duplicated copy of it is needed, and the flow added no buffer on it.

   OpenSTA leaves preset and clear arcs out by default, which would leave the fall of RD on DONE,
   of WR on TW, of ASSIST on TA and the clear of busy to PRE untimed. The STA therefore runs two
   passes at each corner, without and with those arcs, and reports the worse slack. In the second
   pass the timer also breaks the loop at the gate in front of busy's reset (net busy_reset_n),
   whatever arc the SDC disables, so the end flag's path into busy's reset is timed in the first
   pass only. The script fails if the timer cuts a loop anywhere else or if check_setup reports
   anything.

9.3 Results
   The flow and STA were run by `signoff sim signoff/passim.toml sequencer_flow --corner tt
   --out /tmp/runs/flow/a` (flow in build/flow/sequencer). Routing ended with no DRC violation and
   no antenna violation. The figures are given in the following table.

   ==============================  ==============  ==============
   Figure                          slow            fast
   ==============================  ==============  ==============
   Setup slack (ns)                0.700           1.603
   Hold slack (ns)                 0.135           0.109
   ==============================  ==============  ==============

   The worst setup path is CLK through the access clock gate, write_q and the RDY logic to RDY,
   against the 2.5 ns output bound. The bench prints violations = 0, setup_slack_ns = 0.6998 and
   hold_slack_ns = 0.1091. The STA logs list no slew, capacitance or fanout violation. The routed block holds 175 cells with 3170 um2 of cell area (58 % of
   the 5481 um2 core) on a die of 111.8 by 111.8 um, most of whose edge is the platform's power
   ring margin. The cells are listed in the following table. The flow and both STA corners took
   60 s of CPU on two threads.

   ================================================  =====
   Cells of the routed sequencer                     Count
   ================================================  =====
   Flops (sg13g2_dfrbpq_1)                           31
   Clock gate (sg13g2_lgcp_1)                        1
   Logic gates                                       15
   Inverters                                         5
   Tie cells                                         3
   Clock tree buffers (sg13g2_buf_4)                 19
   Port buffers (sg13g2_buf_1)                       54
   Buffers on long nets (sg13g2_buf_1)               3
   Hold delay cells (sg13g2_dlygate4sd3_1)           44
   Total                                             175
   ================================================  =====

   The hold delay cells sit on the synchronous inputs. The registers are clocked through the
   clock gate and two tree levels, about 0.7 ns after CLK at slow, while the host may change an
   input 0.1 ns after CLK.

   The flow removes the sg13g2_buf_8 after the clock gate and the sg13g2_buf_2 on RDY that the RTL
   instances. The clock tree replaces the first, and the flow's output buffer the second.

10. Failures met in the sequencer flow
======================================

10.1 Input ports not constrained
   The first SDC named the inputs as A[0-3] and D[0-9]*. OpenSTA read the brackets as bus
   indices and matched no port (STA-0366), so the flow repaired no input hold, and the STA found
   -0.49 ns of hold slack at slow from A0 to its register. The ports are now listed by name.

10.2 A tie cell matched a flop pattern
   A cut written on busy* matched the tiehi cell busy$_DFF_PN0__1 as well, and read_sdc stopped
   (STA-0431). Flop patterns in the SDC are filtered on the sg13g2_dfrbp cells.

10.3 Reset assertion against the 2 ns crossing bound
   With clear arcs timed, the fall of VGOOD reached RDY through two resets in series (the
   synchroniser, then write_q) in 2.17 ns at slow, against the 2 ns crossing bound, and a fall of
   the synchroniser's output launched from CLK missed the 2.5 ns output bound by 0.03 ns. That
   output never falls on a CLK edge, and the assertion has until VGOOD rises again. The fall
   through the synchroniser is now bound by one period.

10.4 Tool notes
   The stock flow sets every clock propagated, so the virtual clock core gives the warning
   STA-0450 in its logs. signoff validate rejects no_corners = true: it takes the reason as a
   string.

11. Sequencer bench and reset test
==================================

11.1 Core model
   The sequencer is checked in Icarus against a behavioural model of the analog core at its
   ports (model/passim_core_model.sv). The model holds the 16 words, decodes RL and WL from RD
   and WR a fixed delay later, discharges the replica once its precharge is off, fires SE after
   the replica time that the read path model (passim_read_model) gives for the registered TM,
   raises DONE from SE and drops it once PRE is back and the replica RL has fallen. The write
   timer, the two precharge timers and the sleep block's VGOOD are delays on their inputs,
   gated as in the circuit so that each tap falls at once with its source. Everything is
   event-driven, so the model runs in any Verilog simulator.

   A read returns the stored word only when the split from the read path model exceeds the
   amplifier offset and no hazard occurred. A read returns unknown data when the column
   precharge is still on as RL rises or comes back on before SE, when WR is high during the
   read, when the address or TMQ moves under an open RL, or when the bitlines were not restored
   for the previous access (a full swing after a write, a partial one after a read). A write
   stores unknown data when precharge is on while WL is high, when RD is high, when the address
   or data moves under WL, when ASSIST is still high as WL falls, or when WL is shorter than the
   flip time. Q goes unknown in retention, because the output latch sits on VDDP. The model's
   figures are set near the tt figures of the transistor benches, as listed in the following
   table. The split, the replica time and the SE path delay come from the read path model's
   default block figures, those of its tt run (169 mV in normal mode, 106 mV in test mode).

   ====================  ========  ===================================================
   Parameter             Value     Meaning
   ====================  ========  ===================================================
   T_DECODE              0.40 ns   RD or WR to the selected RL or WL, and to DWL
   T_RELEASE_BL          0.15 ns   PRE falling to the column precharge off
   T_RELEASE_RBL         0.05 ns   PRE falling to the replica precharge off
   T_DONE                0.25 ns   SE to DONE
   T_RBL_RESTORE         0.45 ns   PRE high and replica RL low to DONE falling
   OFFSET                35 mV     Six sigma of the measured amplifier offset
   T_RESTORE_READ        0.35 ns   Restore needed after a read
   T_RESTORE_WRITE       0.90 ns   Restore needed after a write
   T_PRDONE, T_PDONE     0.6, 1.2  PRE high to PRDONE and PDONE (ns)
   T_TA, T_TW            0.8, 1.2  WR to TA and TW (ns)
   T_FLIP                0.30 ns   Least WL pulse that writes a cell
   T_WAKE                20 ns     RET falling to VGOOD
   ====================  ========  ===================================================

11.2 Self-checking bench
   The bench (benches/sequencer_bench.sv, run by benches/sequencer_bench.py) drives CLK and
   the inputs as a controller would and judges every CLK edge from the ports alone. An edge
   that starts an access must load AQ, DQ and TMQ at once, raise the right strobe with ASSIST
   for a write, release precharge and drop RDY. An edge that starts nothing must leave every
   register as it was. An edge while RDY is settled low must be ignored, and one while RDY is
   settled high with a request must be taken. An edge that lands on the rise of RDY may go
   either way, as long as it is all or none, and the controller then holds its request for the
   next edge. Every read's Q is compared at the following rise of RDY with a reference copy of
   the memory. RD and WR never overlap, RDY rises only with RD, WR and DONE low and PRE high,
   never in retention and never before the second CLK edge after VGOOD, and no output is
   unknown once the sequencer is out of reset.

   The directed part writes every word, reads it in both modes, writes with RE and WE both
   high, runs back-to-back accesses clocked at and just after the rise of RDY, and enters and
   leaves retention. The random part (seed 1, 10000 accesses) mixes writes, reads and TM reads
   over random addresses and data, CLK high and low times of 0.2 to 5 ns, up to three stray
   edges with random inputs during each access, idle edges and retention entries of 10 to
   80 ns with CLK and requests running, each followed by a read-back of all 16 words. RET falls
   at a random phase of CLK. The bench runs twice, around the RTL and around the synthesised
   netlist on the kit's cell models, and the row's figure is the sum of both runs' failures.
   The following table gives the counts of the RTL run (folder
   /tmp/runs/main/m_sequencer_bench3, after the core model took the read path model's SE path
   delay and default figures). The netlist run gives the same counts.

   ====================================  ========
   Count                                 Value
   ====================================  ========
   Reads in normal mode                  6647
   Reads in test mode                    2030
   Writes                                3769
   Reads checked against the reference   8677
   CLK edges                             17396
   Edges while busy, ignored             2207
   Edges in reset or retention           2414
   Edges at the rise of RDY (all taken)  240
   Idle edges without a request          329
   Retention entries                     178
   Words read back after retention       2848
   Failures, RTL and netlist             0 and 0
   ====================================  ========

   The RTL has no delays and the kit's cell models carry none in Icarus, so the bench cannot
   see a race that rests on gate delay. The flop that closes the clock gate ahead of the clock
   buffer (taken) is one: with it removed, the bench still finds no failure. Nor can the bench
   show the VGOOD term in the RD and WR gates, which matters only for a flop that powers up set,
   because every strobe flop is already reset while VGOOD is low. On transistors, the handshake
   bench's stray edge 0.6 ns after a write edge exercises the first, and the forced-state
   wake-up run the second.

   The following table gives the failures that the bench found in hand-made copies of the RTL
   with one slip each (seed 1, 10000 accesses, folder /tmp/runs/seqbench/mutants). None of them
   is a planted fault of the sign-off.

   ==========================================================  ========
   Slip in the RTL                                             Failures
   ==========================================================  ========
   RDY waits for the short restore timer after a write too     132
   RDY does not wait for DONE to fall                          37460
   TMQ registered on a write                                   1875
   Read wins over write when RE and WE are both high           254
   Reset synchroniser of one flop                              357
   Precharge returns at TW, before the dummy word line falls   8666
   Clock gate closed only by busy (taken removed)              0
   RD not gated by VGOOD                                       0
   ==========================================================  ========

11.3 Planted logic fault
   The fault precharge_after_rd (tests/faults/precharge_after_rd.patch) releases precharge from
   a flop on the fall of the access clock instead of from busy on the access edge, so
   precharge is released after RD or WR rises. Column precharge is then on as RL or WL rises,
   and the model returns unknown data for the read or stores it for the write. When an access
   ends while CLK is still high, the flop is released by the fall of CLK after busy has
   cleared, precharge turns off with the sequencer idle, and RDY never rises again, because it
   waits for the restore timer. On a copy of the project with the patch applied and the netlist
   rebuilt (make sequencer), the bench gives 55480 failures on the RTL and 55480 on the
   netlist, against none on a clean copy (folder /tmp/runs/seqbench/fault_hand). The failures
   are precharge still on after the access edge, reads that return unknown or stale data, and
   RDY that does not return. An earlier sign-off fault run, with the bench on the RTL alone,
   reported the row failed at 55309.

11.4 Reset test
   The reset test (benches/sequencer_reset.sv, run by benches/sequencer_reset.py) simulates the
   synthesised netlist (build/rtl/passim_sequencer_syn.v) on the kit's cell models with the core
   model around it. The script finds every flop and latch in the netlist, as the instances of
   kit cells built on the kit's flop and latch primitives, 31 flops and the clock gate latch.
   Every one of them starts the run unknown, with RET high. While RET stays high and CLK runs,
   the timing-check notifier of each is toggled four times, at both CLK levels. The kit's flop
   primitive then goes unknown again unless its reset holds it, while its latch primitive keeps
   its state, so the latch is unknown only from the start. RET is then released with CLK
   running, and after VGOOD and four more CLK edges every one of the 26 outputs is checked. The test gives
   unknown_outputs = 0 (folder /tmp/runs/seqbench/sim_reset3). On a small netlist whose TMQ
   flop has its reset tied off (tests/cases/sequencer_no_reset.v) it gives exactly one unknown
   output, TMQ, which a pytest test requires.

11.5 Runs
   The following runs were made for this section. The full sign-off (signoff run, whole) was
   not run. A sign-off run of the faults group was stopped while it ran the clean copy of every
   row at -j 1, after it had reported the planted fault's row failed.

   ============================================================  ======================  ========================
   Command                                                       Result                  Folder
   ============================================================  ======================  ========================
   signoff sim signoff/passim.toml sequencer_bench --corner tt   failures = 0            sim_bench2
   signoff sim signoff/passim.toml sequencer_reset --corner tt   unknown_outputs = 0     sim_reset3
   Bench on a clean copy after make sequencer                    failures = 0            fault_hand/clean
   Bench on a patched copy after make sequencer                  failures = 110960       fault_hand/patched
   python3 benches/sequencer_reset.py, no-reset case netlist     unknown_outputs = 1     reset_case
   python -m pytest -q tests                                     all passed              none
   ============================================================  ======================  ========================

   Folders are under /tmp/runs/seqbench. After the core model took the read path model's own
   SE path delay in place of a 0.30 ns figure of its own, the bench was run again (folder
   /tmp/runs/main/m_sequencer_bench2, failures = 0) and on a patched copy (folder
   /tmp/work/faultcopy, failures = 111316). With the read path model's defaults set to the model
   bench's tt run of section 12, it was run once more (folder /tmp/runs/main/m_sequencer_bench3,
   failures = 0).

11.6 Design failures
   Wake-up on a CLK edge. The bench first failed 376 times on the netlist and never on the RTL,
   each time with RDY still low two CLK edges after a wake from retention. The bench released
   RET in step with CLK, so VGOOD rose exactly on a CLK edge, 20 ns later. The RTL took that
   edge into the synchroniser and the kit's flop model did not, which is a recovery race and not
   a fault of either. RET now falls at a random phase of CLK, and both views pass.

   Escaped instance names. The first reset test passed a hierarchical path with an escaped
   instance name through a macro, whose expansion dropped the space that ends the escaped name,
   so the path did not elaborate. The script now writes each line in full.

12. Read path model
===================

The real-number model (module passim_read_model in model/passim_model.sv) gives the split at SE
in normal mode and in TM and the access time from block parameters. It holds no continuous
time. Each quantity is evaluated once per access in the units fF, uA, V and ns:

- t_replica = C_RBL (VDD - V_TRIP) / (N I_REPLICA), with N = N_NORMAL or N_TM
- split = I_CELL (t_replica + T_FIX - T_SKEW) / C_BL, with T_FIX_TM in place of T_FIX in TM
- access = T_INPUT + T_DECODE - T_SKEW + T_TURN_ON + t_replica + T_FIX + T_SENSE + T_OUTPUT

A read stack conducts only once its source line has fallen. The selected row's SL carries the
wiring of 16 columns and is lifted by its own RL edge through the row's wiring (to 1.55 V at tt
in the path run below), so it falls later after its RL than the dummy row's SLD after RLD, by
0.11 ns at ff to 0.27 ns at ss. T_SKEW and T_DECODE are therefore taken at the falls of SL and
SLD at VDD/2, and both stacks are taken to need the same T_TURN_ON after that fall to reach
their current. T_TURN_ON cancels in the split
and enters only the access time. The RL skew that the split bench holds within 20 ps is printed
beside T_SKEW for comparison.

12.1 Model bench
   The command bench ``model`` (benches/model.py, measurements in passim/model.py) takes the
   corner's header and block netlist, with the extracted column, and runs three block decks
   and the split deck's own text at that corner, two ngspice runs at a time with one thread
   each. The model then runs in Icarus (iverilog -g2012) from a testbench that the script
   writes into the run folder with every parameter passed in. The bench prints
   split_error_pct, the model's normal-mode split against the transistors' in percent, with the
   TM error, the model's splits and access time, the transistor splits and every parameter.
   The runs are listed below.

   ==========================  ==============================================================
   Run                         Blocks and what is taken from it
   ==========================  ==============================================================
   benches/model_blocks.sp     Extracted column on row 5 with its row driver and row supply,
                               replica with its dummy row and a copy of one of its stacks,
                               sleep block and footer. RBL and the stack's drain are forced to
                               held levels with RLD high, in normal mode and in TM, and then
                               ramped slowly. Gives N_NORMAL and N_TM as the replica's current
                               over one stack's, each averaged over RBL's swing to the trip
                               point, V_TRIP where the SE inverter's output equals its input,
                               and the charge that one column takes on RL5, SE and PRE_N,
                               which is printed.
   benches/model_path.sp       Decoder, 16 row drivers and row supplies, dummy row, replica,
                               sleep block, footer and the 16 extracted columns with the
                               array's estimated wire between them. Column 0's SL5 passes a
                               zero-volt source. One normal read at 16 ns, with RD held high
                               until the run ends 6.5 ns later. Gives I_CELL and C_BL from the
                               charge through column 0's SL5 over the split's last 90 %
                               before SE, the replica's current and C_RBL from the charge
                               through SLD over RBL's swing to the trip point, T_FIX, T_SKEW,
                               T_TURN_ON, T_DECODE, T_SENSE and T_OUTPUT.
   benches/model_sequencer.sp  Sequencer with the decoder and a dummy row on RD. Gives T_INPUT,
                               CLK to RD at VDD/2.
   benches/split.sp            The transistor split, its own text with the corner's models,
                               blocks and supply. The bench adds measures of T_FIX_TM, SE at
                               VDD/2 less RBL at V_TRIP in the deck's TM read.
   ==========================  ==============================================================

   I_REPLICA is the path run's replica current over N_NORMAL, so a slip in the replica enable
   moves N_NORMAL in the forced run and leaves I_REPLICA and C_RBL within 7 % of their values.
   The block run and the sequencer run go first, side by side, because the split run measures
   T_FIX_TM at the block run's V_TRIP. The path run and the split run follow, side by side.
   Section 12.7 gives the CPU time of each run.

12.2 Parameters by corner
   The model bench's runs of 26 December 2026 at each corner (``signoff sim
   signoff/passim.toml model --corner X``, the runs after the change of section 12.7) give
   these parameters. VDD is RBL's precharge level at the start of the read.

   ===============  ======  ======  ======  ======  ======
   Parameter        tt      ss      ff      sf      fs
   ===============  ======  ======  ======  ======  ======
   VDD (V)          1.193   1.064   1.311   1.055   1.071
   V_TRIP (V)       0.533   0.425   0.591   0.506   0.435
   I_CELL (uA)      10.10   7.21    11.84   5.34    10.23
   C_BL (fF)        49.60   49.59   51.46   49.61   49.24
   I_REPLICA (uA)   10.11   6.96    11.81   5.54    9.98
   C_RBL (fF)       67.94   65.57   70.59   68.05   67.23
   N_NORMAL         7.98    7.97    8.00    7.97    7.98
   N_TM             15.96   15.96   16.00   15.96   15.97
   T_FIX (ns)       0.437   0.679   0.306   0.547   0.559
   T_FIX_TM (ns)    0.398   0.598   0.282   0.481   0.513
   T_SKEW (ns)      0.162   0.272   0.113   0.217   0.206
   T_TURN_ON (ns)   0.161   0.269   0.136   0.274   0.172
   T_INPUT (ns)     0.531   0.909   0.376   0.655   0.696
   T_DECODE (ns)    0.666   1.097   0.493   0.906   0.846
   T_SENSE (ns)     0.844   1.336   0.653   1.222   0.946
   T_OUTPUT (ns)    0.942   1.733   0.673   1.260   1.342
   ===============  ======  ======  ======  ======  ======

12.3 Agreement with the transistors
   The row model_split holds split_error_pct to 15 % at every corner. The same runs give the
   following splits in mV, their errors, the model's access time and the RL skew of the path
   run.

   ======  =====  ==========  =========  ========  =============  ============  ===========  ============
   Corner  Model  Transistor  Error (%)  TM model  TM transistor  TM error (%)  Access (ns)  RL skew (ps)
   ======  =====  ==========  =========  ========  =============  ============  ===========  ============
   tt      169.1  161.8       4.51       104.6     100.4          4.16          3.98         -0.1
   ss      169.0  163.3       3.49       102.2     99.9           2.34          6.51         -1.6
   ff      168.1  161.5       4.03       100.6     97.5           3.22          3.06         0.4
   sf      126.6  122.8       3.04       73.9      75.2           1.74          5.49         -2.1
   fs      185.0  175.6       5.32       119.5     113.3          5.52          4.89         -0.3
   ======  =====  ==========  =========  ========  =============  ============  ===========  ============

   The model is 3 to 5.3 % above the transistors in normal mode. In TM it lies 1.7 % under
   them at sf and 2.3 to 5.5 % above them at the other corners. Its access time lies 4.8 %
   under the macro bench's at tt (4.18 ns) and 9.3 % under at ss (7.17 ns). T_INPUT is taken
   from the sequencer alone, from the bench's CLK buffer to RD. Neither gap was traced
   further, and no row judges the TM split or the access time of the model.

12.4 Replica enable fault
   The planted fault replica_enable_all puts the gates of the eight TM stacks' driver devices on
   VDD in place of TMQ, so normal mode enables all 16 stacks. Its sign-off entry reruns the
   split bench, whose split_normal row must fail. The model bench was run once on a patched copy
   at sf (folder /tmp/runs/main/model_sf_fault, copy in /tmp/work/replicacopy) against the
   unpatched run model_sf_a.

   =====================  =========  =======
   Figure at sf           Unpatched  Patched
   =====================  =========  =======
   N_NORMAL               7.97       15.98
   I_REPLICA (uA)         5.54       5.19
   C_RBL (fF)             68.05      70.68
   T_FIX (ns)             0.547      0.483
   Model split (mV)       126.6      74.1
   Transistor split (mV)  122.8      72.4
   split_error_pct        3.04       2.37
   =====================  =========  =======

   The model's split falls with the transistors' because N_NORMAL doubles. The sign-off's fault
   check (``signoff run signoff/passim.toml --only faults -j 2``, folder
   /tmp/runs/model/faults_a, with the earlier bench of section 12.5) ran the split bench on its
   patched copy at every corner, with the following normal splits in mV against the 90 mV of
   split_normal. The split bench itself did not change since.

   ======  =========  =======
   Corner  Unpatched  Patched
   ======  =========  =======
   tt      161.8      99.0
   ss      163.3      99.8
   ff      161.5      96.9
   sf      122.8      72.4
   fs      175.6      110.9
   ======  =========  =======

   The row fails at sf under the patch. The same check also starts a clean run of the whole
   specification, with the macro bench first, which was stopped after a few seconds to keep
   within two cores, so the check itself ended in an error and gave no verdict.

12.5 Design failures and attempts
   Transistor split at the wrong supply, run ss_a. The split deck's own ``.param vdd=1.2``
   followed the corner header and won, so the transistor split at ss ran at 1.2 V and gave
   174.3 mV against 163.3 mV. The bench now drops that line from the deck's text.

   Q held its value at ss, run ss_a. The path run copied the split bench's 3 ns RD pulse, and at
   ss PRE returned before the amplifier had decided, so Q0 moved only on the next read and
   T_OUTPUT read 11.1 ns. RD now stays high for 6 ns, and a Q0 edge later than 3 ns after the
   decision fails the bench.

   Currents and capacitances from forced lines, runs tt_b to fs_b. The first bench forced BLB
   and RBL to held levels and ramps with RL and RLD high and took the currents at the held
   levels and the capacitances from the ramp charge less the held current. The model's split
   came out high at every corner: 10.4 % at tt, 15.1 % at ss (a miss), 13.3 % at ff, and after
   the fix below 13.9 % at sf and 8.7 % at fs. Two causes were found. The first held level ended
   1 ns after RD, before SLD had fallen at ss, so the top level carried 0.3 uA in place of about
   60 uA and dragged the replica's mean current down. RL and RLD now rise 2.5 ns before the
   first level ends. The second is the bitline's current over its capacitance, which the forced
   column put 18 % above the path run at tt (10.34 uA and 42.8 fF against 9.73 uA and 47.9 fF).
   VDDP, and the row lines with it, sags to 1.16 V under a read in the path run but not in the
   forced run. A free fall of BLB in the forced run gave 45.5 fF (folder exp_free) where the ramp
   gave 42.8 fF, so the ramp's charge less the held current also reads low. The currents and
   capacitances of the cell and the replica are now taken from the path run, and the forced run
   keeps the stack counts and the trip point, which are ratios and a level.

   Replica capacitance with RLD low. C_RBL from a ramp with the stacks' access devices off read
   63.2 fF at tt, against 65.5 fF with RLD high and 68.2 fF from the free discharge, because
   the open access devices add the stack nodes of all 16 stacks to RBL. The model's first
   default of 110 fF was an estimate. Its defaults are now the tt figures of section 12.2.

   Fifteen columns as stand-ins, runs tt_c to fs_c and tt_d. The first path run drew one column
   and stood for the other fifteen with capacitors on RL5, SE and PRE_N, sized from the charge
   that one column takes in the block run, and a current-controlled source that drew fifteen
   times the column's SL5 current through the row supply. An ideal source standing for
   blocks of the macro is not acceptable in a bench that the sign-off judges, and the
   capacitor on RL5 was slower than the drawn row, so RL5 trailed RLD by 49 to 101 ps where the
   split bench holds them within 3 ps. The errors were 0.40 to 1.37 % in normal mode and 6.25 to
   7.48 % low in TM. The path run now holds all 16 extracted columns, which brings the RL skew
   to the split bench's figures, costs about 110 s of CPU a corner more, and gives the errors
   of section 12.3.

   CPU time not read, clean-clone CI run of 26 December 2026. The CPU listing of the sign-off
   could not read the model bench at any corner, because the path and sequencer runs printed no
   time. Both now end with rusage, as the block run does, and the listing read 269 s for a
   rerun at tt (folder /tmp/runs/main/model_tt_b, split_error_pct unchanged at 4.51 %). The
   logic benches run no ngspice and stay listed as not read.

12.6 Test-mode screening
   ``make screening`` (scripts/screening.py with benches/screening.sv) draws columns from the
   read path model at every corner, each with one amplifier offset and 16 cell read currents,
   and counts the columns that fail a checkerboard and its inverse in normal mode and in TM.
   The offset is drawn from the 30 samples of the offset bench at tt, on the extracted column
   (mean -1.01 mV, sigma 7.15 mV, ``signoff sim signoff/passim.toml offset --corner tt``, 27
   December 2026). The cell current is drawn from 200 mismatch copies of the bit cell at tt,
   whose read stacks carried 11.74 uA with a sigma of 3.64 % (BL 75 mV under VDD, SL at VSS).
   The split of the weakest of the 16 cells is the corner's split scaled by its current, as the
   model's split is linear in I_CELL. The tester reads at tt in both modes. An escape is a column
   that passes the tester and fails a normal read at some corner, an overkill one that fails the
   tester and reads right at every corner.

   The record of 27 December 2026 (1,000,000 columns, on the model runs of the same day at each
   corner) found no failing column in either mode at any corner, so no escape and no overkill.
   The following table gives the splits that the draws used and the distance of the TM split
   from the offset's worse tail.

   ======  ================  ============  =======================
   Corner  Normal (mV)       TM (mV)       TM margin (sigma)
   ======  ================  ============  =======================
   tt      163.8             101.7         14.1
   ss      147.0             88.8          12.3
   ff      164.3             99.1          13.7
   sf      124.8             73.1          10.1
   fs      179.4             116.0         16.1
   ======  ================  ============  =======================

   The TM split at tt (101.7 mV) lies below the normal split at the worst corner (124.8 mV at
   sf), so the tester's TM read is stricter than any normal read in the field, and a column
   that passes it cannot fail in normal mode while its offset and cell currents stay as drawn.
   No escape was found in 10^6 columns. The record takes each decision on the split at SE. On
   transistors the gate split still grows by up to 10.9 mV after SE before the isolation is off
   (tm_proof at tt, 27 December 2026, section 8.8), which the record leaves out, as it leaves out the offset's
   change with corner (4.63 mV sigma at ff, 1.32 V and 105 C, on the schematic column), the
   replica's own mismatch, which moves the split of all 16 columns together, and noise.

12.7 CPU time
   The model bench took 414 to 482 s of CPU a corner in the clean-clone CI run of 26 December
   2026. Hand runs of the path and split decks at ss on the same day, stopped every nanosecond
   to print the analysis time, put about 30 % of each run in the 16 ns of power-up, a fifth in
   the restore after the first read and a sixth to a fifth in the tail after the last measured
   edge. The power-up is not idle at ss. A hand run of the path deck to 19 ns with row 5's
   cells saved shows VGOOD rising at 13.3 ns and row 5's VDDC still 48 mV under VDD when RD
   rises at 16 ns. The other 15 cells of row 5, which start from zero with no initial
   condition, stand at 0.47 and 0.50 V until the read resolves them. VDDP is still rising by
   about 25 mV/ns 5 ns after the first read ends. An earlier read or a shorter restore would
   therefore read a different array, so both decks keep their power-up and the split deck
   keeps its restore.

   Three changes cut the simulated time instead. The split deck ends as RD of its TM read falls
   (section 4.3). The path run holds only the normal read and ends 6.5 ns after RD rises, at
   22.5 ns in place of 35 ns, because its TM read gave nothing but T_FIX_TM. T_FIX_TM is now
   measured in the split run's own TM read, from measures that the bench adds to the deck's
   text. The following table gives the time that each run's log prints, in seconds of one
   thread, for ``signoff sim signoff/passim.toml model --corner X`` on 26 December 2026. Other
   jobs shared the machine, and the same deck at the same corner took 124.5 s in one run and
   134.7 s in another, so single figures carry about 10 % of spread.

   ======  ======  ======  ======  =========  ======  =====
   Corner  State   Path    Blocks  Sequencer  Split   Total
   ======  ======  ======  ======  =========  ======  =====
   tt      before  147.4   12.5    23.5       140.3   323.6
   tt      after   71.4    9.6     20.0       115.7   216.8
   ss      before  134.6   9.3     19.7       124.5   288.2
   ss      after   72.3    10.2    22.2       105.0   209.7
   ff      after   77.4    12.9    25.0       115.6   230.9
   sf      after   71.2    12.5    21.3       100.6   205.6
   fs      after   74.8    10.8    24.3       108.1   218.0
   ======  ======  ======  ======  =========  ======  =====

   The bench takes 27 % less at ss and 33 % less at tt, short of half. What remains is mostly
   the power-up of the path and split runs, about 35 s each at ss, the split deck's restore
   and the loading of the kit's models, about 8 s in each of those two runs. A hand run of the
   sequencer deck at ss with a 1 ns clock in place of 1.6 ns did not start the read (RD stayed
   low), so the sequencer run keeps its clock. No solver setting was changed.

   Every figure that the bench prints is the same to its printed digits at every corner, except
   the three that follow T_FIX_TM. The split deck's TM read follows a 3 ns first read and a 7 ns
   restore, where the path run's TM read followed a 6 ns read and a 5 ns restore, and its
   T_FIX_TM comes out 1 to 5 % shorter. The following table gives these figures before the
   change, from the earlier model runs of 26 December 2026, and after it, from the runs above.

   ======  ===============  ===============  ===================  ===================
   Corner  T_FIX_TM (ns)    T_FIX_TM (ns)    TM model (mV)        TM error (%)
           before           after            before, after        before, after
   ======  ===============  ===============  ===================  ===================
   tt      0.403            0.398            105.7, 104.6         5.21, 4.16
   ss      0.624            0.598            106.0, 102.2         6.16, 2.34
   ff      0.286            0.282            101.6, 100.6         4.25, 3.22
   sf      0.507            0.481            76.6, 73.9           1.85, 1.74
   fs      0.520            0.513            121.0, 119.5         6.78, 5.52
   ======  ===============  ===============  ===================  ===================

   At sf the model's TM split now lies under the transistors'. split_error_pct, the figure of
   the row model_split, did not move at any corner. The model's default T_FIX_TM in
   model/passim_model.sv is now the tt figure of 0.398 ns. The screening record of section 12.6
   was not run again and used the earlier TM splits.
