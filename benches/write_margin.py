#!/usr/bin/env python3
# ============================================================
#  write_margin.py - word-line write margin and flip time bench
# ============================================================

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from passim.bench import CORNERS, PDK, fail as stop, run as simulate, supply as read_supply, work_files  # noqa: E402
from passim.write_margin import write_margin  # noqa: E402

KIT_GATES = PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
CELLS = 16
STEP = 0.001
DRIVER = ["sg13g2_inv_1", "sg13g2_inv_4"]


BENCH = "write_margin"


def fail(message):
    stop(BENCH, message)


# ------------------------------------------------------------
#  Kit gates and runs
# ------------------------------------------------------------

def driver_gates(folder, netlist):
    """Kit gates of the word-line driver that the netlist does not define already."""
    defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", netlist.read_text()))
    missing = [name for name in DRIVER if name.lower() not in {cell.lower() for cell in defined}]
    text = KIT_GATES.read_text()
    blocks = []
    for name in missing:
        found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", text)
        if not found:
            fail(f"kit gate {name} not found in {KIT_GATES}")
        blocks.append(found.group(0))
    gates = folder / "driver_gates.spice"
    gates.write_text("\n".join(blocks) + "\n")
    return gates


def run(folder, name, deck, environment):
    return simulate(BENCH, folder, name, deck, environment)


# ------------------------------------------------------------
#  Row of 16 cells
# ------------------------------------------------------------

def row(vdd):
    """Row supply with 16 cells. Cell 0 holds Q high and is written low; the other
    15 already hold Q low. Bitlines are written by a pull-down resistance on BL and
    the precharge resistance on BLB."""
    lines = ["XSUPPLY  vddc wl rl sl foot assist hold vdd 0  passim_rowsupply"]
    settle = []
    for cell in range(CELLS):
        lines.append(f"XCELL{cell}  bl{cell} blb{cell} wl rl sl vddc 0 0  passim_bitcell")
        lines.append(f"RBL{cell}   bl{cell}  0    2k")
        lines.append(f"RBLB{cell}  blb{cell} vdd  2k")
        high = vdd if cell == 0 else 0.0
        settle.append(f"v(xcell{cell}.q)={high:.4g} v(xcell{cell}.qb)={vdd - high:.4g}")
    return "\n".join(lines), " ".join(settle)


COMMON = """.include "{header}"
.include "{netlist}"
.include "{gates}"
.option method=gear reltol=1e-4

VSUPPLY  vdd   0  {{vdd}}
VHOLD    hold  0  0
VFOOT    foot  0  0
VRL      rl    0  0

* Estimated wire load, word line and source line
CWLWIRE  wl  0  10f
CSLWIRE  sl  0  10f

{row}
"""

DC_DECK = """* passim row supply and 16 cells, DC word-line write margin
{common}
VASSIST  assist  0  {{vdd}}
VWL      wl      0  0
.nodeset {settle}

.control
dc vwl 0 {top} {step}
wrdata {output} v(xcell0.q) v(xcell0.qb) v(vddc)
.endc
.end
"""

TRAN_DECK = """* passim row supply and 16 cells, complement write transient
{common}
* assist rises with the write, falls before the word line
VASSIST  assist_in  0  pwl(0 0  100p 0  150p {{vdd}}  1000p {{vdd}}  1050p 0)
RASSIST  assist_in  assist  1k
CASSIST  assist  0  2f

* word-line driver
VSELECT  select  0  pwl(0 0  300p 0  350p {{vdd}}  1300p {{vdd}}  1350p 0)
XSELECT  select_n  select  vdd 0  sg13g2_inv_1
XWLDRV   wl  select_n  vdd 0  sg13g2_inv_4
.ic {settle}

.tran 1p 2.5n
.meas tran t_wl   when v(wl)={{vdd/2}} rise=1
.meas tran t_flip when v(xcell0.q)=v(xcell0.qb) fall=1
.meas tran q_end  find v(xcell0.q) at=2.4n
.meas tran qb_end find v(xcell0.qb) at=2.4n
.meas tran vddc_low min v(vddc) from=300p to=2.4n
.end
"""


def main():
    parser = argparse.ArgumentParser(description="Write margin and flip time of passim_bitcell on passim_rowsupply")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--vdd", type=float, help="supply for a hand run")
    parser.add_argument("--temp", type=float, help="temperature for a hand run")
    parser.add_argument("--dir", help="work folder for a hand run")
    arguments = parser.parse_args()

    folder, header, netlist, environment = work_files(BENCH, ["passim_bitcell", "passim_rowsupply"], arguments.corner,
                                                      arguments.vdd, arguments.temp, arguments.dir)
    gates = driver_gates(folder, netlist)
    vdd = read_supply(BENCH, header)
    cells, settle = row(vdd)
    common = COMMON.format(header=header, netlist=netlist, gates=gates, row=cells)

    # DC sweep of the word line
    output = folder / "write_dc.dat"
    output.unlink(missing_ok=True)
    run(folder, "write_dc", DC_DECK.format(common=common, settle=settle, top=f"{vdd:.6g}",
                                           step=STEP, output=output.name), environment)
    if not output.exists():
        fail(f"no sweep data in {output}")
    try:
        rows = [[float(word) for word in line.split()] for line in output.read_text().splitlines() if line.strip()]
        word_line = [line[0] for line in rows]
        q = [line[1] for line in rows]
        qb = [line[3] for line in rows]
        vddc = [line[5] for line in rows]
    except (IndexError, ValueError):
        fail(f"unreadable sweep data in {output}")
    try:
        margin = write_margin(vdd, word_line, q, qb)
    except ValueError as error:
        fail(str(error))
    flip_index = next(index for index, wl in enumerate(word_line) if wl >= vdd - margin)
    print(f"write_margin: flip at WL {vdd - margin:.3f} V with VDDC {vddc[max(flip_index - 1, 0)]:.3f} V",
          file=sys.stderr)

    # complement write in time
    text = run(folder, "write_tran", TRAN_DECK.format(common=common, settle=settle), environment)
    measured = {}
    for name in ("t_wl", "t_flip", "q_end", "qb_end", "vddc_low"):
        found = re.search(rf"(?im)^\s*{name}\s*=\s*([-+0-9.eE]+)", text)
        if not found:
            fail(f"measure {name} failed, the complement write did not complete (see write_tran.log)")
        measured[name] = float(found.group(1))
    t_wl, t_flip, q_end, qb_end, vddc_low = measured.values()
    if not (q_end < vdd / 2 < qb_end):
        fail(f"the cell lost the written value after the word line fell (Q {q_end:.3f} V, QB {qb_end:.3f} V)")
    print(f"write_margin: VDDC falls to {vddc_low:.3f} V during the write", file=sys.stderr)

    print(f"write_margin_mv = {margin * 1e3:.2f}")
    print(f"flip_ps = {(t_flip - t_wl) * 1e12:.2f}")


if __name__ == "__main__":
    main()
