* ============================================================
*  passim_precharge.sp - bitline precharge and equalise
* ============================================================

.subckt passim_precharge BL BLB PRE_N VDD

XMPRE1  BL   PRE_N VDD  VDD  sg13_lv_pmos w=0.6u  l=0.30u ng=1 $ long l for retention, full restore 0.89 ns at fs
XMPRE2  BLB  PRE_N VDD  VDD  sg13_lv_pmos w=0.6u  l=0.30u ng=1
XMEQ    BL   PRE_N BLB  VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1 $ equalises a 0.3 V read swing to 5 mV in 0.43 ns at fs

.ends passim_precharge
