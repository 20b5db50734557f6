* ============================================================
*  passim_rowsupply.sp - row cell supply, clamps and SL hold
* ============================================================

.subckt passim_rowsupply VDDC WL RL SL FOOT ASSIST HOLD VDD VSS

* ------------------------------------------------------------
*  Header
* ------------------------------------------------------------
XMHDR   VDDC  HG    VDD   VDD   sg13_lv_pmos  w=0.60u  l=0.13u  ng=1   $ restores VDDC after a 16-cell write

* ------------------------------------------------------------
*  Header mode, DN = !((WL & ASSIST) | HOLD)
* ------------------------------------------------------------
* Built from devices rather than a kit a21oi_1, which leaks 9.2 nA at
* ff 1.32 V 105 C with HOLD high (0.57 nA a bit over 16 rows). In retention
* XMDPH and the HG pull-down are off, the one held by a long l, the other
* by a stack.
XMDNH   DN    HOLD    VSS   VSS   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1   $ minimum, static logic node
XMDNW   DN    WL      DNX   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1   $ small load on WL and ASSIST
XMDNA   DNX   ASSIST  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
XMDPW   DPX   WL      VDD   VDD   sg13_lv_pmos  w=0.50u  l=0.13u  ng=1   $ small load on WL and ASSIST
XMDPA   DPX   ASSIST  VDD   VDD   sg13_lv_pmos  w=0.50u  l=0.13u  ng=1
XMDPH   DN    HOLD    DPX   VDD   sg13_lv_pmos  w=0.30u  l=0.30u  ng=1   $ off in retention, long l

XMHGN1  HG    DN    HGX   VSS   sg13_lv_nmos  w=0.60u  l=0.13u  ng=1   $ header on, stacked: 0.47 nA off at ff 105 C, 1.0 single
XMHGN2  HGX   DN    VSS   VSS   sg13_lv_nmos  w=0.60u  l=0.13u  ng=1
XMHGP   HG    DN    VDDC  VDD   sg13_lv_pmos  w=1.00u  l=0.13u  ng=1   $ header as diode; makes the charge share within about 0.2 ns

* ------------------------------------------------------------
*  Charge share
* ------------------------------------------------------------
* A diode-connected header cannot sink the charge that the rising word
* line couples into VDDC. HG, at VSS while the header is on, joins VDDC
* through XMHGP in diode mode and takes a share of that charge. A MIM
* leaks nothing in retention, where HG follows VDDC.
XCSHARE HG    VSS   cap_cmim  w=5.2u  l=5.2u   $ about 40 fF: VDDC to 0.96 V at tt within the assist, 1.06 V at ff

* ------------------------------------------------------------
*  Retention clamps
* ------------------------------------------------------------
XMWLC   WL    HOLD  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
XMRLC   RL    HOLD  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1

* ------------------------------------------------------------
*  Source line
* ------------------------------------------------------------
* The pull-up is gated by RL, so it never fights the pull-down and puts
* SL back at VDD within the precharge time. A weak always-on keeper left
* SL half low into the next read of the row.
XMSLP   SL    RL    VDD   VDD   sg13_lv_pmos  w=1.00u  l=0.13u  ng=1   $ restores 40 fF in about 0.1 ns, holds SL in retention
XMSLD   SL    RL    FOOT  VSS   sg13_lv_nmos  w=6.00u  l=0.13u  ng=6   $ 25 mV at 16 cells reading, rest for the footer

.ends passim_rowsupply
