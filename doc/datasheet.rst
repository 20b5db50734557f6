=================================
Passim 16 x 16 SRAM, first cut
=================================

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
BLB to the row's source line SL. One PMOS header per row feeds VDDC. In hold and write SL stays at
VDD, so the read port carries no current and read stability equals hold stability.

All figures in this datasheet come from the schematic with estimated wire loads. No block is drawn
yet.

2. Pins
=======

The pins are listed in the following table. Inputs are registered on the rising edge of CLK while the
macro is idle.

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
VDD, VSS   supply     One supply; VDDP and VDDC[15:0] are internal
=========  =========  ==========================================================================

3. Operation
============

3.1 Read
--------

A rising CLK with RE high starts a read. The sequencer drops RDY, releases precharge and raises RD.
The decoder raises RL of the addressed row and its SL pull-down, and the same RD edge enables the
replica stacks through a dummy decode row of the same gate types and loads. The replica bitline RBL
falls, an inverter on RBL fires SE, and the 16 StrongARM amplifiers resolve into the output latches.
A dummy amplifier on SE gives DONE, which ends RD. Precharge then returns, and RDY rises only after
a precharge timer (PDONE) has covered the full restore of the bitlines.

3.2 Write
---------

A rising CLK with WE high starts a write. The write drivers pull BL or BLB low, WL rises, and the
row's header switches to diode mode while ASSIST is high, so VDDC sags while the cells fight. A
timer tap TA ends the assist before a later tap TW ends WR. Precharge returns only after a dummy word
line, a copy of the decode and driver path, has fallen, so a precharged bitline never meets an open
access device.

3.3 Retention
-------------

With RET high the sleep switch turns the periphery supply VDDP off, every header goes to diode
mode, WL and RL are clamped low, the SL pull-ups hold every SL at VDD, and the shared SL footer is
off. The bitlines float. When RET falls the sleep switch turns on, and the clamps, the diode mode and
the sequencer reset are held until VDDP is detected good. The reset is then released through two
flops on CLK, and RDY rises. CLK must run after wake-up.

3.4 Test mode
-------------

TM is registered with a read and selects eight more replica stacks through their data gates, a
static select that settles before RD rises. SE therefore fires on 50 to 75 % of the normal split,
and a column whose cell current or amplifier offset leaves too little margin reads wrong in test
mode while it still reads right in normal mode.

4. Characteristics
==================

The characteristics below are taken on the schematic with estimated wire loads in the sign-off
run of the first cut. Each names its bench and corner.

==========================================  ===============  ==========================================
Characteristic                              Value            Bench, corner
==========================================  ===============  ==========================================
Read access, CLK to Q                       2.39 ns          macro, tt
Read access, worst measured                 3.36 ns          macro, sf
Read energy, 16-bit read                    6.67 pJ          macro, tt
Split at SE, normal mode                    267 mV           split, tt
Split at SE, worst corner                   211 mV           split, sf
Test-mode split ratio                       58.0 to 61.1 %   split, all corners
Sense amplifier offset sigma                7.9 mV           offset, tt, 30 samples
Read SNM at 1.08 V, worst corner            342 mV           snm, ff
Write margin with assist                    548 mV           write_margin, ss, -40 C
Complement write flip time, worst           110 ps           write_margin, ss
Retention leakage per bit                   2.35 nA          retention, ff (run from an operating point)
Sleep switch off current                    28.8 nA          sleep, ff
==========================================  ===============  ==========================================

The read access at ss has no value yet, and the retention leakage is above the specification's
1 nA. Both are listed in the pending list of the sign-off.

5. Curves
=========

The butterfly of the read configuration at tt and 1.08 V (snm bench) is shown below.

.. image:: plots/butterfly_tt.png

The offset of the 30 mismatch samples at tt (offset bench) is shown below.

.. image:: plots/offset_tt.png

The split at SE in normal and test mode at each corner (split bench) is shown below, with the 90 mV
limit dashed.

.. image:: plots/split_corners.png

The plots are written by scripts/plot_datasheet.py from the sign-off run named in section 4.
