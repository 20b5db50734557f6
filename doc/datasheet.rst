=====================
Passim 16 x 16 SRAM
=====================

1. Description
==============

Passim is a 16-word by 16-bit self-timed SRAM macro on IHP SG13G2 for the scratchpad of a low-power
microcontroller. One supply of 1.08 to 1.32 V feeds it, and it works from -40 to 105 C. Every
device is an sg13_lv_nmos or sg13_lv_pmos, and every gate named below is an sg13g2_stdcell cell
simulated from the kit's transistor netlist. Each row is one word, so a write drives all 16 cells
of its row and no cell is ever half-selected.

The bit cell is the decoupled-read cell of "Ultra-low Power FinFET SRAM Cell with Improved Stability
Suitable for Low Power Applications" (Section III), mapped to planar devices: a cross-coupled pair on
the row's cell supply VDDC, two write access devices on BL and BLB, and two read stacks from BL and
BLB to the row's source line SL. One PMOS header per row feeds VDDC, and the pull-down sources of
every cell share the cell ground VSSC. In hold and write SL stays at VDD, so the read port carries
no current and read stability equals hold stability.

The figures in this datasheet come from the drawn column's extraction (capacitance only) in every
bench that holds the column, and from the schematic elsewhere, as section 5 says row by row.

2. Pins
=======

The pins are listed in the following table. Inputs are registered on the rising edge of CLK while
RDY is high.

=========  =========  ==========================================================================
Pin        Direction  Function
=========  =========  ==========================================================================
CLK        in         Starts an access on its rising edge while RDY is high
A[3:0]     in         Word address
D[15:0]    in         Write data
RE, WE     in         Read and write request; WE wins when both are high
TM         in         Margin test mode, registered with a read
RET        in         Retention and sequencer reset; high at power-up
Q[15:0]    out        Read data, latched until the next read
RDY        out        High when the macro is idle and its bitlines are restored. RDY marks the
                      restore, not valid data: Q is valid at the access time after CLK
                      (section 4), which can come after RDY rises
VDD, VSS   supply     One supply; VDDP, VDDC[15:0] and VSSC are internal
=========  =========  ==========================================================================

3. Operation
============

3.1 Read
--------

A rising CLK with RE high starts a read. The sequencer drops RDY, releases precharge and raises RD.
The decoder raises RL of the addressed row and its SL pull-down, and the same RD edge enables the
replica stacks through a dummy decode row of the same gate types and loads. The replica bitline RBL
falls, an inverter on RBL fires SE, and the 16 StrongARM amplifiers resolve into the output latches.
A dummy amplifier on SE gives DONE, which ends RD and returns precharge at once. RDY rises once a
short restore timer (PRDONE) has run and DONE has fallen.

3.2 Write
---------

A rising CLK with WE high starts a write. The write drivers pull BL or BLB low, WL rises, and the
row's header switches to diode mode while ASSIST is high. The rising word line first lifts VDDC
above VDD through the column's wiring, by up to 0.21 V at tt and 0.22 V at ff while the header
is still on (design notes 8.9, a row not met). A capacitor on the header's gate then takes a
share of VDDC's charge, and VDDC sags below VDD while the cells fight, to 0.96 V at tt and
1.06 V at ff (hand copies of the macro deck cut after its first write, 27 December 2026). A
timer tap TA ends the assist before a later tap TW ends WR. Precharge returns only after a dummy
word line, a copy of the decode and driver path, has fallen, so a precharged bitline never meets
an open access device. RDY rises after the full restore timer (PDONE), which covers a bitline
restored from VSS.

3.3 Handshake
-------------

Every flop that an access edge loads hangs on one gated clock, whose enable is the macro's own
ready state and a request, so an edge is taken by all of them or by none. An edge while RDY is
low is ignored, including a second edge during a write with a new address and data. An edge that
races the rise of RDY is either taken in full or ignored in full, and the controller must then
hold its request for the next edge. The handshake bench clocks reads from the rise of RDY itself,
from one and two delay gates after it, and from the restore timer just ahead of it, at every
corner.

4. Timing
=========

The following diagram shows a write of row 8 clocked at 88 ns and a read of row 0 clocked at
99 ns in the macro bench at tt (a hand run of the sign-off's macro deck of 25 December 2026,
with its 11 ns bench clock and a few nodes written out). RDY
falls with the access edge and rises once the bitlines are restored. Q1 changes from 1 to 0 at
the read.

.. image:: plots/timing_tt.png

The read and write cycles, from the rise of CLK to the rise of RDY, are the minimum cycle of each
access. They are given in the following table with the read access, all on the extracted
column, from runs of one bench at one corner on 27 December 2026 (``signoff sim
signoff/passim.toml BENCH --corner CORNER``). The handshake column is the cycle that the project
rows hold (handshake and handshake_race benches). A read that follows another read within a
bench clock finds VDDP still recovering, and the macro column gives the longer cycles of the
macro and macro_tm benches, whose reads come back to back. Each bench clock leaves at least
26 % over the slowest cycle of its deck.

======  ============  ==============  ============  =============  ============
Corner  Access (ns)   Read cycle,     Read cycle,   Write cycle    Bench clock
                      handshake (ns)  macro (ns)    (ns)           (ns)
======  ============  ==============  ============  =============  ============
tt      4.99          5.09            5.39          4.52           7.0
ss      7.26          8.11            8.28          6.95           11.0
ff      3.88          3.77            4.05          3.33           5.5
fs      5.60          6.42            6.70          5.74           8.5
sf      6.54          6.68            6.98          5.76           9.0
======  ============  ==============  ============  =============  ============

The access figures are for a read clocked one bench clock after the previous access, with one
sg13g2_dfrbp_1 D input on each Q, as the benches load it. A read clocked at the rise of RDY after
another read starts while VDDP is still recovering from the last read, so its RD and SE come later:
it is slower than the table gives and, in a whole-macro run outside the project's benches, missed
the 5 ns limit at tt as well. No bench of the project runs that case. The test-mode read is the
slowest read of the macro_tm bench (4.99 ns at tt against 4.55 ns for a normal read), because the
amplifier decides on its smaller split at SE (section 7). The access time at ss, sf and fs and the
read cycle at ss exceed the specification's 5 ns and the 7 ns target (section 10). The access time
of the macro bench at each corner is plotted below, with the 5 ns limit dashed and the 3.5 ns
stretch dotted.

.. image:: plots/access_corners.png

5. Electrical characteristics
=============================

Every row of the specification and every project row is given in the following table with its limit,
its figure, the run that made it and the netlist it was taken on. The rows of the macro, macro_tm,
handshake, handshake_late, handshake_race, tm_proof, offset, split, retention, model, write_margin
and sa_noise benches come from runs of one bench at one corner on 27 December 2026 (``signoff sim
signoff/passim.toml BENCH --corner CORNER``), the column's rows from its own sign-off run of the
same day (``signoff run signoff/passim_column.toml``), and the others from the sign-off run of 25
December 2026 (``signoff run signoff/passim.toml``) unless another is named. "Extracted" means that
the bench simulates the drawn column's extraction (capacitance only) and the other blocks as
schematics, "schematic" that it holds no drawn block, and "model" that the figure comes from the
real-number model against the transistors.

=========================================  ==========  =====================  =============================  =========
Row                                        Limit       Figure                 Run                            Netlist
=========================================  ==========  =====================  =============================  =========
Write and read-back errors, tt             0           0                      macro, tt                      extracted
Write and read-back errors, every corner   0           0                      macro, macro_tm, all corners   extracted
Read access, CLK to Q                      5.0 ns      7.26 ns (not met)      macro, ss                      extracted
Read access, stretch                       3.5 ns      7.26 ns (printed)      macro, ss                      extracted
Sense amplifier offset sigma               12 mV       7.15 mV                offset, tt, 30 samples         extracted
Split at SE, normal mode                   90 mV min   121.1 mV               split, sf                      extracted
Test-mode split ratio                      50 to 75 %  59.7 to 70.2 %         split, all corners             extracted
Read SNM at 1.08 V                         250 mV min  341.7 mV               snm, ff                        schematic
Write margin with assist                   300 mV min  543.6 mV               write_margin, ss, -40 C        schematic
Retention leakage per bit                  1 nA        0.965 nA               retention, ff, 1.32 V, 105 C   extracted
Retention leakage per bit, stretch         0.4 nA      0.965 nA (printed)     retention, ff, 1.32 V, 105 C   extracted
Retention data kept and read back          0           0                      retention, all corners         extracted
Read energy of a 16-bit read               4 pJ        10.36 pJ (not met)     macro, tt                      extracted
Model split against the transistors        15 %        8.87 %                 model, ss                      model
Test-mode proof, normal mode               0           0                      tm_proof, tt                   extracted
Test-mode proof, test mode                 1 min       2                      tm_proof, tt                   extracted
Sequencer bench failures                   0           0                      sequencer_bench, no corner     logic
Sequencer outputs unknown after reset      0           0                      sequencer_reset, no corner     logic
Sequencer route violations                 0           0                      sequencer_flow, slow and fast  layout
Sequencer setup slack, slow and fast, 5 %  0 ns min    0.700 ns               sequencer_flow, slow           layout
Sequencer hold slack, slow and fast, 5 %   0 ns min    0.109 ns               sequencer_flow, fast           layout
Handshake errors                           0           0                      three handshake benches        extracted
Stray edge during a write                  0           0                      handshake, all corners         extracted
Word line against precharge                0 ns max    -0.71 ns               handshake, ff                  extracted
Read cycle, CLK to RDY                     7 ns        8.11 ns (not met)      handshake_race, ss             extracted
Write cycle, CLK to RDY                    7 ns        6.95 ns                handshake, ss                  extracted
Written VDDC over VSSC in a write          1.6 V       1.53 V                 macro, ff                      extracted
Written VDDC over VDD in the assist        0 mV        222.6 mV (not met)     macro, ff                      extracted
Bench clock over the slowest cycle         20 % min    26.8 %                 macro_tm, fs                   extracted
Replica RL skew                            20 ps       1.4 ps                 split, fs                      extracted
Write pulse over the worst flip            2 min       2.50                   write_margin, ss               schematic
Complement write flip time                 none        110.5 ps (printed)     write_margin, ss               schematic
Decoder over all 16 addresses              0           0                      decoder, all corners           schematic
Sleep switch off current                   60 nA       28.8 nA                sleep, ff                      schematic
Input-referred latch noise, estimate       none        3.21 mV rms (printed)  sa_noise, tt                   schematic
Column DRC, kit KLayout decks              0           0                      column                         drawn
Column LVS                                 match       match                  column                         drawn
Bitline capacitance                        30 fF       42.4 fF (not met)      column_bitline, ss             extracted
=========================================  ==========  =====================  =============================  =========

The sequencer figures come from runs of the sequencer_bench, sequencer_reset and
sequencer_flow benches on 26 December 2026, each a ``signoff sim`` of one bench. The noise figure is
an estimate from .noise at one bias point, because ngspice has no periodic noise analysis. The
offset sigma at ff, 1.32 V and 105 C was 4.63 mV in a run outside CI on the schematic column
(design notes 2.7).

The butterfly of the read configuration at tt and 1.08 V (snm bench) is shown below.

.. image:: plots/butterfly_tt.png

The write with the assist, the word line swept at ss, 1.08 V and -40 C (write_margin bench, sign-off
run of 25 December 2026), is shown below. The cell flips at a word line of 0.537 V while VDDC sags to 0.68 V.

.. image:: plots/write_sweep_ss.png

The split at SE in normal and test mode at each corner (split bench, ``signoff sim`` at each corner, 27 December 2026) is shown below,
with the 90 mV limit dashed.

.. image:: plots/split_corners.png

The offset of the 30 mismatch samples at tt (offset bench, ``signoff sim`` at tt, 27 December 2026) is shown below.

.. image:: plots/offset_tt.png

The plots are written by scripts/plot_datasheet.py from the runs named here.

6. Retention
============

With RET high the sleep switch turns the periphery supply VDDP off, every header goes to diode
mode, WL and RL are clamped low, the SL pull-ups hold every SL at VDD, and the shared SL footer is
off. The cell ground footer's wide switch turns off, and VSSC rises on the cells' own leakage to
the level that two diode-connected devices set, so the cells keep their data across VDDC minus
VSSC. The bitlines float. When RET falls the sleep switch turns on, and the clamps, the diode mode
and the sequencer reset are held until VDDP is detected good. VDDP-good also holds RD and WR low in
their output gates, so a flop that powers up in a write cannot raise a word line. The reset is
then released through two flops on CLK, and RDY rises. CLK must run after wake-up. RET may rise
only while RDY is high and may fall at any time.

The settling of VDDP, VDDC and VSSC in the retention bench at ff, 1.32 V and 105 C is shown below
(a hand run of the sign-off's retention deck of 25 December 2026). The bench starts from the
solved retention state and wakes the macro at 40 us. VSSC settles near 0.43 V and VDDC near
1.25 V.

.. image:: plots/retention_ff.png

The following table gives the settled levels, the data retention voltage of the worst of 30
mismatch samples and the margin of the cell supply over it at each corner (make drv, 25 December
2026, design notes 6.1).

======  ========  ========  =============  =======  ==========
Corner  VSSC (V)  VDDC (V)  VDDC-VSSC (V)  DRV (V)  Margin (V)
======  ========  ========  =============  =======  ==========
ff      0.432     1.254     0.822          0.120    0.702
tt      0.418     1.129     0.711          0.094    0.617
ss      0.545     0.926     0.381          0.129    0.252
sf      0.577     1.052     0.476          0.199    0.277
fs      0.382     0.916     0.535          0.128    0.407
======  ========  ========  =============  =======  ==========

The whole macro draws 0.965 nA a bit in retention at ff, 1.32 V and 105 C (retention bench,
``signoff sim`` at ff, 27 December 2026), against the 1 nA limit. In the run that split it by supply
branch (retention bench at ff, 1.32 V and 105 C, 25 December 2026, 0.955 nA a bit, design notes
6.2), the cells with their row supplies and footer took 58 % of it, the
precharge devices 14 % and the sleep switch 12 %.

7. Margin test mode
===================

TM is registered with a read and selects eight more replica stacks, so SE fires after about
half the replica discharge and the amplifiers see 60 to 70 % of the normal split. The input
isolation of each amplifier turns off 103 to 114 ps after SE, so the amplifier decides on the
split at SE, with a gain of the gate split over it of at most 10.9 mV by then (tm_proof bench at
tt, and a hand copy of its deck for the delay). A column with a weak cell or a poorly matched amplifier then reads wrong in test mode while
it still reads right in normal mode. TM changes only when SE fires, never what a healthy cell
reads.

A tester uses it as follows.

1. Write a checkerboard to all 16 words.
2. Read every word in normal mode and compare.
3. Read every word with TM high and compare.
4. Repeat with the inverse checkerboard.

A macro that reads any bit wrong in either mode is rejected. The tm_proof bench shows the test
at work on transistors at tt. Column 0 carries a threshold shift on its BL input device of 85 %
of the least normal split that it shows in unshifted reads of rows 0 to 3 (shift 124.18 mV on
146.09 mV). It reads rows 0 to 3 without error in normal mode, with a least split of 145.53 mV,
and with two errors in test mode (``signoff sim signoff/passim.toml tm_proof --corner tt``,
27 December 2026).

The read path model carries the test over many columns (make screening, design notes 12.6).
Over 1,000,000 columns drawn with the amplifier offset of the offset bench and the cell current
spread of the kit's mismatch models, no column failed in either mode at any corner (make
screening, 27 December 2026, design notes 12.6). The TM split at tt, 101.7 mV in the model,
lies below the normal split at the worst corner, 124.8 mV at sf, so a column that passes the
test mode on the tester at tt also reads right in normal mode at every corner. The model takes
the decision on the split at SE and leaves out the growth of the gate split after SE given
above.

8. Read path model
==================

A real-number SystemVerilog model (model/passim_model.sv) gives the split at SE and the access
time from block parameters. The replica discharges from its precharge level VDD to the SE
inverter's trip point V_TRIP in t_replica = C_RBL (VDD - V_TRIP) / (N I_REPLICA), with N of 8
stacks in normal mode and 16 in TM. The split is I_CELL (t_replica + T_FIX - T_SKEW) / C_BL,
where T_FIX is the SE path delay and T_SKEW the lead of the replica's source line over the
selected row's. The access time is the sum of its stages: clock and input registers, decoder
and row driver, replica discharge, SE path, sense amplifier, output latch and Q driver.

The model bench takes every parameter at its own corner from block runs of the decoder, row
drivers and supplies, dummy row, replica, the 16 extracted columns and the sequencer, runs the
model in Icarus and compares it with the transistor split of the same corner. The following
table gives the result (``signoff sim signoff/passim.toml model --corner CORNER``, 27 December
2026, design notes 12). T_FIX_TM is measured in the split run's own TM read (design notes
12.7).

======  ============  ==================  =========  ========  =============  ===========
Corner  Model (mV)    Transistors (mV)    Error (%)  TM model  TM transistor  Access (ns)
======  ============  ==================  =========  ========  =============  ===========
tt      163.8         156.0               5.04       101.7     96.5           4.07
ss      147.0         135.0               8.87       88.8      94.8           6.61
ff      164.3         157.2               4.46       99.1      94.8           3.61
sf      124.8         121.1               3.01       73.1      72.3           6.05
fs      179.4         169.4               5.86       116.0     108.5          4.92
======  ============  ==================  =========  ========  =============  ===========

The model's split lies within 15 % of the transistors' at every corner, as the specification
requires. Its access time lies 2 to 11 % under the macro bench's, and no row judges it.

9. Drawn column
===============

One full column is drawn (section 8 of the design notes). It is 36.98 um wide and 98.29 um tall
(3635 um2), passes the kit's KLayout DRC decks with no error and matches its schematic in LVS (207
devices once parallel fingers are merged, and 75 ports), in the column's sign-off run of 27
December 2026 (``signoff run signoff/passim_column.toml``). Every macro bench that holds the column simulates
this extraction. Its bitline carries 40.8 to 42.4 fF, against the 28.7 fF that the read timing
was set for.

.. image:: column_layout.png

10. Not met
===========

The following rows are not met on the extracted column, and stand in the sign-off's pending list
with their attempts (design notes 7.7, 8.7, 8.8 and 8.9). Each is printed as unmet by the sign-off.

==========================  ==========  ==========  ==================================================
Row                         Limit       Figure      Cause
==========================  ==========  ==========  ==================================================
Read access, ss             5 ns        7.26 ns     wiring of a 36.98 um column pitch, 42 fF bitline
Read cycle, ss              7 ns        8.11 ns     the same
Read energy, tt             4 pJ        10.36 pJ    SE, amplifier and row-line wiring swung each read
Bitline capacitance         30 fF       42.4 fF     bitline and amplifier input wiring
VDDC over VDD, assist, ff   0 mV        222.6 mV    word line coupling ahead of the header's switch
==========================  ==========  ==========  ==================================================

The clean-clone CI run of 26 December 2026 took 57 minutes on 8 cores against the 30 minutes
aimed at, because the whole-macro benches take 1000 to 1500 s of CPU a corner on the extracted
column (design notes 4.3).
