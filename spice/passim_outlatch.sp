* ============================================================
*  passim_outlatch.sp - SR latch and Q driver
* ============================================================

.subckt passim_outlatch OUTBL OUTBLB Q VDDP VSS

* ------------------------------------------------------------
*  Input buffers
* ------------------------------------------------------------
* Both buffers sit in the same state while SE is low, so the sense
* amplifier sees equal loads. A NAND input straight on OUTBL/OUTBLB
* carries a state-dependent Miller load and gave a 26 mV data-dependent
* offset.
XBUFS   SETN   OUTBL  VDDP   VSS       sg13g2_buf_1
XBUFR   RESETN OUTBLB VDDP   VSS       sg13g2_buf_1

* ------------------------------------------------------------
*  NAND set-reset latch
* ------------------------------------------------------------
XSET    QSET   SETN   QRESET VDDP VSS  sg13g2_nand2_1
XRESET  QRESET RESETN QSET   VDDP VSS  sg13g2_nand2_1

* ------------------------------------------------------------
*  Q driver
* ------------------------------------------------------------
XQBUF   Q      QSET   VDDP   VSS       sg13g2_buf_2

.ends passim_outlatch
