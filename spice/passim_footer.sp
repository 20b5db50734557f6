* ============================================================
*  passim_footer.sp - cell ground footer for the array
* ============================================================

.subckt passim_footer VSSC VGOOD VSS

* ------------------------------------------------------------
*  Switch, on in normal operation
* ------------------------------------------------------------
XMSW    VSSC  VGOOD  VSS   VSS   sg13_lv_nmos  w=16u    l=0.13u  ng=16  $ write lifts VSSC about 12 mV at ss, VSSC 0.43 V at ff

* ------------------------------------------------------------
*  Retention level
* ------------------------------------------------------------
* Two diode-connected devices in series set VSSC while the switch is
* off, so VSSC rises on the array's own leakage to a defined level.
XMLV1   VSSC  VSSC   LV    VSS   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1   $ first-cut level, near 0.24 V at ff
XMLV2   LV    LV     VSS   VSS   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

.ends passim_footer
