* Passim read path model: read path with 16 drawn columns

* ============================================================
*  model_path.sp - read path delays with 16 drawn columns
* ============================================================

* benches/model.py runs this deck. It puts the corner's models, the block
* netlist and the kit gates that the netlist lacks in place of the next line.
@MODEL_CELLS@

.param tread=16n
.param edge=50p

* ------------------------------------------------------------
*  Supplies
* ------------------------------------------------------------
* The run powers up from zero (uic), as the split bench does
VVDD  VDD  VSS PWL(0 0 1n {vdd})
VVDDB VDDB VSS PWL(0 0 1n {vdd})
VVSS  VSS  0   0

* ------------------------------------------------------------
*  Bench drivers: row 5 addressed, one normal read
* ------------------------------------------------------------
* RD rises at 16 ns, as in the split deck's first read, and stays high to
* the end of the run. T_FIX_TM comes from the split run's TM read, so this
* run holds no TM read.
VSRD   SRD  VSS PWL(0 0 {tread} 0 {tread+edge} {vdd})
VSPRE  SPRE VSS PWL(0 {vdd} {tread} {vdd} {tread+edge} 0)
VSTM   STM  VSS 0
XDRVRD  RD   SRD  VDDB VSS sg13g2_buf_2
XDRVPRE PRE  SPRE VDDB VSS sg13g2_buf_2
XDRVTM  TMQ  STM  VDDB VSS sg13g2_buf_2
XTIEHI  AHI  VDDB VSS sg13g2_tiehi
XTIELO  ALO  VDDB VSS sg13g2_tielo
XTIELOW WRLO VDDB VSS sg13g2_tielo
XRETLO  RETLO VDDB VSS sg13g2_tielo

* ------------------------------------------------------------
*  Read path: decoder, row drivers, row supplies, dummy row, replica
* ------------------------------------------------------------
XSLEEP RETLO PRE PRE_N VDDP VGOOD HOLD FOOT VDD VSS passim_sleep
XFOOTER VSSC VGOOD VSS passim_footer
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
XROW0  VDDC0  WL0  RL0  SL0  FOOT WRLO HOLD VDD VSS passim_rowsupply
XROW1  VDDC1  WL1  RL1  SL1  FOOT WRLO HOLD VDD VSS passim_rowsupply
XROW2  VDDC2  WL2  RL2  SL2  FOOT WRLO HOLD VDD VSS passim_rowsupply
XROW3  VDDC3  WL3  RL3  SL3  FOOT WRLO HOLD VDD VSS passim_rowsupply
XROW4  VDDC4  WL4  RL4  SL4  FOOT WRLO HOLD VDD VSS passim_rowsupply
XROW5  VDDC5  WL5  RL5  SL5  FOOT WRLO HOLD VDD VSS passim_rowsupply
XROW6  VDDC6  WL6  RL6  SL6  FOOT WRLO HOLD VDD VSS passim_rowsupply
XROW7  VDDC7  WL7  RL7  SL7  FOOT WRLO HOLD VDD VSS passim_rowsupply
XROW8  VDDC8  WL8  RL8  SL8  FOOT WRLO HOLD VDD VSS passim_rowsupply
XROW9  VDDC9  WL9  RL9  SL9  FOOT WRLO HOLD VDD VSS passim_rowsupply
XROW10 VDDC10 WL10 RL10 SL10 FOOT WRLO HOLD VDD VSS passim_rowsupply
XROW11 VDDC11 WL11 RL11 SL11 FOOT WRLO HOLD VDD VSS passim_rowsupply
XROW12 VDDC12 WL12 RL12 SL12 FOOT WRLO HOLD VDD VSS passim_rowsupply
XROW13 VDDC13 WL13 RL13 SL13 FOOT WRLO HOLD VDD VSS passim_rowsupply
XROW14 VDDC14 WL14 RL14 SL14 FOOT WRLO HOLD VDD VSS passim_rowsupply
XROW15 VDDC15 WL15 RL15 SL15 FOOT WRLO HOLD VDD VSS passim_rowsupply
XDUMMY RD RLD SLDD FOOT VDD VDDP VSS passim_dummyrow
XREPLICA RLD SLD TMQ PRE PRE_N SE DONE VDD VDDP VSS passim_replica

* Zero-volt sources pass the source line currents of the replica and of
* the drawn column, which are their stacks' read currents
VISLD    SLD SLDD 0

* ------------------------------------------------------------
*  Sixteen drawn columns
* ------------------------------------------------------------
* Column 0's source line of row 5 passes a zero-volt source, so that its
* stack's read current is seen apart from the other fifteen. The lines
* between the columns carry their estimated wire as in the array.
XCOL0 BL0 BLB0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+     RL0 RL1 RL2 RL3 RL4 RL5 RL6 RL7 RL8 RL9 RL10 RL11 RL12 RL13 RL14 RL15
+     SL0 SL1 SL2 SL3 SL4 SL5C SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+     VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+     PRE_N WRLO WRLO SE Q0 VSSC VDD VDDP VSS passim_column
XCOL1 BL1 BLB1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+     RL0 RL1 RL2 RL3 RL4 RL5 RL6 RL7 RL8 RL9 RL10 RL11 RL12 RL13 RL14 RL15
+     SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+     VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+     PRE_N WRLO WRLO SE Q1 VSSC VDD VDDP VSS passim_column
XCOL2 BL2 BLB2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+     RL0 RL1 RL2 RL3 RL4 RL5 RL6 RL7 RL8 RL9 RL10 RL11 RL12 RL13 RL14 RL15
+     SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+     VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+     PRE_N WRLO WRLO SE Q2 VSSC VDD VDDP VSS passim_column
XCOL3 BL3 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+     RL0 RL1 RL2 RL3 RL4 RL5 RL6 RL7 RL8 RL9 RL10 RL11 RL12 RL13 RL14 RL15
+     SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+     VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+     PRE_N WRLO WRLO SE Q3 VSSC VDD VDDP VSS passim_column
XCOL4 BL4 BLB4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+     RL0 RL1 RL2 RL3 RL4 RL5 RL6 RL7 RL8 RL9 RL10 RL11 RL12 RL13 RL14 RL15
+     SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+     VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+     PRE_N WRLO WRLO SE Q4 VSSC VDD VDDP VSS passim_column
XCOL5 BL5 BLB5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+     RL0 RL1 RL2 RL3 RL4 RL5 RL6 RL7 RL8 RL9 RL10 RL11 RL12 RL13 RL14 RL15
+     SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+     VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+     PRE_N WRLO WRLO SE Q5 VSSC VDD VDDP VSS passim_column
XCOL6 BL6 BLB6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+     RL0 RL1 RL2 RL3 RL4 RL5 RL6 RL7 RL8 RL9 RL10 RL11 RL12 RL13 RL14 RL15
+     SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+     VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+     PRE_N WRLO WRLO SE Q6 VSSC VDD VDDP VSS passim_column
XCOL7 BL7 BLB7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+     RL0 RL1 RL2 RL3 RL4 RL5 RL6 RL7 RL8 RL9 RL10 RL11 RL12 RL13 RL14 RL15
+     SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+     VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+     PRE_N WRLO WRLO SE Q7 VSSC VDD VDDP VSS passim_column
XCOL8 BL8 BLB8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+     RL0 RL1 RL2 RL3 RL4 RL5 RL6 RL7 RL8 RL9 RL10 RL11 RL12 RL13 RL14 RL15
+     SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+     VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+     PRE_N WRLO WRLO SE Q8 VSSC VDD VDDP VSS passim_column
XCOL9 BL9 BLB9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+     RL0 RL1 RL2 RL3 RL4 RL5 RL6 RL7 RL8 RL9 RL10 RL11 RL12 RL13 RL14 RL15
+     SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+     VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+     PRE_N WRLO WRLO SE Q9 VSSC VDD VDDP VSS passim_column
XCOL10 BL10 BLB10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+     RL0 RL1 RL2 RL3 RL4 RL5 RL6 RL7 RL8 RL9 RL10 RL11 RL12 RL13 RL14 RL15
+     SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+     VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+     PRE_N WRLO WRLO SE Q10 VSSC VDD VDDP VSS passim_column
XCOL11 BL11 BLB11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+     RL0 RL1 RL2 RL3 RL4 RL5 RL6 RL7 RL8 RL9 RL10 RL11 RL12 RL13 RL14 RL15
+     SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+     VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+     PRE_N WRLO WRLO SE Q11 VSSC VDD VDDP VSS passim_column
XCOL12 BL12 BLB12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+     RL0 RL1 RL2 RL3 RL4 RL5 RL6 RL7 RL8 RL9 RL10 RL11 RL12 RL13 RL14 RL15
+     SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+     VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+     PRE_N WRLO WRLO SE Q12 VSSC VDD VDDP VSS passim_column
XCOL13 BL13 BLB13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+     RL0 RL1 RL2 RL3 RL4 RL5 RL6 RL7 RL8 RL9 RL10 RL11 RL12 RL13 RL14 RL15
+     SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+     VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+     PRE_N WRLO WRLO SE Q13 VSSC VDD VDDP VSS passim_column
XCOL14 BL14 BLB14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+     RL0 RL1 RL2 RL3 RL4 RL5 RL6 RL7 RL8 RL9 RL10 RL11 RL12 RL13 RL14 RL15
+     SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+     VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+     PRE_N WRLO WRLO SE Q14 VSSC VDD VDDP VSS passim_column
XCOL15 BL15 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+     RL0 RL1 RL2 RL3 RL4 RL5 RL6 RL7 RL8 RL9 RL10 RL11 RL12 RL13 RL14 RL15
+     SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+     VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+     PRE_N WRLO WRLO SE Q15 VSSC VDD VDDP VSS passim_column
VISL     SL5C  SL5   0
CWSE     SE    VSS   150f
CWPREN   PRE_N VSS   150f

* Each Q pin loaded by one flip-flop D input
XLOAD0  LQ0  LQN0  VSS Q0  VDDB VDDB VSS sg13g2_dfrbp_1

* ------------------------------------------------------------
*  Stored data: row 5 starts with 1 in column 0, so BLB falls
* ------------------------------------------------------------
* The output latch starts at 0, so that Q0 moves on the normal read
.ic v(xcol0.xcell5_q)={vdd} v(xcol0.xcell5_qb)=0
.ic v(xcol0.xlatch_qset)=0 v(xcol0.xlatch_qreset)={vdd}

* ------------------------------------------------------------
*  Analysis
* ------------------------------------------------------------
* A looser truncation-error bound (trtol 20, default 7) saves a third of the
* timepoints. The run ends 6.5 ns after RD rises, when Q0 has followed the
* amplifier at ss with about 0.8 ns to spare.
.option method=gear reltol=1e-4 trtol=20
.tran 100p {tread+6.5n} uic
.save i(visl) i(visld) v(vddp) v(rd) v(rl5) v(rld) v(sl5) v(sld) v(xreplica.rbl) v(se) v(xcol0.outbl) v(xcol0.outblb) v(q0) v(bl0) v(blb0)

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata path.txt i(visl) i(visld) v(vddp) v(rd) v(rl5) v(rld) v(sl5) v(sld) v(xreplica.rbl) v(se) v(xcol0.outbl) v(xcol0.outblb) v(q0) v(bl0) v(blb0)
rusage totalcputime
.endc

.end
