* ============================================================
*  passim_writetimer.sp - write phase and precharge timers
* ============================================================

.subckt passim_writetimer WR TA TW DWL PRE PRDONE PDONE VDDP VSS

XTIEHI  HI     VDDP VSS                      sg13g2_tiehi
XTIELO  LO     VDDP VSS                      sg13g2_tielo

* ------------------------------------------------------------
*  Dummy word line
* ------------------------------------------------------------
XDPRE   PREW   WR     HI     HI   VDDP VSS   sg13g2_and3_2    $ predecode copy, as in the decoder
XDROW   WSELN  PREW   HI          VDDP VSS   sg13g2_nand2_2   $ row gate copy, as in the decoder
XDWL    DWL    WSELN              VDDP VSS   sg13g2_inv_8     $ same inverter as the WL driver

* Three more row gates on the predecode output, as on a real PRE_W line
XDLD1   NCL1   PREW   LO          VDDP VSS   sg13g2_nand2_2
XDLD2   NCL2   PREW   LO          VDDP VSS   sg13g2_nand2_2
XDLD3   NCL3   PREW   LO          VDDP VSS   sg13g2_nand2_2

* One row of access gates (16 cells), the row supply's assist gates and WL clamp
XMWLLD  VSS    DWL    VSS    VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  m=32
XMWLAN  VSS    DWL    VSS    VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
XMWLAP  VDDP   DWL    VDDP   VDDP sg13_lv_pmos  w=0.15u  l=0.50u  ng=1
XMWLCL  VSS    DWL    VSS    VSS  sg13_lv_nmos  w=0.50u  l=0.13u  ng=1

* WL wiring of a row, 16 drawn columns at 16.1 fF each (extracted column)
CDWL    DWL    VSS    258f

* ------------------------------------------------------------
*  Assist and write taps
* ------------------------------------------------------------
* Every tap is an and2 with WR, so TA and TW fall with WR and a short
* write never leaves a stale tap high for the next one.
XTAD1   TAD1   WR                 VDDP VSS   sg13g2_dlygate4sd3_1   $ long delay gate sets the assist length
XTA     TA     WR     TAD1        VDDP VSS   sg13g2_and2_1    $ WL rise plus worst flip at ss
XTWD    TWD    TA                 VDDP VSS   sg13g2_dlygate4sd1_1   $ TW follows TA by one short delay
XTW     TW     WR     TWD         VDDP VSS   sg13g2_and2_1    $ about twice the worst flip after WL

* ------------------------------------------------------------
*  Precharge timer
* ------------------------------------------------------------
* Each stage is gated by PRE, so PDONE and PRDONE drop at once with PRE
* and rise only after PRE has stayed high through their part of the
* chain. The delay elements are short (dlygate4sd1) because one longer
* than the shortest PRE low pulse would swallow it and pass an early end.
* A read restores a partial swing and ends at PRDONE, a write restores a
* full swing and ends at PDONE.
XPD1    PD1    PRE                VDDP VSS   sg13g2_dlygate4sd1_1
XPA1    PA1    PRE    PD1         VDDP VSS   sg13g2_and2_1   $ gating only, minimum
XPD2    PD2    PA1                VDDP VSS   sg13g2_dlygate4sd1_1
XPA2    PA2    PRE    PD2         VDDP VSS   sg13g2_and2_1
XPRDONE PRDONE PA2                VDDP VSS   sg13g2_buf_1     $ read restore, partial swing
XPD3    PD3    PA2                VDDP VSS   sg13g2_dlygate4sd1_1
XPA3    PA3    PRE    PD3         VDDP VSS   sg13g2_and2_1
XPD4    PD4    PA3                VDDP VSS   sg13g2_dlygate4sd1_1
XPDONE  PDONE  PRE    PD4         VDDP VSS   sg13g2_and2_1    $ full restore at ss, sf and fs, the long-L precharge

.ends passim_writetimer
