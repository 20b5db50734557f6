* Passim column bench: write 0 and 1 into row 0, read each back

.param vdd=1.2
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/passim_bitcell.sp
.include ../spice/passim_precharge.sp
.include ../spice/passim_writedriver.sp
.include ../spice/passim_senseamp.sp
.include ../spice/passim_outlatch.sp
.include ../spice/passim_column.sp
.option method=gear reltol=1e-4

* ------------------------------------------------------------
*  Supplies
* ------------------------------------------------------------
VDD     VDD  0  {vdd}
VDDP    VDDP 0  {vdd}

* ------------------------------------------------------------
*  Stimulus, through kit buffers
* ------------------------------------------------------------
* Write 0 (1-3 ns), read (4-6.2 ns), write 1 (7-9 ns), read (10-12.2 ns).
* The cell starts at 1, so both writes flip it.
.param tr=50p
VPRE    PRE_IN 0 pwl(0 {vdd}  1n {vdd}  {1n+tr} 0  2.6n 0  {2.6n+tr} {vdd}  4n {vdd}  {4n+tr} 0
+                    6.1n 0  {6.1n+tr} {vdd}  7n {vdd}  {7n+tr} 0  8.6n 0  {8.6n+tr} {vdd}
+                    10n {vdd}  {10n+tr} 0  12.1n 0  {12.1n+tr} {vdd})
VWR     WR_IN  0 pwl(0 0  1.05n 0  {1.05n+tr} {vdd}  2.4n {vdd}  {2.4n+tr} 0
+                    7.05n 0  {7.05n+tr} {vdd}  8.4n {vdd}  {8.4n+tr} 0)
VD      D_IN   0 pwl(0 0  6.5n 0  {6.5n+tr} {vdd})
VWL     WL_IN  0 pwl(0 0  1.2n 0  {1.2n+tr} {vdd}  2.2n {vdd}  {2.2n+tr} 0
+                    7.2n 0  {7.2n+tr} {vdd}  8.2n {vdd}  {8.2n+tr} 0)
VRL     RL_IN  0 pwl(0 0  4.1n 0  {4.1n+tr} {vdd}  5.9n {vdd}  {5.9n+tr} 0
+                    10.1n 0  {10.1n+tr} {vdd}  11.9n {vdd}  {11.9n+tr} 0)
VSE     SE_IN  0 pwl(0 0  4.6n 0  {4.6n+tr} {vdd}  6n {vdd}  {6n+tr} 0
+                    10.6n 0  {10.6n+tr} {vdd}  12n {vdd}  {12n+tr} 0)

XBPRE   PRE_N  PRE_IN VDD  0  sg13g2_inv_4
XBWR    WR     WR_IN  VDDP 0  sg13g2_buf_4
XBD     D      D_IN   VDDP 0  sg13g2_buf_1
XBWL    WL0    WL_IN  VDDP 0  sg13g2_buf_4
XBRL    RL0    RL_IN  VDDP 0  sg13g2_buf_4
XBSL    SL0    RL_IN  VDD  0  sg13g2_inv_4
XBSE    SE     SE_IN  VDDP 0  sg13g2_buf_4

* SE load of the other 15 sense amplifiers and its wire, estimated
CSE     SE 0 60f

* ------------------------------------------------------------
*  Column, rows 1-15 idle
* ------------------------------------------------------------
XCOL BL BLB
+ WL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ RL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ SL0 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ PRE_N D WR SE Q 0 VDD VDDP 0 passim_column

* Q load, one flop D input
XFLOP   QF QFN 0 Q VDDP VDDP 0 sg13g2_dfrbp_1

.ic v(xcol.xcell0.q)=1.2 v(xcol.xcell0.qb)=0 v(xcol.xlatch.qset)=1.2 v(xcol.xlatch.qreset)=0

* ------------------------------------------------------------
*  Measurements
* ------------------------------------------------------------
.tran 5p 13n
.save v(BL) v(BLB) v(SE) v(Q) v(VDD)

.control
run
let half = 0.5 * v(VDD)[0]
meas tran q_read0 find v(Q) at=6.9n
meas tran q_read1 find v(Q) at=12.9n
meas tran t_read0 trig v(SE) val=$&half rise=1 targ v(Q) val=$&half fall=1
meas tran t_read1 trig v(SE) val=$&half rise=2 targ v(Q) val=$&half rise=1
let err = 0
if q_read0 > half
  let err = err + 1
end
if q_read1 < half
  let err = err + 1
end
echo "errors = $&err"
let delay_ns = 1e9 * t_read0
if t_read1 > t_read0
  let delay_ns = 1e9 * t_read1
end
echo "read_delay_ns = $&delay_ns"
rusage totalcputime
.endc

.end
