#!/usr/bin/env python3
# ============================================================
#  snm.py - read SNM bench of the bit cell
# ============================================================

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from passim.bench import CORNERS, fail, run, supply, work_files  # noqa: E402
from passim.snm import butterfly_lobes  # noqa: E402

STEP = 0.002
BENCH = "snm"


# ------------------------------------------------------------
#  Half-cell sweeps
# ------------------------------------------------------------

DECK = """* passim bit cell, half-cell transfer curves in read configuration
.include "{header}"
.include "{netlist}"
.option method=gear reltol=1e-4

* read configuration
VSUPPLY  vdd  0  {{vdd}}
VBL      bl   0  {{vdd}}
VBLB     blb  0  {{vdd}}
VWL      wl   0  0
VRL      rl   0  {{vdd}}
VSL      sl   0  0
XDUT  bl blb wl rl sl vdd 0 0  passim_bitcell

* The loop is opened by forcing one storage node; the other inverter output
* then feeds the forcing source and the free node traces one transfer curve.
VFORCE  xdut.{node}  0  0

.control
dc vforce 0 {top} {step}
wrdata {output} v(xdut.{other})
rusage totalcputime
.endc
.end
"""


def sweep(folder, header, netlist, environment, node, other, vdd):
    output = folder / f"snm_{node}.dat"
    output.unlink(missing_ok=True)
    run(BENCH, folder, f"snm_{node}", DECK.format(header=header, netlist=netlist, node=node, other=other,
                                                 top=f"{vdd:.6g}", step=STEP, output=output.name), environment)
    if not output.exists():
        fail(BENCH, f"no sweep data in {output}")
    rows = [line.split() for line in output.read_text().splitlines() if line.strip()]
    try:
        swept = [float(row[0]) for row in rows]
        response = [float(row[1]) for row in rows]
    except (IndexError, ValueError):
        fail(BENCH, f"unreadable sweep data in {output}")
    return swept, response


def main():
    parser = argparse.ArgumentParser(description="Read SNM of passim_bitcell")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--vdd", type=float, help="supply for a hand run")
    parser.add_argument("--dir", help="work folder for a hand run")
    arguments = parser.parse_args()

    folder, header, netlist, environment = work_files(BENCH, ["passim_bitcell"], arguments.corner,
                                                      arguments.vdd, None, arguments.dir)
    vdd = supply(BENCH, header)
    q_swept, qb_response = sweep(folder, header, netlist, environment, "q", "qb", vdd)
    qb_swept, q_response = sweep(folder, header, netlist, environment, "qb", "q", vdd)
    try:
        low_lobe, high_lobe = butterfly_lobes(q_swept, qb_response, qb_swept, q_response)
    except ValueError as error:
        fail(BENCH, str(error))
    print(f"snm: lobes {low_lobe * 1e3:.1f} mV (Q low) and {high_lobe * 1e3:.1f} mV (Q high) at {vdd} V",
          file=sys.stderr)
    print(f"read_snm_mv = {min(low_lobe, high_lobe) * 1e3:.2f}")


if __name__ == "__main__":
    main()
