* ============================================================
*  passim_decoder.sp - 4-to-16 row decoder, read and write
* ============================================================

.subckt passim_decoder A0 A1 A2 A3 RD WR
+ RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 RSEL_N4 RSEL_N5 RSEL_N6 RSEL_N7
+ RSEL_N8 RSEL_N9 RSEL_N10 RSEL_N11 RSEL_N12 RSEL_N13 RSEL_N14 RSEL_N15
+ WSEL_N0 WSEL_N1 WSEL_N2 WSEL_N3 WSEL_N4 WSEL_N5 WSEL_N6 WSEL_N7
+ WSEL_N8 WSEL_N9 WSEL_N10 WSEL_N11 WSEL_N12 WSEL_N13 WSEL_N14 WSEL_N15
+ VDDP VSS

* ------------------------------------------------------------
*  Address complements
* ------------------------------------------------------------
XINV0  A0_N  A0  VDDP VSS  sg13g2_inv_1   $ minimum, four predecode inputs
XINV1  A1_N  A1  VDDP VSS  sg13g2_inv_1
XINV2  A2_N  A2  VDDP VSS  sg13g2_inv_1
XINV3  A3_N  A3  VDDP VSS  sg13g2_inv_1

* ------------------------------------------------------------
*  Low predecode, gated by RD and WR
* ------------------------------------------------------------
* RD and WR take the A pin, next to the output, because they arrive last.
XPRER0  PRE_R0  RD  A1_N  A0_N  VDDP VSS  sg13g2_and3_2   $ drive 2, RD edge sets the access time
XPRER1  PRE_R1  RD  A1_N  A0    VDDP VSS  sg13g2_and3_2
XPRER2  PRE_R2  RD  A1    A0_N  VDDP VSS  sg13g2_and3_2
XPRER3  PRE_R3  RD  A1    A0    VDDP VSS  sg13g2_and3_2

XPREW0  PRE_W0  WR  A1_N  A0_N  VDDP VSS  sg13g2_and3_2   $ drive 2, as the read predecode
XPREW1  PRE_W1  WR  A1_N  A0    VDDP VSS  sg13g2_and3_2
XPREW2  PRE_W2  WR  A1    A0_N  VDDP VSS  sg13g2_and3_2
XPREW3  PRE_W3  WR  A1    A0    VDDP VSS  sg13g2_and3_2

* ------------------------------------------------------------
*  High predecode
* ------------------------------------------------------------
XPREH0  PRE_H0  A3_N  A2_N  VDDP VSS  sg13g2_and2_1   $ load of 8 row-gate inputs and the line
XPREH1  PRE_H1  A3_N  A2    VDDP VSS  sg13g2_and2_1
XPREH2  PRE_H2  A3    A2_N  VDDP VSS  sg13g2_and2_1
XPREH3  PRE_H3  A3    A2    VDDP VSS  sg13g2_and2_1

* Estimated wire load, predecode lines along 16 rows
CPRER0  PRE_R0  VSS  5f
CPRER1  PRE_R1  VSS  5f
CPRER2  PRE_R2  VSS  5f
CPRER3  PRE_R3  VSS  5f
CPREW0  PRE_W0  VSS  5f
CPREW1  PRE_W1  VSS  5f
CPREW2  PRE_W2  VSS  5f
CPREW3  PRE_W3  VSS  5f
CPREH0  PRE_H0  VSS  5f
CPREH1  PRE_H1  VSS  5f
CPREH2  PRE_H2  VSS  5f
CPREH3  PRE_H3  VSS  5f

* ------------------------------------------------------------
*  Row gates, row r on PRE_x[r%4] and PRE_H[r/4]
* ------------------------------------------------------------
XRSEL0   RSEL_N0   PRE_R0  PRE_H0  VDDP VSS  sg13g2_nand2_2   $ drives the inv_4 read-line driver
XRSEL1   RSEL_N1   PRE_R1  PRE_H0  VDDP VSS  sg13g2_nand2_2
XRSEL2   RSEL_N2   PRE_R2  PRE_H0  VDDP VSS  sg13g2_nand2_2
XRSEL3   RSEL_N3   PRE_R3  PRE_H0  VDDP VSS  sg13g2_nand2_2
XRSEL4   RSEL_N4   PRE_R0  PRE_H1  VDDP VSS  sg13g2_nand2_2
XRSEL5   RSEL_N5   PRE_R1  PRE_H1  VDDP VSS  sg13g2_nand2_2
XRSEL6   RSEL_N6   PRE_R2  PRE_H1  VDDP VSS  sg13g2_nand2_2
XRSEL7   RSEL_N7   PRE_R3  PRE_H1  VDDP VSS  sg13g2_nand2_2
XRSEL8   RSEL_N8   PRE_R0  PRE_H2  VDDP VSS  sg13g2_nand2_2
XRSEL9   RSEL_N9   PRE_R1  PRE_H2  VDDP VSS  sg13g2_nand2_2
XRSEL10  RSEL_N10  PRE_R2  PRE_H2  VDDP VSS  sg13g2_nand2_2
XRSEL11  RSEL_N11  PRE_R3  PRE_H2  VDDP VSS  sg13g2_nand2_2
XRSEL12  RSEL_N12  PRE_R0  PRE_H3  VDDP VSS  sg13g2_nand2_2
XRSEL13  RSEL_N13  PRE_R1  PRE_H3  VDDP VSS  sg13g2_nand2_2
XRSEL14  RSEL_N14  PRE_R2  PRE_H3  VDDP VSS  sg13g2_nand2_2
XRSEL15  RSEL_N15  PRE_R3  PRE_H3  VDDP VSS  sg13g2_nand2_2

XWSEL0   WSEL_N0   PRE_W0  PRE_H0  VDDP VSS  sg13g2_nand2_2   $ drives the inv_4 word-line driver
XWSEL1   WSEL_N1   PRE_W1  PRE_H0  VDDP VSS  sg13g2_nand2_2
XWSEL2   WSEL_N2   PRE_W2  PRE_H0  VDDP VSS  sg13g2_nand2_2
XWSEL3   WSEL_N3   PRE_W3  PRE_H0  VDDP VSS  sg13g2_nand2_2
XWSEL4   WSEL_N4   PRE_W0  PRE_H1  VDDP VSS  sg13g2_nand2_2
XWSEL5   WSEL_N5   PRE_W1  PRE_H1  VDDP VSS  sg13g2_nand2_2
XWSEL6   WSEL_N6   PRE_W2  PRE_H1  VDDP VSS  sg13g2_nand2_2
XWSEL7   WSEL_N7   PRE_W3  PRE_H1  VDDP VSS  sg13g2_nand2_2
XWSEL8   WSEL_N8   PRE_W0  PRE_H2  VDDP VSS  sg13g2_nand2_2
XWSEL9   WSEL_N9   PRE_W1  PRE_H2  VDDP VSS  sg13g2_nand2_2
XWSEL10  WSEL_N10  PRE_W2  PRE_H2  VDDP VSS  sg13g2_nand2_2
XWSEL11  WSEL_N11  PRE_W3  PRE_H2  VDDP VSS  sg13g2_nand2_2
XWSEL12  WSEL_N12  PRE_W0  PRE_H3  VDDP VSS  sg13g2_nand2_2
XWSEL13  WSEL_N13  PRE_W1  PRE_H3  VDDP VSS  sg13g2_nand2_2
XWSEL14  WSEL_N14  PRE_W2  PRE_H3  VDDP VSS  sg13g2_nand2_2
XWSEL15  WSEL_N15  PRE_W3  PRE_H3  VDDP VSS  sg13g2_nand2_2

.ends passim_decoder
