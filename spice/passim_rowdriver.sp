* ============================================================
*  passim_rowdriver.sp - word-line and read-line drivers
* ============================================================

.subckt passim_rowdriver WL RL WSEL_N RSEL_N VDDP VSS

* ------------------------------------------------------------
*  Drivers
* ------------------------------------------------------------
XWLDRV  WL  WSEL_N  VDDP VSS  sg13g2_inv_4   $ 32 access gates, assist gate, clamp
XRLDRV  RL  RSEL_N  VDDP VSS  sg13g2_inv_4   $ 32 read gates, SL pull-down, clamp

* Estimated wire load, removed once drawn
CWLWIRE  WL  VSS  10f
CRLWIRE  RL  VSS  10f

.ends passim_rowdriver
