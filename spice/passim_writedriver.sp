* ============================================================
*  passim_writedriver.sp - NMOS bitline write driver
* ============================================================

.subckt passim_writedriver BL BLB D WR VDDP VSS

XDINV   DN   D    VDDP VSS  sg13g2_inv_1   $ one 5 um gate to drive

* ------------------------------------------------------------
*  BL side, D low
* ------------------------------------------------------------
XMWR1   BL   WR   NBL  VSS  sg13_lv_nmos w=5u  l=0.13u ng=4 $ 40 fF to 50 mV in 121 ps at ss
XMDA1   NBL  DN   VSS  VSS  sg13_lv_nmos w=5u  l=0.13u ng=4   $ matches XMWR1 in the stack

* ------------------------------------------------------------
*  BLB side, D high
* ------------------------------------------------------------
XMWR2   BLB  WR   NBLB VSS  sg13_lv_nmos w=5u  l=0.13u ng=4   $ as the BL side
XMDA2   NBLB D    VSS  VSS  sg13_lv_nmos w=5u  l=0.13u ng=4

.ends passim_writedriver
