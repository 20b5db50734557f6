# ==============================================================================
#  bench.py - work files and ngspice runs of the command benches
# ==============================================================================
"""Shared plumbing of the command benches: header, netlist, work folder and ngspice runs.

Under the sign-off tool the header and netlist come from SIGNOFF_HEADER and SIGNOFF_NETLIST;
a hand run builds both from the kit, spice/ and the extracted column and synthesised sequencer
in build/.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CORNERS = {"tt": (1.20, 25), "ss": (1.08, -40), "ff": (1.32, 105), "sf": (1.08, 105), "fs": (1.08, -40)}
FAILED = re.compile(r"(?im)^\s*error\b|timestep too small|aborted")
KIT_GATES = PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# A hand run takes these blocks from the build, as the sign-off does
BUILT = {"passim_column": ROOT / "build" / "extracted" / "passim_column.spice",
         "passim_sequencer": ROOT / "build" / "rtl" / "passim_sequencer.sp"}


def run_point(corner):
    """(process, vdd, temp) of this run: the sign-off's, else the corner's."""
    volts, degrees = CORNERS[corner]
    return (os.environ.get("SIGNOFF_PROCESS", corner), float(os.environ.get("SIGNOFF_VDD", volts)),
            float(os.environ.get("SIGNOFF_TEMP", degrees)))


def fail(bench, message):
    print(f"{bench}: {message}", file=sys.stderr)
    sys.exit(1)


def work_files(bench, cells, corner, vdd=None, temp=None, directory=None):
    """(folder, header, netlist, environment) for a run at one corner."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or directory or ROOT / "build" / bench)
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header:
        volts, degrees = CORNERS[corner]
        header = folder / "header.spice"
        header.write_text(f".lib {PDK}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner}\n"
                          f".temp {degrees if temp is None else temp}\n"
                          f".param vdd={volts if vdd is None else vdd}\n")
    if not netlist:
        files = [BUILT.get(name, ROOT / "spice" / f"{name}.sp") for name in cells]
        for path in files:
            if not path.exists():
                fail(bench, f"{path} is missing; make builds it")
        netlist = folder / "cells.spice"
        netlist.write_text("\n".join(path.read_text() for path in files))
    environment = dict(os.environ) if "SPICE_USERINIT_DIR" in os.environ else spiceinit(folder)
    return folder, Path(header), Path(netlist), environment


def spiceinit(folder):
    """Write a start-up file with the kit's OSDI models and one thread; returns the environment."""
    osdi = sorted((PDK / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder))


def supply(bench, header):
    """The vdd that the header sets (the last .param vdd wins)."""
    volts = None
    for line in header.read_text().splitlines():
        words = line.replace("=", " ").split()
        if len(words) >= 3 and words[0].lower() == ".param" and words[1].lower() == "vdd":
            volts = float(words[2])
    if volts is None:
        fail(bench, f"no .param vdd in {header}")
    return volts


def run(bench, folder, name, deck, environment):
    """Write the deck, run ngspice on it and return its log; any error ends the bench."""
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                              stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode != 0 or FAILED.search(text):
        fail(bench, f"ngspice failed on {name}.sp, see {log}")
    return text


def kit_gates(bench, folder, netlist, deck):
    """Write the kit gates that the deck or the netlist instantiates and the netlist does not
    define to bench_gates.spice in the folder; returns its path."""
    text = netlist.read_text()
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    used = []
    for line in re.sub(r"\n[ \t]*\+", " ", text + "\n" + deck).split("\n"):
        words = re.sub(r"\s(\$|;).*", "", line).split()
        if len(words) > 1 and words[0][0] in "xX" and words[-1].lower().startswith("sg13g2_"):
            used.append(words[-1])
    kit = re.sub(r"\n[ \t]*\+", " ", KIT_GATES.read_text())
    blocks = []
    for name in dict.fromkeys(name.lower() for name in used):
        if name in defined:
            continue
        found = re.search(rf"(?ims)^\.subckt[ \t]+{re.escape(name)}[ \t].*?^\.ends\b[^\n]*", kit)
        if not found:
            fail(bench, f"kit gate {name} not found in {KIT_GATES}")
        blocks.append(found.group(0))
    gates = Path(folder) / "bench_gates.spice"
    gates.write_text("\n".join(blocks) + "\n")
    return gates


def log_figures(bench, log, names):
    """The last value printed as 'name = value' for each name in a log; a missing or
    non-finite one ends the bench."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
        try:
            values[name] = float(found[-1])
        except (IndexError, ValueError):
            fail(bench, f"no figure {name} in the log")
        if not math.isfinite(values[name]):
            fail(bench, f"{name} is {found[-1]}")
    return values
