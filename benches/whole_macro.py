#!/usr/bin/env python3
# ============================================================
#  whole_macro.py - whole-macro decks at the run's own point
# ============================================================

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import gen_benches  # noqa: E402
from passim.bench import CORNERS, fail as stop, kit_gates, log_figures, run, run_point, work_files  # noqa: E402

# The blocks under passim_macro, as signoff/passim.toml lists them for these benches
BLOCKS = ["passim_column", "passim_sequencer", "passim_decoder", "passim_rowdriver", "passim_rowsupply",
          "passim_dummyrow", "passim_replica", "passim_senseamp", "passim_writetimer", "passim_sleep",
          "passim_footer"]
LEVELS = [ROOT / "spice" / "passim_array.sp", ROOT / "spice" / "passim_macro.sp"]

# Lines of a log that void the figures, beyond those that passim.bench checks
VOID = re.compile(r"(?im)failed!|no such vector|undefined parameter|too (few|many) parameters|unable to open"
                  r"|could not find|unknown subckt|measure.*out of interval")


def main():
    parser = argparse.ArgumentParser(description="One whole-macro deck at the sign-off's point or a corner")
    parser.add_argument("bench", choices=sorted(gen_benches.WHOLE_MACRO))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(CORNERS))
    parser.add_argument("--dir", help="work folder for a hand run")
    arguments = parser.parse_args()
    bench = arguments.bench

    folder, header, netlist, environment = work_files(bench, BLOCKS, arguments.corner, directory=arguments.dir)
    folder = folder.resolve()
    point = gen_benches.Point(*run_point(arguments.corner))
    deck = gen_benches.WHOLE_MACRO[bench](point, cells=[])
    uses = "\n".join([deck.text, *(level.read_text() for level in LEVELS)])
    includes = [header.resolve(), netlist.resolve(), kit_gates(bench, folder, netlist, uses), *LEVELS]
    text = gen_benches.WHOLE_MACRO[bench](point, cells=[f'.include "{path}"' for path in includes]).text

    log = run(bench, folder, bench, text, environment)
    if void := VOID.search(log):
        stop(bench, f"ngspice: '{void.group(0)}' in {folder / bench}.log")
    print(f"bench_clock_ns = {deck.period * 1e9:g}")
    for name, value in log_figures(bench, log, deck.figures).items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
