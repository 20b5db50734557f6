* ============================================================
*  passim_sleep.sp - sleep switch, VDDP good, footer, PRE_N
* ============================================================

.subckt passim_sleep RET PRE PRE_N VDDP VGOOD HOLD FOOT VDD VSS

* ------------------------------------------------------------
*  RET buffer and sleep switch
* ------------------------------------------------------------
* Own devices instead of a kit buffer, which leaks about 14 nA at ff
* 105 C. PMOS that are off in retention take long l. NMOS that are off
* in retention keep minimum l, because a long-l lv NMOS leaks more at ff
* 105 C (0.15u/0.13u 1.1 nA, 0.15u/0.5u 10 nA at 1.32 V).
XMRETNP RETN   RET    VDD    VDD  sg13_lv_pmos  w=0.30u l=0.50u  ng=1   $ off in retention, long l
XMRETNN RETN   RET    VSS    VSS  sg13_lv_nmos  w=0.30u l=0.13u  ng=1   $ on in retention, minimum l
XMRETBP RETB   RETN   VDD    VDD  sg13_lv_pmos  w=1.00u l=0.13u  ng=1   $ holds the switch gate at VDD in retention
XMRETBN RETB   RETN   VSS    VSS  sg13_lv_nmos  w=0.30u l=0.13u  ng=1   $ sets the switch turn-on, VDDP ramp about 8 ns

* Long l has the best on/off ratio of the lv PMOS (ss on at 50 mV over ff
* 105 C off). 29 nA off at ff, about 145 ohm on at ss.
XMSW    VDDP   RETB   VDD    VDD  sg13_lv_pmos  w=48u   l=0.50u  ng=12

* ------------------------------------------------------------
*  VDDP decoupling
* ------------------------------------------------------------
* About 800 um2 of gate carries the read burst (0.6 mA for 2.7 ns), so one
* read dips VDDP by about 75 mV at ss while the mean droop stays near 27 mV.
XMDCAP  VSS    VDDP   VSS    VSS  sg13_lv_nmos  w=10u   l=2.00u  ng=1  m=40

* ------------------------------------------------------------
*  VDDP good
* ------------------------------------------------------------
* Strong pull-up and a stacked narrow pull-down put the trip point high.
* Input VDDP, so the detector feeds nothing back into the periphery.
XMDETP  VLOW   VDDP   VDD    VDD  sg13_lv_pmos  w=1.00u l=0.13u  ng=1
XMDETN1 VLOW   VDDP   DET1   VSS  sg13_lv_nmos  w=0.15u l=0.13u  ng=1
XMDETN2 DET1   VDDP   VSS    VSS  sg13_lv_nmos  w=0.15u l=0.13u  ng=1

XGOOD   GRAW   RETB   VLOW        VDD  VSS   sg13g2_nor2_1   $ minimum, drives one delay stage

* Starved delay for the rest of the VDDP ramp. The stacked pull-down
* sets the fall of GDLYN, the pull-up sets it again at once when VDDP is
* lost. A stack of short devices, not one long one, for the leakage.
XMDLYP  GDLYN  GRAW   VDD    VDD  sg13_lv_pmos  w=0.30u l=0.13u  ng=1
XMDLYN1 GDLYN  GRAW   DLY1   VSS  sg13_lv_nmos  w=0.15u l=0.13u  ng=1
XMDLYN2 DLY1   GRAW   DLY2   VSS  sg13_lv_nmos  w=0.15u l=0.13u  ng=1
XMDLYN3 DLY2   GRAW   DLY3   VSS  sg13_lv_nmos  w=0.15u l=0.13u  ng=1
XMDLYN4 DLY3   GRAW   VSS    VSS  sg13_lv_nmos  w=0.15u l=0.13u  ng=1
XMDLYC  VDD    GDLYN  VDD    VDD  sg13_lv_pmos  w=6.00u l=2.00u  ng=1   $ no oxide bias in retention

* RETB clears VGOOD directly, so the clamps engage before VDDP starts to fall
XVGOOD  VGOOD  RETB   GDLYN       VDD  VSS   sg13g2_nor2_1   $ static in operation, so a minimum gate serves
XHOLD   HOLD   VGOOD              VDD  VSS   sg13g2_inv_1     $ 16 row supplies

* ------------------------------------------------------------
*  SL footer
* ------------------------------------------------------------
XMFOOT  FOOT   VGOOD  VSS    VSS  sg13_lv_nmos  w=12u   l=0.13u  ng=4   $ 16 cells and 16 replica stacks, width sets SL leakage

* ------------------------------------------------------------
*  Precharge driver
* ------------------------------------------------------------
* PRE comes from VDDP and sags to zero in retention, so PRE_N goes high
* and the bitlines float.
XPREN   PRE_N  PRE                VDD  VSS   sg13g2_inv_2     $ 51 precharge gates, inv_4 leaks 11 nA

.ends passim_sleep
