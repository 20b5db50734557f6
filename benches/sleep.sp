* Passim sleep block wake-up, VDDP droop and switch leakage

* ============================================================
*  sleep.sp - wake-up, VDDP droop, retention leakage
* ============================================================

* Kit models and gates for a hand run; the sign-off tool supplies its own
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/passim_sleep.sp

.param vdd=1.2
.param cycle=10n
.param burst=2.7n
.param iread={1.65p/2.7n}
.option method=gear reltol=1e-4

* ------------------------------------------------------------
*  Supplies
* ------------------------------------------------------------
* Both supplies ramp from zero with the transient started at zero state,
* because the operating point of the kit gates does not always converge.
VVDD    VDD   0     pwl(0 0 0.3n {vdd})
VVDDR   VDDR  0     pwl(0 0 0.3n {vdd})
VVSS    VSS   0     0

* ------------------------------------------------------------
*  Awake instance: wake at 5 ns, reads from 40 ns on a 10 ns cycle
* ------------------------------------------------------------
VRETS   RETS  0     pwl(0 {vdd} 5n {vdd} 5.05n 0)
RRETS   RETS  RETR  1k
XRETD   RET   RETR        VDD  VSS  sg13g2_buf_1

* PRE comes from a VDDP gate, low during each read burst
VPRES   PRES  0     pulse(0 {vdd} 40n 50p 50p {burst} {cycle})
RPRES   PRES  PRER  1k
XPRED   PRE   PRER        VDDP VSS  sg13g2_inv_1

XSLEEP  RET PRE PRE_N VDDP VGOOD HOLD FOOT VDD VSS  passim_sleep

* Periphery stand-in: its capacitance and the read charge of each access
CPERI   VDDP  VSS   2p
IREAD   VDDP  VSS   pulse(0 {iread} 40n 50p 50p {burst} {cycle})

* Footer carries 16 cells and 16 replica stacks during each read
IFOOT   VSS   FOOT  pulse(0 400u 40n 50p 50p {burst} {cycle})

* Next stages: 51 precharge gates, 16 row supplies, the sequencer
XMPCLD  VDD   PRE_N VDD   VDD   sg13_lv_pmos  w=1u  l=0.13u  ng=1  m=51
CPREN   PRE_N VSS   30f
CHOLD   HOLD  VSS   50f
XLDVG1  NVG1  VGOOD       VDDP VSS  sg13g2_inv_1
XLDVG2  NVG2  VGOOD       VDDP VSS  sg13g2_inv_1

* ------------------------------------------------------------
*  Retention instance: VDDP collapsed, switch leakage into it
* ------------------------------------------------------------
VRETH   RETH  0     pwl(0 0 0.3n {vdd})
RRETH   RETH  RETHR 1k
XRETHD  RETX  RETHR       VDD  VSS  sg13g2_buf_1
VVDDPR  VDDPR 0     0
XSLEEPR RETX  VSS PRE_NR VDDPR VGOODR HOLDR FOOTR VDDR VSS  passim_sleep
XMPCLDR VDDR  PRE_NR VDDR VDDR  sg13_lv_pmos  w=1u  l=0.13u  ng=1  m=51
CHOLDR  HOLDR VSS   50f

* ------------------------------------------------------------
*  Measurements
* ------------------------------------------------------------
.tran 5p 80n uic

.control
save v(RET) v(VDDP) v(VGOOD) v(PRE) v(PRE_N) v(FOOT) v(HOLD) v(VDD) i(VVDDPR) i(VVDDR) i(VRETH) v(VGOODR) v(HOLDR)
run
let vfull = v(VDD)[length(v(VDD))-1]
let half = 0.5*vfull
let ninety = 0.9*vfull
let ramp_s = -1
let vgood_s = -1
let pren_fall_s = -1
let pren_rise_s = -1
meas tran ramp_s      trig v(RET) val=$&half td=4n fall=1 targ v(VDDP)  val=$&ninety rise=1
meas tran vgood_s     trig v(RET) val=$&half td=4n fall=1 targ v(VGOOD) val=$&half  rise=1
meas tran vddp_vgood  find v(VDDP) when v(VGOOD)=$&half rise=1
meas tran pren_fall_s trig v(PRE) val=$&half td=45n rise=1 targ v(PRE_N) val=$&half td=45n fall=1
meas tran pren_rise_s trig v(PRE) val=$&half td=45n fall=1 targ v(PRE_N) val=$&half td=45n rise=1
meas tran vddp_avg    avg  v(VDDP) from=60n to=80n
meas tran vddp_least  min  v(VDDP) from=40n to=80n
meas tran foot_most   max  v(FOOT) from=60n to=80n
meas tran isw         avg  i(VVDDPR) from=60n to=80n
meas tran ivdd        avg  i(VVDDR)  from=60n to=80n
meas tran ret_vgood   max  v(VGOODR) from=60n to=80n
meas tran ret_hold    min  v(HOLDR)  from=60n to=80n

if ( ramp_s > 0 & vgood_s > 0 & pren_fall_s > 0 & pren_rise_s > 0 )
  let vddp_ramp_ns     = ramp_s*1e9
  let vgood_delay_ns   = vgood_s*1e9
  let vddp_at_vgood_v  = vddp_vgood
  let vddp_droop_mv    = (vfull - vddp_avg)*1e3
  let vddp_least_v     = vddp_least
  let foot_drop_mv     = foot_most*1e3
  let pre_n_fall_ps    = pren_fall_s*1e12
  let pre_n_rise_ps    = pren_rise_s*1e12
  let switch_leak_na   = isw*1e9
  let aon_leak_na      = (-ivdd)*1e9 - switch_leak_na
  let ret_vgood_v      = ret_vgood
  let ret_hold_v       = ret_hold
  print vddp_ramp_ns vgood_delay_ns vddp_at_vgood_v vddp_droop_mv vddp_least_v foot_drop_mv
  print pre_n_fall_ps pre_n_rise_ps switch_leak_na aon_leak_na ret_vgood_v ret_hold_v
else
  echo "sleep: wake-up or PRE_N edge not seen"
  quit 1
end
rusage totalcputime
.endc

.end
