* Passim write timer taps, dummy word line and precharge timer

* ============================================================
*  writetimer.sp - tap delays of the write and precharge timers
* ============================================================

* Kit models and gates for a hand run; the sign-off tool supplies its own
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/passim_writetimer.sp

.param vdd=1.2
.option method=gear reltol=1e-4

* ------------------------------------------------------------
*  Supplies and stimulus
* ------------------------------------------------------------
* The supply ramps from zero because the kit gates' operating point
* does not always converge at ss
VVDDP   VDDP  0     pwl(0 0 0.3n {vdd})
VVSS    VSS   0     0

* WR high 4 to 7 ns. PRE low 4 to 8 ns, then a short 0.3 ns low pulse
* at 12 ns to show that a short access cannot pass an early PDONE.
VWRS    WRS   0     pwl(0 0 4n 0 4.05n {vdd} 7n {vdd} 7.05n 0)
VPRES   PRES  0     pwl(0 {vdd} 4n {vdd} 4.05n 0 8n 0 8.05n {vdd} 12n {vdd} 12.05n 0 12.3n 0 12.35n {vdd})
RWRS    WRS   WRR   1k
RPRES   PRES  PRER  1k
XWRB    WR    WRR         VDDP VSS  sg13g2_buf_2
XPREB   PRE   PRER        VDDP VSS  sg13g2_buf_2

* ------------------------------------------------------------
*  Timer and its sequencer loads
* ------------------------------------------------------------
XTIMER  WR TA TW DWL PRE PRDONE PDONE VDDP VSS  passim_writetimer

XLDTA   NTA   TA          VDDP VSS  sg13g2_inv_1
XLDTW   NTW   TW          VDDP VSS  sg13g2_inv_1
XLDDWL  NDWL  DWL         VDDP VSS  sg13g2_inv_1
XLDPD   NPD   PDONE       VDDP VSS  sg13g2_inv_1

* ------------------------------------------------------------
*  Measurements
* ------------------------------------------------------------
.tran 2p 16n uic

.control
save v(WR) v(TA) v(TW) v(DWL) v(PRE) v(PDONE) v(VDDP)
run
let half = 0.5*v(VDDP)[length(v(VDDP))-1]
let ta_s = -1
let tw_s = -1
let dwlup_s = -1
let dwldn_s = -1
let twdn_s = -1
let pdone_s = -1
let pdonedn_s = -1
let pdshort_s = -1
meas tran ta_s      trig v(WR)  val=$&half td=3.5n rise=1 targ v(TA)    val=$&half td=3.5n rise=1
meas tran tw_s      trig v(WR)  val=$&half td=3.5n rise=1 targ v(TW)    val=$&half td=3.5n rise=1
meas tran dwlup_s   trig v(WR)  val=$&half td=3.5n rise=1 targ v(DWL)   val=$&half td=3.5n rise=1
meas tran dwldn_s   trig v(WR)  val=$&half td=3.5n fall=1 targ v(DWL)   val=$&half td=3.5n fall=1
meas tran twdn_s    trig v(WR)  val=$&half td=3.5n fall=1 targ v(TW)    val=$&half td=3.5n fall=1
meas tran pdone_s   trig v(PRE) val=$&half td=3.5n rise=1 targ v(PDONE) val=$&half td=3.5n rise=1
meas tran pdonedn_s trig v(PRE) val=$&half td=3.5n fall=1 targ v(PDONE) val=$&half td=3.5n fall=1
meas tran pdshort_s trig v(PRE) val=$&half td=3.5n rise=2 targ v(PDONE) val=$&half td=3.5n rise=2
meas tran pdglitch  max v(PDONE) from=12.4n to=12.7n

if ( ta_s > 0 & tw_s > 0 & dwlup_s > 0 & dwldn_s > 0 & twdn_s > 0 & pdone_s > 0 & pdonedn_s > 0 & pdshort_s > 0 )
  let ta_ns          = ta_s*1e9
  let tw_ns          = tw_s*1e9
  let dwl_rise_ns    = dwlup_s*1e9
  let ta_after_wl_ns = (ta_s - dwlup_s)*1e9
  let tw_after_wl_ns = (tw_s - dwlup_s)*1e9
  let dwl_fall_ns    = dwldn_s*1e9
  let tw_fall_ns     = twdn_s*1e9
  let pdone_ns       = pdone_s*1e9
  let pdone_fall_ns  = pdonedn_s*1e9
  let pdone_short_ns = pdshort_s*1e9
  let pdone_glitch_v = pdglitch
  print ta_ns tw_ns dwl_rise_ns ta_after_wl_ns tw_after_wl_ns dwl_fall_ns tw_fall_ns
  print pdone_ns pdone_fall_ns pdone_short_ns pdone_glitch_v
else
  echo "writetimer: a tap did not switch"
  quit 1
end
rusage totalcputime
.endc

.end
