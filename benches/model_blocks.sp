* Passim read path model: column and replica block runs

* ============================================================
*  model_blocks.sp - column and replica blocks, forced lines
* ============================================================

* benches/model.py runs this deck. It puts the corner's models, the block
* netlist, the kit gates that the netlist lacks and the copy of one
* replica stack (model_stack) in place of the next line.
@MODEL_CELLS@

.param tpre=16n
.param edge=50p

* ------------------------------------------------------------
*  Supplies and sleep block
* ------------------------------------------------------------
* The run powers up from zero (uic), as the split bench does. VGOOD rises
* about 11 ns after the ramp at ss, and no bench input moves before 15 ns.
VVDD  VDD  VSS PWL(0 0 1n {vdd})
VVDDB VDDB VSS PWL(0 0 1n {vdd})
VVSS  VSS  0   0

XSLEEP RETLO PRE PRE_N VDDP VGOOD HOLD FOOT VDD VSS passim_sleep
XFOOTER VSSC VGOOD VSS passim_footer
XRETLO RETLO VDDB VSS sg13g2_tielo
XTIELO LO    VDDB VSS sg13g2_tielo
XTIEHI HI    VDDB VSS sg13g2_tiehi

* ------------------------------------------------------------
*  Bench drivers
* ------------------------------------------------------------
* RL5 of the column and RLD of the replica rise 1 ns before PRE falls at
* tpre and stay high, SE rises 5.2 ns after it and TMQ 5.4 ns after it.
* The first held level ends 2.5 ns after RLD, when its source line has
* fallen at ss.
VSPRE  SPRE  VSS PWL(0 {vdd} {tpre} {vdd} {tpre+edge} 0)
VSRSEL SRSEL VSS PWL(0 0 {tpre-1n} 0 {tpre-1n+edge} {vdd})
VSRD   SRD   VSS PWL(0 0 {tpre-1n} 0 {tpre-1n+edge} {vdd})
VSSE   SSE   VSS PWL(0 0 {tpre+5.2n} 0 {tpre+5.2n+edge} {vdd})
VSTM   STM   VSS PWL(0 0 {tpre+5.4n} 0 {tpre+5.4n+edge} {vdd})
XDRVPRE PRE    SPRE  VDDB VSS sg13g2_buf_2
XDRVRS  RSEL5N SRSEL VDDB VSS sg13g2_inv_2
XDRVSE  SED    SSE   VDDB VSS sg13g2_buf_2
XDRVRD  RD     SRD   VDDB VSS sg13g2_buf_2
XDRVTM  TMQ    STM   VDDB VSS sg13g2_buf_2

* ------------------------------------------------------------
*  Column, row 5 read
* ------------------------------------------------------------
* Other rows stand idle with their lines tied, and the bitlines float once
* PRE falls. Zero-volt sources pass RL5, SE, PRE_N and SL5 to the column,
* so that the charge that it takes on each line is seen. FSLREST draws 15
* times the column's SL5 current through the row supply, as the other 15
* columns of a row do.
XRD5   WL5 RL5 HI RSEL5N VDDP VSS passim_rowdriver
XROW5  VDDC5 WL5 RL5 SL5 FOOT LO HOLD VDD VSS passim_rowsupply
VIRL   RL5   RL5C  0
VISE   SED   SEC   0
VIPRE  PRE_N PRENC 0
VISL   SL5C  SL5   0
FSLREST VDD SL5 VISL 15

XCOL BLT BLB
+    VSS VSS VSS VSS VSS WL5 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+    VSS VSS VSS VSS VSS RL5C VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+    VDD VDD VDD VDD VDD SL5C VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+    VDD VDD VDD VDD VDD VDDC5 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+    PRENC LO LO SEC Q VSSC VDD VDDP VSS passim_column
XLOAD  LQ LQN VSS Q VDDB VDDB VSS sg13g2_dfrbp_1

* ------------------------------------------------------------
*  Replica with RBL forced, and one of its stacks
* ------------------------------------------------------------
* RBL follows VDD times one less FRAC, with RLD high: held steps in normal
* mode, held steps again with TMQ high, then a 4 ns ramp for the SE
* inverter's trip point. The stack copy shares RLD and SLD. The first step
* stands 1 % over VDD, so that the steps span RBL's own precharge level on
* VDDP.
XDUMMY RD RLD SLD FOOT VDD VDDP VSS passim_dummyrow
XREPLICA RLD SLD TMQ PRE PRE_N SE DONE VDD VDDP VSS passim_replica
XSTACK SRBL RLD SLD VDD VSS model_stack

VFRAC  FRAC VSS PWL(0 -0.01 {tpre+1.5n} -0.01 {tpre+1.55n} 0.1 {tpre+2.0n} 0.1 {tpre+2.05n} 0.2
+                   {tpre+2.5n} 0.2 {tpre+2.55n} 0.3 {tpre+3.0n} 0.3 {tpre+3.05n} 0.4
+                   {tpre+3.5n} 0.4 {tpre+3.55n} 0.5 {tpre+4.0n} 0.5 {tpre+4.05n} 0.6
+                   {tpre+4.5n} 0.6 {tpre+4.55n} 0.7 {tpre+5.0n} 0.7 {tpre+5.2n} -0.01
+                   {tpre+6.0n} -0.01 {tpre+6.05n} 0.1 {tpre+6.5n} 0.1 {tpre+6.55n} 0.2
+                   {tpre+7.0n} 0.2 {tpre+7.05n} 0.3 {tpre+7.5n} 0.3 {tpre+7.55n} 0.4
+                   {tpre+8.0n} 0.4 {tpre+8.05n} 0.5 {tpre+8.5n} 0.5 {tpre+8.55n} 0.6
+                   {tpre+9.0n} 0.6 {tpre+9.05n} 0.7 {tpre+9.5n} 0.7 {tpre+9.7n} 0.3
+                   {tpre+13.7n} 0.7)
BRBL   RBLF  VSS V = v(VDD) * (1 - v(FRAC))
VIRBL  RBLF  XREPLICA.RBL 0
BSRBL  SRBLF VSS V = v(VDD) * (1 - v(FRAC))
VISRBL SRBLF SRBL 0

* ------------------------------------------------------------
*  Stored data: row 5 holds 1, so BLB is the falling line
* ------------------------------------------------------------
.ic v(xcol.xcell5_q)={vdd} v(xcol.xcell5_qb)=0

* ------------------------------------------------------------
*  Analysis
* ------------------------------------------------------------
.option method=gear reltol=1e-4
.tran 50p {tpre+13.8n} uic
.save v(vdd) v(vddp) i(virl) i(vise) i(vipre) v(rl5) v(sec) v(prenc)
+     v(xreplica.rbl) v(xreplica.sen1) i(virbl) i(visrbl) v(rld) v(tmq) v(frac)

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata blocks.txt v(vdd) v(vddp) i(virl) i(vise) i(vipre) v(rl5) v(sec) v(prenc) v(xreplica.rbl) v(xreplica.sen1) i(virbl) i(visrbl) v(rld) v(tmq) v(frac)
rusage totalcputime
.endc

.end
