* Passim sense amplifier offset: flip-point search on the column

.param vdd=1.2
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/passim_bitcell.sp
.include ../spice/passim_precharge.sp
.include ../spice/passim_writedriver.sp
.include ../spice/passim_senseamp.sp
.include ../spice/passim_outlatch.sp
.include ../build/extracted/passim_column.spice
.option method=gear reltol=1e-4

* ------------------------------------------------------------
*  Supplies
* ------------------------------------------------------------
VDD     VDD  0  {vdd}
VDDP    VDDP 0  {vdd}

* ------------------------------------------------------------
*  Bitline drive, 1 kohm source resistance
* ------------------------------------------------------------
* The common level sits 30 mV below VDD so that both inputs stay under
* the precharge level over the whole search range.
VCM     CM   0  {vdd-0.03}
VDIFF   DIFF 0  0
BBL     BLS  0  v = v(CM) + 0.5 * v(DIFF)
BBLB    BLBS 0  v = v(CM) - 0.5 * v(DIFF)
RBL     BLS  BL   1k
RBLB    BLBS BLB  1k

* ------------------------------------------------------------
*  Controls, through kit gates
* ------------------------------------------------------------
VSE     SE_IN  0 pwl(0 0  0.3n 0  0.35n {vdd})
XBSE    SE     SE_IN  VDDP 0  sg13g2_buf_16
XBPRE   PRE_N  0      VDD  0  sg13g2_inv_1
XBWR    WR     0      VDDP 0  sg13g2_buf_1
XBD     D      0      VDDP 0  sg13g2_buf_1

* SE load of the other 15 drawn columns (22.8 fF of extracted wiring and
* about 6 fF of gates each) and the 150 fF line between the columns, from
* a driver as strong as the replica's inv_16
CSE     SE 0 575f

* ------------------------------------------------------------
*  Column, all rows idle
* ------------------------------------------------------------
XCOL BL BLB
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ PRE_N D WR SE Q 0 VDD VDDP 0 passim_column

XFLOP   QF QFN 0 Q VDDP VDDP 0 sg13g2_dfrbp_1

.save v(xcol.outbl) v(xcol.outblb)

* ------------------------------------------------------------
*  Bisection from plus and minus 3 sigma (27 mV), 8 steps
* ------------------------------------------------------------
* The input is changed with alter, so every step keeps the same
* mismatch draw. Each step runs 2 ns: the extracted amplifier's output
* falls about 0.8 ns after SE, which a 1 ns window cut short.
.control
let lo = -0.027
let hi = 0.027
let step = 0
let flips = 0
while step < 8
  let mid = (lo + hi) / 2
  alter vdiff dc = mid
  tran 5p 2n
  let last = length(v(xcol.outbl)) - 1
  let resolved = v(xcol.outblb)[last] - v(xcol.outbl)[last]
  if resolved > 0
    let hi = mid
    let flips = flips + 1
  else
    let lo = mid
  end
  destroy
  let step = step + 1
end
* A search that saw only one decision never bracketed the flip point
if flips = 0
  echo "Error: offset above the search range"
else
  if flips = 8
    echo "Error: offset below the search range"
  else
    let offset_mv = 1000 * (lo + hi) / 2
    echo "offset_mv = $&offset_mv"
  end
end
rusage totalcputime
.endc

.end
