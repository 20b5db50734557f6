* ============================================================
*  passim_footer.sp - cell ground footer for the array
* ============================================================

.subckt passim_footer VSSC VGOOD VSS

* ------------------------------------------------------------
*  Switch, on in normal operation
* ------------------------------------------------------------
XMSW    VSSC  VGOOD  VSS   VSS   sg13_lv_nmos  w=16u    l=0.13u  ng=16  $ a write lifts VSSC 13 mV at ss, 1u fingers leak least

* ------------------------------------------------------------
*  Retention level
* ------------------------------------------------------------
* Two diode-connected devices in series set VSSC while the switch is
* off, so VSSC rises on the array's own leakage to a defined level. At
* ff the switch's off current still carries most of it, so the switch
* width sets VSSC there (0.43 V), and the diodes set it when cold (0.55 V
* at ss). A third diode leaves too little across the cell at ss.
XMLV1   VSSC  VSSC   LV    VSS   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1   $ minimum size, least current at a given VSSC
XMLV2   LV    LV     VSS   VSS   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

.ends passim_footer
