* ============================================================
*  passim_bitcell.sp - decoupled-read bit cell, ten devices
* ============================================================

.subckt passim_bitcell BL BLB WL RL SL VDDC VSSC VSS

* ------------------------------------------------------------
*  Cross-coupled pair
* ------------------------------------------------------------
XMPU1  Q   QB  VDDC  VDDC  sg13_lv_pmos  w=0.15u  l=1.00u  ng=1   $ long l, 0.12 nA off at ff 105 C
XMPU2  QB  Q   VDDC  VDDC  sg13_lv_pmos  w=0.15u  l=1.00u  ng=1
XMPD1  Q   QB  VSSC  VSS   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1   $ minimum l leaks least, see below
XMPD2  QB  Q   VSSC  VSS   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

* The lv NMOS leaks more as l grows, from 1.1 nA at l=0.13u to 10 nA at
* l=0.5u (w=0.15u, ff 1.32 V 105 C), so every NMOS that is off in
* retention takes minimum length.

* ------------------------------------------------------------
*  Write access
* ------------------------------------------------------------
XMAX1  BL   WL  Q    VSS   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1   $ as wide as the pull-down, beats the 1 um pull-up in a write
XMAX2  BLB  WL  QB   VSS   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1

* ------------------------------------------------------------
*  Read stacks
* ------------------------------------------------------------
XMRL1  BL   RL  RN1  VSS   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1   $ off in retention, minimum l
XMRD1  RN1  QB  SL   VSS   sg13_lv_nmos  w=0.15u  l=1.40u  ng=1   $ long l sets 12 uA at tt
XMRL2  BLB  RL  RN2  VSS   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMRD2  RN2  Q   SL   VSS   sg13_lv_nmos  w=0.15u  l=1.40u  ng=1

.ends passim_bitcell
