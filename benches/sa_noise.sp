* Passim sense amplifier input-referred noise, estimate from .noise

.param vdd=1.2
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/passim_replica.sp
.include ../spice/passim_outlatch.sp

* ------------------------------------------------------------
*  Bias at the decision point
* ------------------------------------------------------------
* ngspice has no periodic noise analysis, so this is an estimate. With
* SE fully high the operating point is the collapsed latch, where the
* input has almost no gain. SE is therefore held part way (0.46 VDD):
* the narrow tail conducts, the delayed wide tail stays off and the
* reset devices act as loads on X1 and X2, which is the integration
* phase at reduced current. The noise on X1-X2 is referred to the
* input over 10 MHz to 5 GHz (a window of about 100 ps).
*
* The amplifier's own isolation is off at any SE that lets the tail
* conduct, so its gates float and .noise sees no gain from the bitline.
* The replica's copy, passim_dummysense, has the same pair, tail and latch
* with its input devices held on, so the figure is the noise referred to
* the gates. The kT/C of the gates sampled at isolation is not included.
VDD     VDD  0  {vdd}
VDDP    VDDP 0  {vdd}
VCM     CM   0  {vdd-0.03}
VIN     BL   CM dc 0 ac 1
VREF    BLB  CM dc 0
VSE     SE   0  {0.46*vdd}

XSA     BL BLB SE OUTBL OUTBLB VDDP 0 passim_dummysense
XLATCH  OUTBL OUTBLB Q VDDP 0 passim_outlatch
XFLOP   QF QFN 0 Q VDDP VDDP 0 sg13g2_dfrbp_1

.control
op
let wide_tail = v(xsa.sedly)
let half = 0.5 * v(VDDP)
noise v(xsa.x1, xsa.x2) VIN dec 20 10meg 5g
setplot noise2
let noise_uv = 1e6 * inoise_total
* No figure when the wide tail is on, because the bias is then wrong
if op1.wide_tail < op1.half
  echo "noise_uv = $&noise_uv"
else
  echo "sa_noise bias check failed: delayed tail on"
end
rusage totalcputime
.endc

.end
