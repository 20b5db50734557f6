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
XINVS   SET    OUTBL  VDDP   VSS       sg13g2_inv_2   $ drives 9 fF of drawn SET wiring and a nor2_2
XINVR   RESET  OUTBLB VDDP   VSS       sg13g2_inv_2

* ------------------------------------------------------------
*  NOR set-reset latch
* ------------------------------------------------------------
XSET    QSET   RESET  QRESET VDDP VSS  sg13g2_nor2_2   $ series pull-up into 16 fF of drawn QSET wiring
XRESET  QRESET SET    QSET   VDDP VSS  sg13g2_nor2_2

* ------------------------------------------------------------
*  Q driver
* ------------------------------------------------------------
XQBUF   Q      QSET   VDDP   VSS       sg13g2_buf_2   $ one flip-flop D input and the pin wire

.ends passim_outlatch
