* Passim sequencer transistor netlist, one read and one write at tt

* ============================================================
*  sequencer_tt.sp - generated sequencer netlist in ngspice
* ============================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/rtl/passim_sequencer.sp
.include ../../spice/passim_writetimer.sp

.param vdd=1.2
.option method=gear reltol=1e-4

* ------------------------------------------------------------
*  Supply and inputs
* ------------------------------------------------------------
* The supply ramps from zero and the transient starts from zero state,
* because the operating point of the flops does not converge reliably.
VVDDP   VDDP  0     pwl(0 0 0.3n {vdd})
VVSS    VSS   0     0

VCLKS   CLKS  0     pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
VGDS    VGDS  0     pwl(0 0 12n 0 12.05n {vdd})
VRES    RES   0     pwl(0 0 30n 0 30.05n {vdd} 40n {vdd} 40.05n 0)
VWES    WES   0     pwl(0 0 50n 0 50.05n {vdd} 60n {vdd} 60.05n 0)
VTMS    TMS   0     pwl(0 0 30n 0 30.05n {vdd} 40n {vdd} 40.05n 0)
VA0S    A0S   0     pwl(0 0 30n 0 30.05n {vdd} 60n {vdd} 60.05n 0)

RCLK    CLKS  CLKR  1k
RVGD    VGDS  VGDR  1k
RRE     RES   RER   1k
RWE     WES   WER   1k
RTM     TMS   TMR   1k
RA0     A0S   A0R   1k
XBCLK   CLK   CLKR        VDDP VSS  sg13g2_buf_2
XBVGD   VGOOD VGDR        VDDP VSS  sg13g2_buf_1
XBRE    RE    RER         VDDP VSS  sg13g2_buf_1
XBWE    WE    WER         VDDP VSS  sg13g2_buf_1
XBTM    TM    TMR         VDDP VSS  sg13g2_buf_1
XBA0    A0    A0R         VDDP VSS  sg13g2_buf_1

* Static address and data through a source resistance (A = 1 or 0, D = 0xA5C3)
RA1 A1 VSS 1k
RA2 A2 VDDP 1k
RA3 A3 VSS 1k
RD0 D0 VDDP 1k
RD1 D1 VDDP 1k
RD2 D2 VSS 1k
RD3 D3 VSS 1k
RD4 D4 VSS 1k
RD5 D5 VSS 1k
RD6 D6 VDDP 1k
RD7 D7 VDDP 1k
RD8 D8 VDDP 1k
RD9 D9 VSS 1k
RD10 D10 VDDP 1k
RD11 D11 VSS 1k
RD12 D12 VSS 1k
RD13 D13 VDDP 1k
RD14 D14 VSS 1k
RD15 D15 VDDP 1k

* ------------------------------------------------------------
*  Sequencer, write timer and dummy sense amplifier
* ------------------------------------------------------------
XSEQ CLK A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ RE WE TM VGOOD DONE TA TW DWL PDONE RD WR ASSIST PRE TMQ AQ0 AQ1 AQ2 AQ3
+ DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 RDY VDDP VSS
+ passim_sequencer

XTIMER  WR TA TW DWL PRE PDONE VDDP VSS  passim_writetimer

* DONE rises about 0.7 ns after RD and falls once PRE has been back for
* one delay gate, as the replica's dummy sense amplifier would.
XDNR1   DR1   RD          VDDP VSS  sg13g2_dlygate4sd3_1
XDNR2   DR2   DR1         VDDP VSS  sg13g2_dlygate4sd3_1
XDNP1   DP1   PRE         VDDP VSS  sg13g2_dlygate4sd1_1
XDNP2   DPN   DP1         VDDP VSS  sg13g2_inv_1
XDONE   DONE  DR2   DPN   VDDP VSS  sg13g2_and2_1

* Loads: the decoder and write drivers on RD and WR, the sleep block on PRE
XLDRD1  NR1   RD          VDDP VSS  sg13g2_inv_1
XLDRD2  NR2   RD          VDDP VSS  sg13g2_inv_1
XLDRD3  NR3   RD          VDDP VSS  sg13g2_inv_1
XLDRD4  NR4   RD          VDDP VSS  sg13g2_inv_1
XLDPRE  NPRE  PRE         VDDP VSS  sg13g2_inv_2
CLDWR   WR    VSS   40f
CLDAS   ASSIST VSS  30f

* ------------------------------------------------------------
*  Run and checks
* ------------------------------------------------------------
.tran 20p 80n 0 100p uic

.control
save v(CLK) v(VGOOD) v(RDY) v(RD) v(WR) v(ASSIST) v(PRE) v(DONE) v(DWL) v(PDONE) v(TMQ) v(AQ0) v(AQ2) v(DQ0) v(DQ2) v(VDDP)
run
let half = 0.6
let t_rdy0 = -1
let t_rd = -1
let t_rdw = -1
let t_rdyr = -1
let t_wr = -1
let t_as = -1
let t_rdyw = -1
let t_prew = -1
let t_dwl = -1
meas tran t_rdy0 trig v(VGOOD) val=0.6 rise=1 targ v(RDY) val=0.6 td=1n rise=1
meas tran t_rd   trig v(CLK) val=0.6 td=34n rise=1 targ v(RD) val=0.6 td=1n rise=1
meas tran t_rdw  trig v(RD) val=0.6 td=1n rise=1 targ v(RD) val=0.6 td=1n fall=1
meas tran t_rdyr trig v(CLK) val=0.6 td=34n rise=1 targ v(RDY) val=0.6 td=36n rise=1
meas tran t_wr   trig v(WR) val=0.6 td=1n rise=1 targ v(WR) val=0.6 td=1n fall=1
meas tran t_as   trig v(ASSIST) val=0.6 td=1n rise=1 targ v(ASSIST) val=0.6 td=1n fall=1
meas tran t_rdyw trig v(CLK) val=0.6 td=54n rise=1 targ v(RDY) val=0.6 td=56n rise=1
meas tran t_dwl  trig v(WR) val=0.6 td=54n fall=1 targ v(DWL) val=0.6 td=54n fall=1
meas tran t_prew trig v(DWL) val=0.6 td=54n fall=1 targ v(PRE) val=0.6 td=54n rise=1
meas tran tmq_read find v(TMQ) at=37n
meas tran aq0_read find v(AQ0) at=37n
meas tran aq2_read find v(AQ2) at=37n
meas tran dq0_write find v(DQ0) at=57n
meas tran dq2_write find v(DQ2) at=57n
meas tran pre_reset find v(PRE) at=10n
meas tran rdy_reset find v(RDY) at=10n
meas tran rd_high_write max v(RD) from=54n to=80n
meas tran wr_high_read max v(WR) from=30n to=50n
if ( t_rdy0 > 0 & t_rd > 0 & t_rdw > 0 & t_rdyr > 0 & t_wr > 0 & t_as > 0 & t_rdyw > 0 & t_prew > 0 )
  let rdy_after_vgood_ns = t_rdy0*1e9
  let clk_to_rd_ns       = t_rd*1e9
  let rd_width_ns        = t_rdw*1e9
  let read_cycle_ns      = t_rdyr*1e9
  let wr_width_ns        = t_wr*1e9
  let assist_width_ns    = t_as*1e9
  let write_cycle_ns     = t_rdyw*1e9
  let pre_after_dwl_ns   = t_prew*1e9
  print rdy_after_vgood_ns clk_to_rd_ns rd_width_ns read_cycle_ns wr_width_ns assist_width_ns write_cycle_ns pre_after_dwl_ns
  print tmq_read aq0_read aq2_read dq0_write dq2_write pre_reset rdy_reset rd_high_write wr_high_read
else
  echo "sequencer: a handshake did not complete"
  quit 1
end
rusage totaltime
.endc

.end
