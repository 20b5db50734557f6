* Passim read path model: sequencer, CLK to RD

* ============================================================
*  model_sequencer.sp - sequencer block, CLK to RD
* ============================================================

* benches/model.py runs this deck. It puts the corner's models, the block
* netlist and the kit gates that the netlist lacks in place of the next line.
@MODEL_CELLS@

.param edge=50p

* ------------------------------------------------------------
*  Supplies
* ------------------------------------------------------------
* The sequencer runs on VDDP in the macro. Here VDDP ramps with the
* supply and VGOOD is a bench input, so the sleep block is left out.
VVDDP VDDP VSS PWL(0 0 1n {vdd})
VVDD  VDD  VSS PWL(0 0 1n {vdd})
VVDDB VDDB VSS PWL(0 0 1n {vdd})
VVSS  VSS  0   0
XTIELO LO  VDDB VSS sg13g2_tielo
XTIEHI HI  VDDB VSS sg13g2_tiehi

* ------------------------------------------------------------
*  Bench drivers
* ------------------------------------------------------------
* Two edges clear the reset synchroniser and the third starts a read of
* row 5. PRDONE is held high, as the restored bitlines hold it.
VSGOOD SGOOD VSS PWL(0 0 1.5n 0 {1.5n+edge} {vdd})
VSCLK  SCLK  VSS PWL(0 0 2n 0 {2n+edge} {vdd} 2.8n {vdd} {2.8n+edge} 0
+                    3.6n 0 {3.6n+edge} {vdd} 4.4n {vdd} {4.4n+edge} 0
+                    5.2n 0 {5.2n+edge} {vdd} 6n {vdd} {6n+edge} 0)
VSRE   SRE   VSS PWL(0 0 4.6n 0 {4.6n+edge} {vdd})
XDRVGOOD VGOOD SGOOD VDDB VSS sg13g2_buf_2
XDRVCLK  CLK   SCLK  VDDB VSS sg13g2_buf_2
XDRVRE   RE    SRE   VDDB VSS sg13g2_buf_2

* ------------------------------------------------------------
*  Sequencer with the loads of RD
* ------------------------------------------------------------
XSEQ CLK HI LO HI LO
+    LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO
+    RE LO LO VGOOD LO LO LO LO HI HI
+    RD WR ASSIST PRE TMQ AQ0 AQ1 AQ2 AQ3
+    DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 RDY VDDP VSS passim_sequencer
XDEC AQ0 AQ1 AQ2 AQ3 RD WR
+    RS0 RS1 RS2 RS3 RS4 RS5 RS6 RS7 RS8 RS9 RS10 RS11 RS12 RS13 RS14 RS15
+    WS0 WS1 WS2 WS3 WS4 WS5 WS6 WS7 WS8 WS9 WS10 WS11 WS12 WS13 WS14 WS15 VDDP VSS passim_decoder
XDUMMY RD RLD SLD VSS VDD VDDP VSS passim_dummyrow

* ------------------------------------------------------------
*  Analysis
* ------------------------------------------------------------
.option method=gear reltol=1e-4
.tran 50p 6.5n uic

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata sequencer.txt v(clk) v(rd) v(vddp)
rusage totalcputime
.endc

.end
