* Passim bitline split at sense enable, normal and test mode

* ============================================================
*  split.sp - split at SE through the real read path
* ============================================================

* Kit models and gates for a hand run; the sign-off tool supplies its own
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/passim_bitcell.sp
.include ../spice/passim_precharge.sp
.include ../spice/passim_writedriver.sp
.include ../spice/passim_senseamp.sp
.include ../spice/passim_outlatch.sp
.include ../build/extracted/passim_column.spice
.include ../spice/passim_rowsupply.sp
.include ../spice/passim_rowdriver.sp
.include ../spice/passim_decoder.sp
.include ../spice/passim_dummyrow.sp
.include ../spice/passim_replica.sp
.include ../spice/passim_sleep.sp
.include ../spice/passim_footer.sp
.include ../spice/passim_array.sp

.param vdd=1.2
.param tread1=16n
.param tread2=26n
.param width=3n
.param edge=50p

* ------------------------------------------------------------
*  Supplies
* ------------------------------------------------------------
* The run powers up from zero (uic): a DC solve of this circuit fails at ss.
* The first read waits for VGOOD, which rises about 11 ns after the ramp at ss.
VVDD  VDD  VSS PWL(0 0 1n {vdd})
VVDDB VDDB VSS PWL(0 0 1n {vdd})
VVSS  VSS  0   0

* ------------------------------------------------------------
*  Bench drivers: row 5 addressed, RD and PRE pulsed, TM on the second read
* ------------------------------------------------------------
VSRD   SRD  VSS PWL(0 0 {tread1} 0 {tread1+edge} {vdd} {tread1+width} {vdd} {tread1+width+edge} 0
+                   {tread2} 0 {tread2+edge} {vdd} {tread2+width} {vdd} {tread2+width+edge} 0)
VSPRE  SPRE VSS PWL(0 {vdd} {tread1} {vdd} {tread1+edge} 0 {tread1+width} 0 {tread1+width+edge} {vdd}
+                   {tread2} {vdd} {tread2+edge} 0 {tread2+width} 0 {tread2+width+edge} {vdd})
VSTM   STM  VSS PWL(0 0 {tread2-4n} 0 {tread2-4n+edge} {vdd})
XDRVRD  RD   SRD  VDDB VSS sg13g2_buf_2
XDRVPRE PRE  SPRE VDDB VSS sg13g2_buf_2
XDRVTM  TMQ  STM  VDDB VSS sg13g2_buf_2
XTIEHI  AHI  VDDB VSS sg13g2_tiehi
XTIELO  ALO  VDDB VSS sg13g2_tielo
XTIELOW WRLO VDDB VSS sg13g2_tielo

* ------------------------------------------------------------
*  Read path: decoder, row drivers, array, dummy row, replica
* ------------------------------------------------------------
XSLEEP RETLO PRE PRE_N VDDP VGOOD HOLD FOOT VDD VSS passim_sleep
XRETLO RETLO VDDB VSS sg13g2_tielo
XDEC AHI ALO AHI ALO RD WRLO
+    RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 RSEL_N4 RSEL_N5 RSEL_N6 RSEL_N7
+    RSEL_N8 RSEL_N9 RSEL_N10 RSEL_N11 RSEL_N12 RSEL_N13 RSEL_N14 RSEL_N15
+    WSEL_N0 WSEL_N1 WSEL_N2 WSEL_N3 WSEL_N4 WSEL_N5 WSEL_N6 WSEL_N7
+    WSEL_N8 WSEL_N9 WSEL_N10 WSEL_N11 WSEL_N12 WSEL_N13 WSEL_N14 WSEL_N15 VDDP VSS passim_decoder
XRD0  WL0  RL0  WSEL_N0  RSEL_N0  VDDP VSS passim_rowdriver
XRD1  WL1  RL1  WSEL_N1  RSEL_N1  VDDP VSS passim_rowdriver
XRD2  WL2  RL2  WSEL_N2  RSEL_N2  VDDP VSS passim_rowdriver
XRD3  WL3  RL3  WSEL_N3  RSEL_N3  VDDP VSS passim_rowdriver
XRD4  WL4  RL4  WSEL_N4  RSEL_N4  VDDP VSS passim_rowdriver
XRD5  WL5  RL5  WSEL_N5  RSEL_N5  VDDP VSS passim_rowdriver
XRD6  WL6  RL6  WSEL_N6  RSEL_N6  VDDP VSS passim_rowdriver
XRD7  WL7  RL7  WSEL_N7  RSEL_N7  VDDP VSS passim_rowdriver
XRD8  WL8  RL8  WSEL_N8  RSEL_N8  VDDP VSS passim_rowdriver
XRD9  WL9  RL9  WSEL_N9  RSEL_N9  VDDP VSS passim_rowdriver
XRD10 WL10 RL10 WSEL_N10 RSEL_N10 VDDP VSS passim_rowdriver
XRD11 WL11 RL11 WSEL_N11 RSEL_N11 VDDP VSS passim_rowdriver
XRD12 WL12 RL12 WSEL_N12 RSEL_N12 VDDP VSS passim_rowdriver
XRD13 WL13 RL13 WSEL_N13 RSEL_N13 VDDP VSS passim_rowdriver
XRD14 WL14 RL14 WSEL_N14 RSEL_N14 VDDP VSS passim_rowdriver
XRD15 WL15 RL15 WSEL_N15 RSEL_N15 VDDP VSS passim_rowdriver
XARRAY WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+      RL0 RL1 RL2 RL3 RL4 RL5 RL6 RL7 RL8 RL9 RL10 RL11 RL12 RL13 RL14 RL15
+      WRLO HOLD FOOT PRE_N WRLO SE
+      DLO DLO DLO DLO DLO DLO DLO DLO DLO DLO DLO DLO DLO DLO DLO DLO
+      Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VSSC VDD VDDP VSS passim_array
XFOOTER VSSC VGOOD VSS passim_footer
XTIEDLO DLO VDDB VSS sg13g2_tielo
XDUMMY RD RLD SLD FOOT VDD VDDP VSS passim_dummyrow
XREPLICA RLD SLD TMQ PRE PRE_N SE DONE VDD VDDP VSS passim_replica

* Each Q pin loaded by one flip-flop D input
XLOAD0  LQ0  LQN0  VSS Q0  VDDB VDDB VSS sg13g2_dfrbp_1

* ------------------------------------------------------------
*  Stored data: row 5 starts with 1 in column 0, so BLB falls
* ------------------------------------------------------------
* The cell powers up from these charges; the split is taken as a magnitude
* so that either stored value gives the same figure.
.ic v(xarray.xcol0.xcell5_q)={vdd} v(xarray.xcol0.xcell5_qb)=0

* ------------------------------------------------------------
*  Analysis
* ------------------------------------------------------------
* A looser truncation-error bound (trtol 20, default 7) saves a third of the
* timepoints. The run ends as RD of the TM read falls, after SE at every
* corner, so the restore that follows is not simulated.
.option method=gear reltol=1e-4 trtol=20
.tran 100p {tread2+width} uic
.save v(se) v(rd) v(rld) v(rl5) v(xarray.bl0) v(xarray.blb0) v(q0) v(done) v(vddp) v(vgood)

.meas tran splitn find par('v(xarray.bl0)-v(xarray.blb0)') when v(se)='vdd/2' rise=1 td=tread1
.meas tran splitt find par('v(xarray.bl0)-v(xarray.blb0)') when v(se)='vdd/2' rise=1 td=tread2
.meas tran split_mv param='abs(splitn) * 1e3'
.meas tran split_tm_mv param='abs(splitt) * 1e3'
.meas tran tm_ratio_pct param='abs(splitt / splitn) * 100'

.meas tran trl when v(rl5)='vdd/2' rise=1 td=tread1
.meas tran trld when v(rld)='vdd/2' rise=1 td=tread1
.meas tran rl_skew_ps param='(trl - trld) * 1e12'
.meas tran trd when v(rd)='vdd/2' rise=1 td=tread1
.meas tran tse when v(se)='vdd/2' rise=1 td=tread1
.meas tran rd_to_se_ns param='(tse - trd) * 1e9'

.end
