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

5. Retention
============

In retention the cell ground VSSC of the whole array rises on the cells' own leakage. The cell
ground footer holds a 16/0.13 um switch in 1 um fingers, on under VGOOD in normal operation,
and two diode-connected 0.15/0.13 um devices in series that set VSSC once the switch is off.
The switch lifts VSSC by 13.4 mV during a 16-cell complement write (vssc_write_mv, macro bench
at ss, run macro_ss_3 of 2026-12-25). The bitlines float in retention. The precharge devices
are 0.6/0.30 um with a 1.0/0.13 um equalising device, the header-gate pull-down of each row
supply is a stack of two 0.6/0.13 um devices, and the SL footer is 12/0.13 um.

5.1 Settled retention state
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

5.2 Retention leakage by domain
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

5.3 Data kept by corner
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

5.4 Leakage attempts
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

5.5 The footer switch set VSSC at ff
   array bench at ff: the first-cut 32 um switch leaks 54 nA at 0.3 V with its gate low, more
   than the diodes carry, so it held VSSC at 0.387 V. The write lifted VSSC by only 5.9 mV at
   ss (run macro_ss_1), so the switch was halved to 16 um. It lifts VSSC by 10.3 mV (run
   macro_ss_2), 13.4 mV with the wider equalising device (run macro_ss_3), and lets VSSC settle
   at 0.432 V. Fingers of 1 um leak about 10 % less a micron than fingers of 2 um. A stack does
   not help at this drain voltage: two 64 um devices in series leak 42 nA at 0.3 V against
   54 nA for one 32 um device (hand sweep at ff).

5.6 A weaker precharge moved the bitline leakage into the cells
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

5.7 Header-gate pull-down leaked in retention
   array bench at ff: the 0.3/0.13 um pull-down of the header gate holds VDDC across it in
   retention and leaked 1.0 nA a row. Two 0.6/0.13 um devices in series pull down as hard and
   leak 0.47 nA (8.8 nA less over 16 rows).

5.8 The SL leakage is set by the SL footer
   The 16 off SL pull-downs lift the shared footer node to about 0.1 V, where the footer
   device conducts its full off current, so only the footer's width sets this leakage. 12 um
   instead of 24 um gives 15 nA instead of 28 nA, and changes the split at sf by 0.1 mV and RD to
   SE by 15 ps (split bench, runs split_sf_base and split_sf_2). The access time at ss moved
   from 3.946 to 3.972 ns (macro bench, runs macro_ss_1 and macro_ss_2), and to 3.976 ns with
   the wider equalising device (run macro_ss_3), with no error.

5.9 Bench notes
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
