#!/usr/bin/env python3
# ============================================================
#  tm_proof.py - test-mode proof on the extracted column
# ============================================================

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from gen_benches import TM_CELLS, TM_SHIFT_SHARE, Point, tm_proof_bench  # noqa: E402
from passim.bench import CORNERS, fail as stop, kit_gates, log_figures, run, run_point, work_files  # noqa: E402
from passim.tm_proof import INPUT_DEVICE, SHIFTED_COLUMN, fingers, shifted_column  # noqa: E402

BENCH = "tm_proof"
AMPLIFIER = ROOT / "spice" / "passim_senseamp.sp"
FIGURES = ("split_mv", "reference_split_mv", "shift_mv", "shift_share_pct", "gate_gain_mv", "normal_errors", "tm_errors")

# The blocks under passim_macro, as signoff/passim.toml lists them for this bench
BLOCKS = ["passim_column", "passim_sequencer", "passim_decoder", "passim_rowdriver", "passim_rowsupply",
          "passim_dummyrow", "passim_replica", "passim_senseamp", "passim_writetimer", "passim_sleep", "passim_footer"]

# Lines of a log that void the figures, beyond those that passim.bench checks
VOID = re.compile(r"(?im)failed!|no such vector|undefined parameter|too (few|many) parameters|unable to open")


def fail(message):
    stop(BENCH, message)


# ------------------------------------------------------------
#  Shifted column
# ------------------------------------------------------------

def shifted(folder, netlist):
    try:
        text = shifted_column(netlist.read_text(), fingers(AMPLIFIER.read_text(), INPUT_DEVICE))
    except ValueError as error:
        fail(str(error))
    path = folder / f"{SHIFTED_COLUMN}.spice"
    path.write_text(text)
    return path


# ------------------------------------------------------------
#  Run
# ------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Test-mode proof of the macro with a shifted extracted column 0")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(CORNERS))
    parser.add_argument("--dir", help="work folder for a hand run")
    arguments = parser.parse_args()

    folder, header, netlist, environment = work_files(BENCH, BLOCKS, arguments.corner, directory=arguments.dir)
    folder = folder.resolve()
    deck = tm_proof_bench(TM_SHIFT_SHARE, Point(*run_point(arguments.corner)))
    if deck.count(TM_CELLS) != 1:
        fail(f"the deck holds {deck.count(TM_CELLS)} {TM_CELLS} lines, not one")

    includes = [header.resolve(), netlist.resolve(), kit_gates(BENCH, folder, netlist, deck), shifted(folder, netlist)]
    deck = deck.replace(TM_CELLS, "\n".join(f'.include "{path}"' for path in includes))
    log = run(BENCH, folder, BENCH, deck, environment)
    if void := VOID.search(log):
        fail(f"ngspice: '{void.group(0)}' in {folder / BENCH}.log")

    for name, value in log_figures(BENCH, log, FIGURES).items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
