* Passim column bitline capacitance in the precharged read state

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
*  Controls, through kit gates
* ------------------------------------------------------------
* Word and read lines low, source lines and cell supplies at VDD as in
* hold, precharge off, SE low so that the input isolation devices are on.
XBOFF   OFF    0  VDDP 0  sg13g2_buf_1
XBPRE   PRE_N  0  VDD  0  sg13g2_inv_1
XBWR    WR     0  VDDP 0  sg13g2_buf_1
XBD     D      0  VDDP 0  sg13g2_buf_1
XBSE    SE     0  VDDP 0  sg13g2_buf_1

* ------------------------------------------------------------
*  Columns, one bitline of each held at VDD with a unit AC signal
* ------------------------------------------------------------
VBL     BLA   0  dc {vdd} ac 1
VBLBA   BLBA  0  dc {vdd}
VBLB    BLBB  0  dc {vdd} ac 1
VBLA    BLB   0  dc {vdd}
XCOLA   BLA  BLBA OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD PRE_N D WR SE QA 0 VDD VDDP 0 passim_column
XCOLB   BLB  BLBB OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD PRE_N D WR SE QB 0 VDD VDDP 0 passim_column
XFLOPA  QFA QFNA 0 QA VDDP VDDP 0 sg13g2_dfrbp_1
XFLOPB  QFB QFNB 0 QB VDDP VDDP 0 sg13g2_dfrbp_1

.control
ac lin 1 1meg 1meg
let bl_ff = 1e15 * abs(imag(i(VBL))) / (2 * pi * 1e6)
let blb_ff = 1e15 * abs(imag(i(VBLB))) / (2 * pi * 1e6)
let bitline_ff = bl_ff
if blb_ff > bl_ff
  let bitline_ff = blb_ff
end
echo "bl_ff = $&bl_ff"
echo "blb_ff = $&blb_ff"
echo "bitline_ff = $&bitline_ff"
.endc

.end
