* Passim precharge restore of a full-swing bitline against the precharge timer

* ============================================================
*  precharge_restore.sp - bitline restore time and timer ends
* ============================================================

* Kit models and gates for a hand run
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/passim_bitcell.sp
.include ../spice/passim_precharge.sp
.include ../spice/passim_writedriver.sp
.include ../spice/passim_senseamp.sp
.include ../spice/passim_outlatch.sp
.include ../spice/passim_column.sp
.include ../spice/passim_writetimer.sp

.param vdd=1.2
.param tr=50p
.param swing={vdd}
.option method=gear reltol=1e-4

* ------------------------------------------------------------
*  Supplies
* ------------------------------------------------------------
VDD     VDD   0  {vdd}
VDDP    VDDP  0  {vdd}

* ------------------------------------------------------------
*  PRE and its driver, as in the sleep block
* ------------------------------------------------------------
VPRE    PRE_IN 0 pwl(0 0  1n 0  {1n+tr} {vdd})
XBPRE   PRE    PRE_IN       VDDP 0  sg13g2_buf_2
XPREN   PRE_N  PRE          VDD  0  sg13g2_inv_2

* Gate load of the other 15 columns and the replica bitline
XLOAD1  VDD VDD PRE_N VDD  passim_precharge
XLOAD2  VDD VDD PRE_N VDD  passim_precharge
XLOAD3  VDD VDD PRE_N VDD  passim_precharge
XLOAD4  VDD VDD PRE_N VDD  passim_precharge
XLOAD5  VDD VDD PRE_N VDD  passim_precharge
XLOAD6  VDD VDD PRE_N VDD  passim_precharge
XLOAD7  VDD VDD PRE_N VDD  passim_precharge
XLOAD8  VDD VDD PRE_N VDD  passim_precharge
XLOAD9  VDD VDD PRE_N VDD  passim_precharge
XLOAD10 VDD VDD PRE_N VDD  passim_precharge
XLOAD11 VDD VDD PRE_N VDD  passim_precharge
XLOAD12 VDD VDD PRE_N VDD  passim_precharge
XLOAD13 VDD VDD PRE_N VDD  passim_precharge
XLOAD14 VDD VDD PRE_N VDD  passim_precharge
XLOAD15 VDD VDD PRE_N VDD  passim_precharge
XMRPRE  VDD PRE_N VDD VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1
CWPRE   PRE_N 0 30f

* ------------------------------------------------------------
*  Column after a write of 0 or a read, word lines low
* ------------------------------------------------------------
XCOL BL BLB
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ PRE_N 0 0 0 Q 0 VDD VDDP 0 passim_column
.ic v(BL)='vdd-swing' v(BLB)='vdd' v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)='vdd'

* ------------------------------------------------------------
*  Precharge timer
* ------------------------------------------------------------
XTIMER  0 TA TW DWL PRE PRDONE PDONE VDDP 0 passim_writetimer

* ------------------------------------------------------------
*  Analysis
* ------------------------------------------------------------
.tran 2p 4n uic
.save v(PRE) v(PRE_N) v(BL) v(BLB) v(PRDONE) v(PDONE)
.meas tran restore trig v(PRE) val='vdd/2' rise=1 targ v(BL) val='vdd-0.05' rise=1
.meas tran prdone trig v(PRE) val='vdd/2' rise=1 targ v(PRDONE) val='vdd/2' rise=1
.meas tran pdone trig v(PRE) val='vdd/2' rise=1 targ v(PDONE) val='vdd/2' rise=1
.meas tran restore_ns param='restore*1e9'
.meas tran prdone_ns param='prdone*1e9'
.meas tran pdone_ns param='pdone*1e9'
.meas tran equal trig v(PRE) val='vdd/2' rise=1 targ par('v(BLB)-v(BL)') val=0.005 fall=1
.meas tran equal_ns param='equal*1e9'
.meas tran pre_n_fall trig v(PRE) val='vdd/2' rise=1 targ v(PRE_N) val='vdd/2' fall=1
.meas tran pre_n_ns param='pre_n_fall*1e9'

.end
