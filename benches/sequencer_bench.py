#!/usr/bin/env python3
# ==============================================================================
#  sequencer_bench.py - self-checking sequencer bench in Icarus
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from passim.icarus import BenchError, compile_bench, kit_verilog, run_bench, summary  # noqa: E402

SEED = 1
ACCESSES = 10000
COUNTS = ["reads", "test_reads", "writes", "read_checks", "edges", "edges_reset", "edges_busy",
          "edges_racing", "races_taken", "idle_edges", "retentions", "retention_checks",
          "failures"]
BENCH = [ROOT / "benches" / "sequencer_bench.sv", ROOT / "model" / "passim_core_model.sv",
         ROOT / "model" / "passim_model.sv"]


def run_view(name, sequencer, folder):
    """Counts of one run of the bench around one view of the sequencer."""
    image = folder / f"{name}.vvp"
    compile_bench(BENCH + [sequencer] + kit_verilog(), "sequencer_bench", image,
                  folder / f"{name}_compile.log")
    text = run_bench(image, {"seed": SEED, "accesses": ACCESSES}, folder / f"{name}.log")
    return summary(text, COUNTS), [line for line in text.splitlines() if line.startswith("FAIL")]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "sequencer_bench"))
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "passim_sequencer.sv"))
    parser.add_argument("--netlist", default=str(ROOT / "build" / "rtl" / "passim_sequencer_syn.v"))
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.out)
    folder.mkdir(parents=True, exist_ok=True)

    # The RTL, then the synthesised netlist on the kit's zero-delay cell models
    try:
        rtl, rtl_lines = run_view("rtl", Path(arguments.rtl), folder)
        netlist, netlist_lines = run_view("netlist", Path(arguments.netlist), folder)
    except BenchError as error:
        print(f"sequencer_bench: {error}", file=sys.stderr)
        return 1

    for line in rtl_lines:
        print(f"rtl {line}")
    for line in netlist_lines:
        print(f"netlist {line}")
    for name in COUNTS[:-1]:
        print(f"{name} = {rtl[name]}")
    print(f"rtl_failures = {rtl['failures']}")
    print(f"netlist_failures = {netlist['failures']}")
    print(f"failures = {rtl['failures'] + netlist['failures']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
