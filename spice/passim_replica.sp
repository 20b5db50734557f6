* ============================================================
*  passim_replica.sp - replica bitline, SE generation and DONE
* ============================================================

.subckt passim_replica RLD SLD TMQ PRE PRE_N SE DONE VDD VDDP VSS

* ------------------------------------------------------------
*  Replica read stacks
* ------------------------------------------------------------
* Copies of the bit cell read stack. The first eight always conduct,
* the other eight join in test mode through TMQ.
XMRL0   RBL    RLD    RN0   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMRD0   RN0    VDD    SLD    VSS  sg13_lv_nmos w=0.15u l=1.40u ng=1
XMRL1   RBL    RLD    RN1   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMRD1   RN1    VDD    SLD    VSS  sg13_lv_nmos w=0.15u l=1.40u ng=1
XMRL2   RBL    RLD    RN2   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMRD2   RN2    VDD    SLD    VSS  sg13_lv_nmos w=0.15u l=1.40u ng=1
XMRL3   RBL    RLD    RN3   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMRD3   RN3    VDD    SLD    VSS  sg13_lv_nmos w=0.15u l=1.40u ng=1
XMRL4   RBL    RLD    RN4   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMRD4   RN4    VDD    SLD    VSS  sg13_lv_nmos w=0.15u l=1.40u ng=1
XMRL5   RBL    RLD    RN5   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMRD5   RN5    VDD    SLD    VSS  sg13_lv_nmos w=0.15u l=1.40u ng=1
XMRL6   RBL    RLD    RN6   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMRD6   RN6    VDD    SLD    VSS  sg13_lv_nmos w=0.15u l=1.40u ng=1
XMRL7   RBL    RLD    RN7   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMRD7   RN7    VDD    SLD    VSS  sg13_lv_nmos w=0.15u l=1.40u ng=1
XMRL8   RBL    RLD    RN8   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMRD8   RN8    TMQ    SLD    VSS  sg13_lv_nmos w=0.15u l=1.40u ng=1
XMRL9   RBL    RLD    RN9   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMRD9   RN9    TMQ    SLD    VSS  sg13_lv_nmos w=0.15u l=1.40u ng=1
XMRL10  RBL    RLD    RN10  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMRD10  RN10   TMQ    SLD    VSS  sg13_lv_nmos w=0.15u l=1.40u ng=1
XMRL11  RBL    RLD    RN11  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMRD11  RN11   TMQ    SLD    VSS  sg13_lv_nmos w=0.15u l=1.40u ng=1
XMRL12  RBL    RLD    RN12  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMRD12  RN12   TMQ    SLD    VSS  sg13_lv_nmos w=0.15u l=1.40u ng=1
XMRL13  RBL    RLD    RN13  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMRD13  RN13   TMQ    SLD    VSS  sg13_lv_nmos w=0.15u l=1.40u ng=1
XMRL14  RBL    RLD    RN14  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMRD14  RN14   TMQ    SLD    VSS  sg13_lv_nmos w=0.15u l=1.40u ng=1
XMRL15  RBL    RLD    RN15  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMRD15  RN15   TMQ    SLD    VSS  sg13_lv_nmos w=0.15u l=1.40u ng=1

* ------------------------------------------------------------
*  Bitline load copy
* ------------------------------------------------------------
* Write access drains of 16 cells, held off
XMAX0   RBL    VSS    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XMAX1   RBL    VSS    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XMAX2   RBL    VSS    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XMAX3   RBL    VSS    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XMAX4   RBL    VSS    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XMAX5   RBL    VSS    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XMAX6   RBL    VSS    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XMAX7   RBL    VSS    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XMAX8   RBL    VSS    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XMAX9   RBL    VSS    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XMAX10  RBL    VSS    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XMAX11  RBL    VSS    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XMAX12  RBL    VSS    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XMAX13  RBL    VSS    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XMAX14  RBL    VSS    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1
XMAX15  RBL    VSS    VSS    VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1

* Precharge, equalise and write driver drains; the dummy sense amplifier
* below is the amplifier's load
* The precharge is fed from VDDP, which collapses in retention. From VDD
* its 2 um leaked 11 nA at ff 105 C into the off load devices.
XMPRE   RBL    PRE_N  VDDP   VDD   sg13_lv_pmos w=2u    l=0.13u ng=2   $ RBL falls near VSS, so its restore to the trip point ends the read cycle
XMEQD   RBL    VDD    VDD    VDD   sg13_lv_pmos w=0.3u  l=0.13u ng=1

* Local restore. PRE_N crosses all 16 drawn columns and turns slowly, so a
* second device, gated from PRE on VDDP, lifts RBL back to the trip point
* and lets DONE fall sooner. Both collapse with VDDP in retention.
XPRER   PRER_N PRE    VDDP   VSS         sg13g2_inv_2   $ one 2 um gate, local
XMPRER  RBL    PRER_N VDDP   VDD   sg13_lv_pmos w=2u    l=0.13u ng=2   $ same as XMPRE, so RBL restores twice as fast
XMWRD   RBL    VSS    WRN    VSS   sg13_lv_nmos w=5u    l=0.13u ng=4
XMWDD   WRN    VSS    VSS    VSS   sg13_lv_nmos w=5u    l=0.13u ng=4

* Wiring of one bitline in the drawn column: BLB 16.5 fF and, behind the
* open isolation device, BLBG 8.0 fF (extracted netlist of the column
* sign-off run col2). The dummy amplifier below is a schematic copy
* with no wiring of its own, so the whole 24.5 fF stands here.
CWRBL   RBL    VSS    24.5f

* Extra load, sets the replica part of the split. Off NMOS drains, so that
* it follows the junctions of the real bitline over corners.
XMCX0   RBL    VSS    VSS    VSS  sg13_lv_nmos w=2u   l=0.13u ng=1   $ ten set the split near 115 mV at sf on the extracted column
XMCX1   RBL    VSS    VSS    VSS  sg13_lv_nmos w=2u   l=0.13u ng=1
XMCX2   RBL    VSS    VSS    VSS  sg13_lv_nmos w=2u   l=0.13u ng=1
XMCX3   RBL    VSS    VSS    VSS  sg13_lv_nmos w=2u   l=0.13u ng=1
XMCX4   RBL    VSS    VSS    VSS  sg13_lv_nmos w=2u   l=0.13u ng=1
XMCX5   RBL    VSS    VSS    VSS  sg13_lv_nmos w=2u   l=0.13u ng=1
XMCX6   RBL    VSS    VSS    VSS  sg13_lv_nmos w=2u   l=0.13u ng=1
XMCX7   RBL    VSS    VSS    VSS  sg13_lv_nmos w=2u   l=0.13u ng=1
XMCX8   RBL    VSS    VSS    VSS  sg13_lv_nmos w=2u   l=0.13u ng=1
XMCX9   RBL    VSS    VSS    VSS  sg13_lv_nmos w=2u   l=0.13u ng=1

* ------------------------------------------------------------
*  SE generation
* ------------------------------------------------------------
* Trip near mid-rail. RBL keeps falling through the SE buffer delay,
* which adds the fixed part of the split.
XMTRN   SEN1   RBL    VSS    VSS   sg13_lv_nmos w=1u    l=0.13u ng=1   $ equal widths put the trip near 0.5 VDD
XMTRP   SEN1   RBL    VDDP   VDDP  sg13_lv_pmos w=1u    l=0.13u ng=1
XSEB1   SEN2   SEN1   VDDP   VSS   sg13g2_inv_4
XSEB2   SE     SEN2   VDDP   VSS   sg13g2_inv_16  $ 16 drawn columns and the line between them, about 0.6 pF

* The wire of SE between the columns is in the array

* ------------------------------------------------------------
*  Dummy sense amplifier and DONE
* ------------------------------------------------------------
* One input on VDDP, the other on RBL, so it resolves on the SE edge and
* loads RBL as the amplifier loads a bitline. DONE rises through the
* same gate types as Q, one more inverting stage included. It falls as soon
* as the SE buffer turns, not after the dummy amplifier's own reset, because
* that fall ends the read cycle.
XSADUM  VDDP   RBL    SE     DOUT   DOUTB  VDDP   VSS   passim_dummysense
XDINV   DSET   DOUT   VDDP   VSS         sg13g2_inv_1
XDINVB  DRST   DOUTB  VDDP   VSS         sg13g2_inv_1
XDNOR1  DNEG   DSET   VSS    VDDP   VSS  sg13g2_nor2_1
XDNOR2  DPOS   DNEG   SEN2   VDDP   VSS  sg13g2_nor2_1
XDDRV   DONE   DPOS   VDDP   VSS         sg13g2_buf_2

.ends passim_replica

* ------------------------------------------------------------
*  Dummy sense amplifier
* ------------------------------------------------------------
* passim_senseamp with its input devices held on and no isolation
* inverters; tests/test_dummysense.py holds it to the amplifier's
* devices. RBL does not go on separating from a cell after SE, so
* isolating it gains nothing, and with the amplifier's own isolation
* DONE came 0.3 ns later at ss.
.subckt passim_dummysense BL BLB SE OUTBL OUTBLB VDDP VSS

* Input devices and pair
XMISO1  BLG    VSS    BL     BL    sg13_lv_pmos w=0.5u  l=0.13u ng=1   $ on, so RBL sees a bitline's load
XMISO2  BLBG   VSS    BLB    BLB   sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMIN1   X1     BLG    TAIL   VSS   sg13_lv_nmos w=4u    l=0.5u  ng=2
XMIN2   X2     BLBG   TAIL   VSS   sg13_lv_nmos w=4u    l=0.5u  ng=2

* Two-step tail and its delay
XMTAILI TAIL   SE     VSS    VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMTAILR TAIL   SEDLY  VSS    VSS   sg13_lv_nmos w=2u    l=0.13u ng=1
XMDLYP1 SEDN   SE     VDDP   VDDP  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMDLYN1 SEDN   SE     VSS    VSS   sg13_lv_nmos w=0.15u l=1.5u  ng=1
XMDLYP2 SEDLY  SEDN   VDDP   VDDP  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMDLYN2 SEDLY  SEDN   VSS    VSS   sg13_lv_nmos w=0.15u l=0.13u ng=1

* Cross-coupled latch
XMLN1   OUTBL  OUTBLB X1     VSS   sg13_lv_nmos w=4u    l=0.5u  ng=2
XMLN2   OUTBLB OUTBL  X2     VSS   sg13_lv_nmos w=4u    l=0.5u  ng=2
XMLP1   OUTBL  OUTBLB VDDP   VDDP  sg13_lv_pmos w=1u    l=0.5u  ng=1
XMLP2   OUTBLB OUTBL  VDDP   VDDP  sg13_lv_pmos w=1u    l=0.5u  ng=1

* Reset while SE is low
XMRO1   OUTBL  SE     VDDP   VDDP  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMRO2   OUTBLB SE     VDDP   VDDP  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMRX1   X1     SE     VDDP   VDDP  sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMRX2   X2     SE     VDDP   VDDP  sg13_lv_pmos w=0.5u  l=0.13u ng=1

.ends passim_dummysense
