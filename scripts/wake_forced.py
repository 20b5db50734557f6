#!/usr/bin/env python3
# ==============================================================================
#  wake_forced.py - runs the forced-state wake-up deck by corner
# ==============================================================================
"""Hand runs of benches/wake_forced.sp, which has no sign-off row, at the named corners."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "wake_forced.sp"

# Corners of the retention voltage runs, one thread and the kit's models as for the energy deck
from drv import CORNERS  # noqa: E402
from gen_energy import spiceinit  # noqa: E402

FIGURES = ["wl_wake_max_v", "rl_wake_max_v", "wr_wake_max_v", "wrd_wake_max_v", "assist_wake_max_v",
           "wr_clear_ns", "vddp_at_wr_clear_v", "vddp_90_ns", "vgood_ns", "reset_release_ns", "lost", "errors"]


def corner_deck(corner):
    process, vdd, temp = CORNERS[corner]
    text = DECK.read_text()
    text = text.replace("cornerMOSlv.lib mos_tt", f"cornerMOSlv.lib mos_{process}")
    text = re.sub(r"^\.include \.\./(\S+)", lambda match: f".include {ROOT / match.group(1)}", text, flags=re.M)
    if text.count("\n.param vdd=1.2\n") != 1:
        raise SystemExit("wake_forced: no .param vdd line in the deck")
    return text.replace("\n.param vdd=1.2\n", f"\n.param vdd={vdd:g}\n.temp {temp:g}\n")


def figures(log):
    found = {}
    for match in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M):
        found[match.group(1).lower()] = float(match.group(2))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss,ff", help="corners, with commas between them")
    parser.add_argument("--out", default=str(ROOT / "build" / "wake_forced"))
    arguments = parser.parse_args()
    status = 0
    for corner in arguments.corner.split(","):
        folder = pathlib.Path(arguments.out) / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spiceinit())
        (folder / "run.sp").write_text(corner_deck(corner))
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
        with open(folder / "run.log", "w") as log:
            subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                           env=environment, check=False)
        found = figures((folder / "run.log").read_text())
        print(f"{corner} ({folder})")
        for name in FIGURES:
            value = found.get(name)
            # A figure the run did not print counts as a failure, never as zero
            if value is None:
                status = 1
            print(f"  {name:<20s} {'not measured' if value is None else f'{value:.4g}'}")
        if found.get("errors", 1) != 0 or found.get("lost", 1) != 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
