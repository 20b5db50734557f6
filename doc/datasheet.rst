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
RDY        out        High when the macro is idle and its bitlines are restored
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
row's header switches to diode mode while ASSIST is high, so VDDC sags while the cells fight. A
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

3.4 Retention
-------------

With RET high the sleep switch turns the periphery supply VDDP off, every header goes to diode
mode, WL and RL are clamped low, the SL pull-ups hold every SL at VDD, and the shared SL footer is
off. The cell ground footer's wide switch turns off, and VSSC rises on the cells' own leakage to
the level that two diode-connected devices set, so the cells keep their data across VDDC minus
VSSC. The bitlines float. When RET falls the sleep switch turns on, and the clamps, the diode mode
and the sequencer reset are held until VDDP is detected good. VDDP-good also holds RD and WR low in
their output gates, so a flop that powers up in a write cannot raise a word line. The reset is
then released through two flops on CLK, and RDY rises. CLK must run after wake-up. RET may rise
only while RDY is high and may fall at any time.

3.5 Test mode
-------------

TM is registered with a read and selects eight more replica stacks through their data gates, a
static select that settles before RD rises. SE therefore fires on 62 to 66 % of the normal split,
and a column whose cell current or amplifier offset leaves too little margin reads wrong in test
mode while it still reads right in normal mode. A tester writes a checkerboard, reads it back in
normal mode and then with TM high, and rejects a macro that reads any bit wrong in either.

4. Timing
=========

The read and write cycles, from the rise of CLK to the rise of RDY, are the minimum cycle of each
access. They are given in the following table from the handshake bench, with the read access
from the macro bench, both on the extracted column (sign-off run of 25 December 2026, folder
/tmp/runs/main/full3).

======  ============  =============  ==============
Corner  Access (ns)   Read cycle     Write cycle
                      (ns)           (ns)
======  ============  =============  ==============
tt      4.18          4.98           4.21
ss      7.17          8.21           6.84
ff      3.23          3.66           3.02
fs      5.15          6.29           5.39
sf      5.89          6.56           5.44
======  ============  =============  ==============

The access time at ss, sf and fs and the read cycle at ss exceed the specification's 5 ns and the
7 ns target (section 8).

5. Characteristics
==================

The characteristics below are taken in the sign-off run of 25 December 2026 (folder
/tmp/runs/main/full3), unless another run is named. Each names its bench and corner, and says
whether the bench holds the extracted column or the schematic alone.

==========================================  ===============  ==========================================
Characteristic                              Value            Bench, corner, netlist
==========================================  ===============  ==========================================
Read access, CLK to Q                       4.18 ns          macro, tt, extracted column
Read access, worst measured                 7.17 ns          macro, ss, extracted column
Read energy, 16-bit read                    10.05 pJ         macro, tt, extracted column
Split at SE, normal mode                    161.8 mV         split, tt, extracted column
Split at SE, worst corner                   122.8 mV         split, sf, extracted column
Test-mode split ratio                       60.4 to 64.5 %   split, all corners, extracted column
Sense amplifier offset sigma                5.75 mV          offset, tt, 30 samples, extracted column
Sense amplifier offset sigma, hot           4.63 mV          offset, ff, 1.32 V, 105 C, schematic
Read SNM at 1.08 V, worst corner            341.7 mV         snm, ff, schematic
Write margin with assist                    542.6 mV         write_margin, ss, -40 C, schematic
Write pulse over the worst flip             2.49             write_margin, ss, schematic
Retention leakage per bit                   0.961 nA         retention, ff, 1.32 V, 105 C, extracted
Sleep switch off current                    28.8 nA          sleep, ff, schematic
==========================================  ===============  ==========================================

The hot offset figure comes from a run on the schematic column before the column was simulated
extracted (design notes 2.7).

6. Curves
=========

The butterfly of the read configuration at tt and 1.08 V (snm bench) is shown below.

.. image:: plots/butterfly_tt.png

The offset of the 30 mismatch samples at tt (offset bench) is shown below.

.. image:: plots/offset_tt.png

The split at SE in normal and test mode at each corner (split bench) is shown below, with the 90 mV
limit dashed.

.. image:: plots/split_corners.png

The plots are written by scripts/plot_datasheet.py from the sign-off run named in section 5.

7. Drawn column
===============

One full column is drawn (section 8 of the design notes). It is 36.98 um wide and 98.29 um tall
(3635 um2), passes the kit's KLayout DRC decks with no error and matches its schematic in LVS (207
devices once parallel fingers are merged, and 75 ports), in the column's sign-off run of 25
December 2026 (folder /tmp/runs/main/col3). Every macro bench that holds the column simulates
this extraction. Its bitline carries 40.6 to 42.2 fF, against the 28.7 fF that the read timing
was set for.

.. image:: column_layout.png

8. Not met
==========

The following rows are not met on the extracted column, and stand in the sign-off's pending list
with their attempts (design notes 7.7 and 8.7).

==========================  ==========  ==========  ==================================================
Row                         Limit       Figure      Cause
==========================  ==========  ==========  ==================================================
Read access, ss             5 ns        7.17 ns     wiring of a 36.98 um column pitch, 42 fF bitline
Read cycle, ss              7 ns        8.21 ns     the same
Read energy, tt             4 pJ        10.05 pJ    SE, amplifier and row-line wiring swung each read
Bitline capacitance         30 fF       42.2 fF     bitline and amplifier input wiring
==========================  ==========  ==========  ==================================================
