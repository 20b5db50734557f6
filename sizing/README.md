# Sizing tables

## 1. Tables

The block sizes of Passim are read from two tables that the scripts in this folder build from ngspice runs of the kit models. `make tables` writes both into `build/sizing/`, one corner after the other on one thread each, in a few minutes in all. Every table carries a header line that names the script that generated it.

The tables hold the following quantities.

| File | Script | Content |
|---|---|---|
| gmid.csv | gmid.py | gm/ID, ID/W, Cgg and ft of sg13_lv_nmos and sg13_lv_pmos against Vgs at Vds = VDD/2, for W/L of 1/0.13, 1/0.25, 1/0.5 and 2/1 um |
| gate_delay.csv | gate_delay.py | Rising and falling delay of inv_1/2/4, nand2_1, and2_1, and3_1, a21oi_1, buf_2/4, dlygate4sd1_1, dlygate4sd3_1 and the dfrbp_1 clock to Q, at a fan-out of 1, 4 and 8 sg13g2_inv_1 inputs |

## 2. Conditions

Both tables are made at three corners of the specification.

| Corner | Process | Supply (V) | Temperature (C) |
|---|---|---|---|
| tt | mos_tt | 1.20 | 25 |
| ss | mos_ss | 1.08 | -40 |
| ff | mos_ff | 1.32 | 105 |

Delays are taken at VDD/2. Each gate under test is driven by two sg13g2_inv_1 stages from a 50 ps source edge, so its input edge is a real gate edge. The side inputs of multi-input gates sit at their non-controlling level. The gate capacitance in gmid.csv comes from the 1 GHz gate current, so ft is gm / (2 pi Cgg) with the overlap capacitance included.

## 3. Notes

An off sg13_lv_nmos at ff, 1.32 V and 105 C leaks more at long L than at minimum L (0.15/0.13 um about 1.1 nA, 0.15/0.5 um about 10 nA, 1/1 um about 23 nA), while an off sg13_lv_pmos leaks less at long L. Devices that must leak little in retention therefore use a long L only on the PMOS side.
