* ============================================================
*  passim_dummyrow.sp - dummy decode row for the replica enable
* ============================================================

.subckt passim_dummyrow RD RLD SLD FOOT VDD VDDP VSS

* ------------------------------------------------------------
*  Predecode copy
* ------------------------------------------------------------
XPRED    PRED  RD    VDDP  VDDP  VDDP VSS  sg13g2_and3_2   $ copy of a read predecode gate, address inputs tied high

* Three more row-gate inputs and the wire load of a predecode line
XPLOAD1  PL1   PRED  VSS   VDDP VSS  sg13g2_nand2_2
XPLOAD2  PL2   PRED  VSS   VDDP VSS  sg13g2_nand2_2
XPLOAD3  PL3   PRED  VSS   VDDP VSS  sg13g2_nand2_2
CPRED    PRED  VSS   5f                             $ Estimated wire load

* ------------------------------------------------------------
*  Row gate and read-line driver copies
* ------------------------------------------------------------
XRSELD   RSELD_N  PRED  VDDP  VDDP VSS  sg13g2_nand2_2   $ copy of a row gate
XRLDRV   RLD   RSELD_N  VDDP VSS  sg13g2_inv_8   $ copy of the read-line driver

* ------------------------------------------------------------
*  Read-line load of one row
* ------------------------------------------------------------
* The replica column holds 16 read gates on RLD. These 16 make up the
* other half of a row's 32, with the clamp and the wire. A row's read line
* has 159 fF of extracted wiring, half of it to its own SL, which falls as
* RL rises in every column. Its capacitor here is set from the split bench
* for equal RL and RLD edges, not from the wiring figure.
XMRLL0   VSS  RLD  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMRLL1   VSS  RLD  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMRLL2   VSS  RLD  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMRLL3   VSS  RLD  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMRLL4   VSS  RLD  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMRLL5   VSS  RLD  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMRLL6   VSS  RLD  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMRLL7   VSS  RLD  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMRLL8   VSS  RLD  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMRLL9   VSS  RLD  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMRLL10  VSS  RLD  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMRLL11  VSS  RLD  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMRLL12  VSS  RLD  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMRLL13  VSS  RLD  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMRLL14  VSS  RLD  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMRLL15  VSS  RLD  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMRLC    RLD  VSS  VSS  VSS  sg13_lv_nmos  w=0.50u  l=0.13u  ng=1   $ clamp copy, held off
CRLWIRE  RLD  VSS  92f                                               $ sets RL skew near zero at tt on the extracted row

* ------------------------------------------------------------
*  Dummy source line
* ------------------------------------------------------------
XMSLP    SLD  RLD  VDD   VDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1   $ pull-up copy
XMSLD    SLD  RLD  FOOT  VSS  sg13_lv_nmos  w=6.00u  l=0.13u  ng=6   $ pull-down copy
CSLD     SLD  VSS  258f                                              $ SL wiring of a row, 16 drawn columns at 16.1 fF

.ends passim_dummyrow
