#!/usr/bin/env python3
# ============================================================
#  snm.py - read SNM bench of the bit cell
# ============================================================

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from passim.snm import butterfly_lobes  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CORNERS = {"tt": (1.20, 25), "ss": (1.08, -40), "ff": (1.32, 105), "sf": (1.08, 105), "fs": (1.08, -40)}
STEP = 0.002


def fail(message):
    print(f"snm: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------
#  Header, netlist and work folder
# ------------------------------------------------------------

def setup(arguments):
    """Use the sign-off files when they are given, else build a hand-run set."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.dir or ROOT / "build" / "snm")
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header:
        volts, temp = CORNERS[arguments.corner]
        volts = arguments.vdd if arguments.vdd is not None else volts
        header = folder / "header.spice"
        header.write_text(
            f".lib {PDK}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{arguments.corner}\n"
            f".temp {temp}\n.param vdd={volts}\n")
    if not netlist:
        netlist = folder / "cells.spice"
        netlist.write_text((ROOT / "spice" / "passim_bitcell.sp").read_text())
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        osdi = sorted((PDK / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
        lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
        (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    return folder, Path(header), Path(netlist), environment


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
XDUT  bl blb wl rl sl vdd 0  passim_bitcell

* The loop is opened by forcing one storage node; the other inverter output
* then feeds the forcing source and the free node traces one transfer curve.
VFORCE  xdut.{node}  0  0

.control
dc vforce 0 {top} {step}
wrdata {output} v(xdut.{other})
.endc
.end
"""


def sweep(folder, header, netlist, environment, node, other, vdd):
    deck = folder / f"snm_{node}.sp"
    output = folder / f"snm_{node}.dat"
    output.unlink(missing_ok=True)
    deck.write_text(DECK.format(header=header, netlist=netlist, node=node, other=other,
                                top=f"{vdd:.6g}", step=STEP, output=output.name))
    log = folder / f"snm_{node}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                              stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode != 0 or "rror" in text or not output.exists():
        fail(f"ngspice failed on {deck.name}, see {log}")
    rows = [line.split() for line in output.read_text().splitlines() if line.strip()]
    try:
        swept = [float(row[0]) for row in rows]
        response = [float(row[1]) for row in rows]
    except (IndexError, ValueError):
        fail(f"unreadable sweep data in {output}")
    return swept, response


def supply(header):
    """The vdd that the header sets (the last .param vdd wins)."""
    volts = None
    for line in header.read_text().splitlines():
        words = line.replace("=", " ").split()
        if len(words) >= 3 and words[0].lower() == ".param" and words[1].lower() == "vdd":
            volts = float(words[2])
    if volts is None:
        fail(f"no .param vdd in {header}")
    return volts


def main():
    parser = argparse.ArgumentParser(description="Read SNM of passim_bitcell")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--vdd", type=float, help="supply for a hand run")
    parser.add_argument("--dir", help="work folder for a hand run")
    arguments = parser.parse_args()

    folder, header, netlist, environment = setup(arguments)
    vdd = supply(header)
    q_swept, qb_response = sweep(folder, header, netlist, environment, "q", "qb", vdd)
    qb_swept, q_response = sweep(folder, header, netlist, environment, "qb", "q", vdd)
    try:
        low_lobe, high_lobe = butterfly_lobes(q_swept, qb_response, qb_swept, q_response)
    except ValueError as error:
        fail(str(error))
    print(f"snm: lobes {low_lobe * 1e3:.1f} mV (Q low) and {high_lobe * 1e3:.1f} mV (Q high) at {vdd} V",
          file=sys.stderr)
    print(f"read_snm_mv = {min(low_lobe, high_lobe) * 1e3:.2f}")


if __name__ == "__main__":
    main()
