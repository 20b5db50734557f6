#!/usr/bin/env python3
# ==============================================================================
#  gen_footer_benches.py - array retention bench for the footer
# ==============================================================================
"""Writes benches/array_retention.sp, the array alone in retention, used to size the cell ground
footer and the bitline paths at one corner in seconds of CPU rather than the whole macro's minutes.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gen_benches  # noqa: E402
from gen_benches import BITS, ROWS, stored_cells  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
#  Retention run
# ------------------------------------------------------------------------------

ARRAY_SETTLE = 1.0       # seconds; the cold corners need most of it
ARRAY_WINDOW = 0.1       # leakage and drift are taken over this last stretch
ARRAY_STEP = 20e-3       # step limit
ARRAY_VDDC = 0.95        # start state, VDDC and stored ones as a share of VDD
ARRAY_VSSC = 0.30        # start state, VSSC and stored zeros in volts

ARRAY_BLOCKS = ["passim_bitcell", "passim_precharge", "passim_senseamp", "passim_outlatch",
                "passim_column", "passim_rowsupply", "passim_footer"]


def header(title, blocks):
    return gen_benches.header(title, "scripts/gen_footer_benches.py", blocks, note="")


def writedriver_branch():
    """Bench copy of the write driver whose ground is a port of its own, so that the current the
    bitlines sink through the driver stacks can be measured."""
    text = (ROOT / "spice" / "passim_writedriver.sp").read_text()
    body = [line for line in text.split("\n") if line.strip() and not line.startswith("*")]
    body[0] = body[0].replace(" VSS", " VSS_OWN")
    body.insert(-1, "VSINK VSS_OWN VSS 0")
    return body


def sl_footer():
    """Model and sizes of the SL footer in the sleep block, for the bench's copy."""
    for line in (ROOT / "spice" / "passim_sleep.sp").read_text().split("\n"):
        if line.startswith("XMFOOT"):
            return " ".join(line.split("$")[0].split()[5:])
    raise SystemExit("gen_footer_benches: no XMFOOT in passim_sleep.sp")


def seconds(value):
    return f"{value:g}"


def array_retention():
    import gen_netlists
    lines = header("* Passim array in retention: settled VDDC and VSSC, leakage by path", ARRAY_BLOCKS)
    lines += ["* " + "-" * 60, "*  Write driver with its ground on a branch", "* " + "-" * 60]
    lines += writedriver_branch()
    lines += ["", "* " + "-" * 60, "*  Array with the row supplies on a branch of their own", "* " + "-" * 60,
              "\n".join(line for line in gen_netlists.array(branches=True).split("\n") if line.strip() and not line.startswith("*")), ""]
    lines += ["* " + "-" * 60, "*  Retention state of the periphery", "* " + "-" * 60,
              "VVDD    VDD   VSS   {vdd}",
              "VROW    VDD   VDDROW 0",
              "VVSS    VSS   0     0",
              "* Word and read lines clamped, VDDP collapsed, precharge off, SL footer off",
              "VHOLD   HOLD  VSS   {vdd}",
              "VPREN   PRE_N VSS   {vdd}",
              "XMSLFT  FOOTS VSS   VSS   VSS   " + sl_footer() + "   $ SL footer copy",
              "VSLFT   FOOT  FOOTS 0",
              "VFOOT   VSSF  VSS   0",
              "",
              "XARRAY " + " ".join(["VSS"] * (2 * ROWS)) + " VSS HOLD FOOT PRE_N VSS VSS "
              + " ".join(["VSS"] * BITS) + " " + " ".join(f"Q{bit}" for bit in range(BITS))
              + " VSSC VDDROW VDD VSS VSS passim_array_branches",
              "XFOOTER VSSC  VSS   VSSF  passim_footer",
              "", "* " + "-" * 60, "*  Start state", "* " + "-" * 60]
    high, low = f"{ARRAY_VDDC:g}*vdd", f"{ARRAY_VSSC:g}"
    state, cells = stored_cells("xarray", high, low, flat=False)
    lines += state
    lines.append(".ic " + " ".join(f"v(xarray.vddc{row})='{high}'" for row in range(ROWS)) + f" v(vssc)={low}")
    lines.append(".ic " + " ".join(f"v(xarray.sl{row})='vdd'" for row in range(ROWS)) + " v(foot)=0")

    window = ARRAY_SETTLE - ARRAY_WINDOW
    span = f"from={seconds(window)} to={seconds(ARRAY_SETTLE)}"
    sinks = [f"i(v.xarray.xcol{bit}.xwrite.vsink)" for bit in range(BITS)]
    precharge = f"i(vvdd) + i(vrow)"
    lines += ["", "* " + "-" * 60, "*  Analysis", "* " + "-" * 60,
              "* Nodes held only by off devices stop the first step at the cold corners, so every node",
              "* gets 1e17 ohm to ground, which is below a femtoampere at these levels.",
              ".option method=gear reltol=1e-4 rshunt=1e17",
              f".tran 1n {seconds(ARRAY_SETTLE)} 0 {seconds(ARRAY_STEP)} uic",
              ".save v(vssc) v(foot) v(xarray.bl0) v(xarray.blb0) i(vvdd) i(vfoot) i(vrow) i(vslft) "
              + " ".join(sinks) + " " + " ".join(f"v(xarray.vddc{row})" for row in range(ROWS)) + " "
              + " ".join(f"v({cell}q) v({cell}qb)" for _, _, cell, _ in cells), ""]

    lines += ["* " + "-" * 60, "*  Leakage by path", "* " + "-" * 60,
              f".meas tran leak avg i(vvdd) {span}",
              ".meas tran array_na param='-leak * 1e9'",
              f".meas tran foot avg i(vfoot) {span}",
              ".meas tran footer_na param='foot * 1e9'",
              f".meas tran row avg i(vrow) {span}",
              ".meas tran rows_na param='row * 1e9'",
              f".meas tran sl avg i(vslft) {span}",
              ".meas tran sl_path_na param='sl * 1e9'",
              f".meas tran pre avg par('-({precharge})') {span}",
              ".meas tran precharge_na param='pre * 1e9'",
              f".meas tran sink avg par('-({' + '.join(sinks)})') {span}",
              ".meas tran bitline_sink_na param='sink * 1e9'",
              ".meas tran row_rest_na param='rows_na - footer_na - sl_path_na - bitline_sink_na + precharge_na'",
              f".meas tran bitline_v find v(xarray.bl0) at={seconds(ARRAY_SETTLE)}",
              f".meas tran foot_v find v(foot) at={seconds(ARRAY_SETTLE)}"]

    lines += ["", "* " + "-" * 60, "*  Settled levels and drift", "* " + "-" * 60,
              f".meas tran vssc_v find v(vssc) at={seconds(ARRAY_SETTLE)}",
              f".meas tran vsscs find v(vssc) at={seconds(window)}",
              f".meas tran vssc_drift_mv_per_ms param='abs(vssc_v - vsscs) * 1e3 / {ARRAY_WINDOW * 1e3:g}'"]
    drift, levels = [], []
    for row in range(ROWS):
        lines.append(f".meas tran vddc{row} find v(xarray.vddc{row}) at={seconds(ARRAY_SETTLE)}")
        lines.append(f".meas tran vddcs{row} find v(xarray.vddc{row}) at={seconds(window)}")
        drift.append(f"abs(vddc{row} - vddcs{row})")
        levels.append(f"vddc{row}")
    lines.append(f".meas tran vddc_min_v param='{_nest('min', levels)}'")
    lines.append(f".meas tran vddc_drift_mv_per_ms param='{_nest('max', drift)} * 1e3 / {ARRAY_WINDOW * 1e3:g}'")
    lines.append(".meas tran cell_supply_v param='vddc_min_v - vssc_v'")

    lines += ["", "* " + "-" * 60, "*  Cells that lost their data", "* " + "-" * 60]
    lost = []
    for row, bit, cell, level in cells:
        lines.append(f".meas tran c{row}x{bit}q find v({cell}q) at={seconds(ARRAY_SETTLE)}")
        lines.append(f".meas tran c{row}x{bit}b find v({cell}qb) at={seconds(ARRAY_SETTLE)}")
        lost.append(f"(c{row}x{bit}q {'<' if level else '>'} c{row}x{bit}b ? 1 : 0)")
    lines.append(f".meas tran lost param='{' + '.join(lost)}'")
    lines += ["", ".end", ""]
    return "\n".join(lines)


def _nest(function, names):
    if len(names) == 1:
        return names[0]
    return f"{function}({names[0]}, {_nest(function, names[1:])})"


def main():
    path = ROOT / "benches" / "array_retention.sp"
    path.write_text(array_retention())
    print(f"wrote {path.relative_to(ROOT)}", file=sys.stderr)


if __name__ == "__main__":
    main()
