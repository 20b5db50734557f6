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
   loaded. Three copies of the flop, kept apart in synthesis, now hold the input registers.

3.7 Tool notes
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

4.4 Bench clock shorter than a read cycle at ss (open)
   macro bench at ss with its 10 ns clock: every read that followed a read was ignored (RDY
   never fell), giving 34 errors, and the retention read-back at ss missed one read (11 errors).
   The read cycle at ss, from CLK to RDY with the bitline restore and the precharge timer, ends
   close to 10 ns, so the next edge still met a busy sequencer. A trial at a 15 ns bench clock
   then read row 8 back as zero at tt and ss after the write with a second CLK edge, a case the
   10 ns clock passes at tt, ff, fs and sf. Both stand open: the read cycle has to be shortened
   or the bench clock lengthened with the stray-edge write understood first.

4.5 Retention wake-up stops on a timestep at ff (open)
   retention bench at ff: after 10 us of retention with steps of up to 20 ns, the wake-up stops
   with a timestep too small at the first clock edges (node inside the bench CLK driver). A 2 ns
   step limit did not cure it and broke the run at ss as well, so the 20 ns limit stays and the
   ff run stands open.

5. Read energy and split
========================

The read energy is measured by supply branch with make energy. It runs a bench copy of the macro
top, with a zero-volt source in each block's supply branch, through two reads at tt and
integrates each branch over the window of the second read, in which every Q bit toggles. The
window is the one the macro bench uses for read_energy_pj. Every figure below comes from a run on
25 December 2026, in a run folder under /tmp/runs/energy unless build/energy is named.

5.1 Energy by branch
   The table gives the energy of one read by branch before and after the changes of 5.2 to 5.5.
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

5.2 Tail delay gate
   The kit delay gate that fires the wide tail drew 33 fJ of the amplifier's 196 fJ a read. A
   starved inverter pair with a 0.15/1.5 um pull-down gives 176 ps against the gate's 159 ps, for
   5 fJ.

5.3 Output latch
   The buffers ahead of the NAND latch and the buf_2 Q driver drew 49 fJ a read with Q toggling.
   Inverters ahead of a NOR latch keep equal loads on both amplifier outputs, and a buf_1 drives
   the pin's one flip-flop input, for 36 fJ. The replica's DONE path takes the same gate types (an
   inverter, two NOR gates and a buf_2), so DONE still follows Q.

5.4 Replica load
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

5.5 Test-mode proof passed in test mode
   tm_proof at tt with the changes of 5.2 to 5.4 (folder tm_proof_tt): the first read's split was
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
   fell from 8.9 mV (5.2 alone, folder offset_tt_c0) to 4.4 mV over 30 samples at tt (folder
   offset_tt_iso2), against 7.9 mV in the first cut. The likely reason is that the integration
   nodes pull the isolated gates down as they fall, which lowers the pair's overdrive and raises
   the first-phase gain. The noise estimate rose from 2.79 to 3.21 mV rms (sa_noise at tt, folder
   sa_noise_tt), with the isolation devices on at its bias point.

5.6 Smaller amplifier devices raised the offset
   Before the isolation, input pairs of 1 um2 with latch NMOS of 0.5 um2 gave 12.5 mV sigma, and
   four of 30 samples fell outside the offset bench's 27 mV search range. Latch NMOS of 1 um2 with
   2 um2 inputs gave 11.6 mV. Without the delayed tail the amplifier resolved too slowly for the
   bench's 1 ns window (10.7 mV, four samples out of range). These were hand runs of the offset
   deck with the sign-off seeds 1 to 30 (folder sa).

5.7 Attempts at the 4 pJ row
   Four configurations were measured with the energy deck at tt. The second and third were not
   kept, because they leave the offset above its 9 mV target before the isolation, and the last
   is the design.

   =======  ==============================================  ===========  ==========
   Attempt  Change                                          Read energy  Offset
   =======  ==============================================  ===========  ==========
   1        5.2 to 5.4                                      5.33 pJ      8.9 mV
   2        1, with an input pair of 1 um2                  4.90 pJ      10.0 mV
   3        2, with reset devices of 0.3 um                 4.79 pJ      not run
   4        1, with the input isolation of 5.5              4.64 pJ      4.4 mV
   =======  ==============================================  ===========  ==========

   The isolation leaves room in the offset for smaller devices, but a smaller input pair also
   keeps less of the split behind the isolation devices (0.75 with a 1 um2 pair and 1 um2 latch
   NMOS, amplifier bench), which the proof does not allow.
