* ============================================================
*  passim_outlatch.sp - SR latch and Q driver
* ============================================================

.subckt passim_outlatch OUTBL OUTBLB Q VDDP VSS

* ------------------------------------------------------------
*  Input inverters
* ------------------------------------------------------------
* Both inverters sit in the same state while SE is low, so the sense
* amplifier sees equal loads. A gate input straight on OUTBL/OUTBLB
* carries a state-dependent Miller load and gave a 26 mV data-dependent
* offset.
XINVS   SET    OUTBL  VDDP   VSS       sg13g2_inv_1   $ smallest kit gate, least load on OUTBL
XINVR   RESET  OUTBLB VDDP   VSS       sg13g2_inv_1

* ------------------------------------------------------------
*  NOR set-reset latch
* ------------------------------------------------------------
XSET    QSET   RESET  QRESET VDDP VSS  sg13g2_nor2_1   $ minimum, loads one buffer
XRESET  QRESET SET    QSET   VDDP VSS  sg13g2_nor2_1

* ------------------------------------------------------------
*  Q driver
* ------------------------------------------------------------
* One flip-flop D input and the pin wire need no more than a buf_1
XQBUF   Q      QSET   VDDP   VSS       sg13g2_buf_1

.ends passim_outlatch
