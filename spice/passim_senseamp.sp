* ============================================================
*  passim_senseamp.sp - StrongARM bitline sense amplifier
* ============================================================

.subckt passim_senseamp BL BLB SE OUTBL OUTBLB VDDP VSS

* ------------------------------------------------------------
*  Input isolation
* ------------------------------------------------------------
* Two inverters after SE disconnect the input gates from the
* bitlines, so the pair decides on the split at SE. The first trips
* near the NMOS threshold and the second pulls SEISO up hard, so
* SEISO follows SE closely even as SE rises slowly on a sagging VDDP.
* Gated by SE itself, kickback left 0.7 to 0.8 of the split. Each well
* sits on its own bitline, because the bitlines stay at VDD while VDDP
* is off in retention.
XMISO1  BLG    SEISO  BL     BL    sg13_lv_pmos w=0.5u  l=0.13u ng=1   $ most split kept of 0.3 to 2 um
XMISO2  BLBG   SEISO  BLB    BLB   sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMISP1  SEISN  SE     VDDP   VDDP  sg13_lv_pmos w=0.3u  l=0.13u ng=1   $ weak, puts the trip low
XMISN1  SEISN  SE     VSS    VSS   sg13_lv_nmos w=2u    l=0.13u ng=1   $ SEISO 103 to 114 ps after SE at tt, drawn
XMISP2  SEISO  SEISN  VDDP   VDDP  sg13_lv_pmos w=1u    l=0.13u ng=1   $ 7 fF of SEISO wiring
XMISN2  SEISO  SEISN  VSS    VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ reconnects in the precharge, not timed

* ------------------------------------------------------------
*  Input pair
* ------------------------------------------------------------
XMIN1   X1     BLG    TAIL   VSS   sg13_lv_nmos w=4u    l=0.5u  ng=2   $ 2 um2, 2.8 mV delvto each
XMIN2   X2     BLBG   TAIL   VSS   sg13_lv_nmos w=4u    l=0.5u  ng=2

* ------------------------------------------------------------
*  Two-step tail
* ------------------------------------------------------------
* The narrow tail alone sets the integration current, so the pair works
* at low overdrive and the first phase has enough gain to hide the latch
* offset. The wide tail joins after a delay to finish the regeneration;
* fired with SE it doubled the latch share of the offset.
XMTAILI TAIL   SE     VSS    VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ narrow, sets the integration current
XMTAILR TAIL   SEDLY  VSS    VSS   sg13_lv_nmos w=2u    l=0.13u ng=1   $ wide, finishes the regeneration

* ------------------------------------------------------------
*  Tail delay
* ------------------------------------------------------------
* A current-starved inverter pair gives the kit delay gate's 160 ps for a
* sixth of its energy. The long pull-down sets the delay.
XMDLYP1 SEDN   SE     VDDP   VDDP  sg13_lv_pmos w=0.3u  l=0.13u ng=1   $ only the pull-down is starved
XMDLYN1 SEDN   SE     VSS    VSS   sg13_lv_nmos w=0.15u l=1.5u  ng=1   $ 176 ps to SEDLY at tt
XMDLYP2 SEDLY  SEDN   VDDP   VDDP  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMDLYN2 SEDLY  SEDN   VSS    VSS   sg13_lv_nmos w=0.15u l=0.13u ng=1

* ------------------------------------------------------------
*  Cross-coupled latch
* ------------------------------------------------------------
XMLN1   OUTBL  OUTBLB X1     VSS   sg13_lv_nmos w=4u    l=0.5u  ng=2   $ 2 um2, largest offset term
XMLN2   OUTBLB OUTBL  X2     VSS   sg13_lv_nmos w=4u    l=0.5u  ng=2
XMLP1   OUTBL  OUTBLB VDDP   VDDP  sg13_lv_pmos w=1u    l=0.5u  ng=1   $ 0.5 um2
XMLP2   OUTBLB OUTBL  VDDP   VDDP  sg13_lv_pmos w=1u    l=0.5u  ng=1

* ------------------------------------------------------------
*  Reset while SE is low
* ------------------------------------------------------------
XMRO1   OUTBL  SE     VDDP   VDDP  sg13_lv_pmos w=0.5u  l=0.13u ng=1   $ resets the outputs while SE is low
XMRO2   OUTBLB SE     VDDP   VDDP  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMRX1   X1     SE     VDDP   VDDP  sg13_lv_pmos w=0.5u  l=0.13u ng=1   $ resets X1 and X2 so no charge stays from the last read
XMRX2   X2     SE     VDDP   VDDP  sg13_lv_pmos w=0.5u  l=0.13u ng=1

.ends passim_senseamp
