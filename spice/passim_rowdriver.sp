* ============================================================
*  passim_rowdriver.sp - word-line and read-line drivers
* ============================================================

.subckt passim_rowdriver WL RL WSEL_N RSEL_N VDDP VSS

* ------------------------------------------------------------
*  Drivers
* ------------------------------------------------------------
XWLDRV  WL  WSEL_N  VDDP VSS  sg13g2_inv_8   $ 32 access gates, assist gate, clamp, 258 fF of drawn line
XRLDRV  RL  RSEL_N  VDDP VSS  sg13g2_inv_8   $ 32 read gates, SL pull-down, clamp, 159 fF of drawn line

* The word and read lines run through the drawn columns, so their wiring
* is in the extracted column netlist (about 258 fF and 159 fF a row).

.ends passim_rowdriver
