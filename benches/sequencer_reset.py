#!/usr/bin/env python3
# ==============================================================================
#  sequencer_reset.py - reset test of the synthesised sequencer in Icarus
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from passim.icarus import (BenchError, compile_bench, hierarchical, kit_verilog,  # noqa: E402
                           run_bench, state_cells, state_instances, summary)

SCOPE = "reset_bench.sequencer"


def unknown_state_lines(instances):
    lines = []
    for name in instances:
        path = hierarchical(SCOPE, name)
        lines.append(f"{path}.notifier = ({path}.notifier === 1'b0);")
    return "\n".join(lines + [f"`define STATE_COUNT {len(instances)}", ""])


def reset_test(netlist, folder):
    """(unknown outputs, state elements, printed lines) of one netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    if not netlist.is_file():
        raise BenchError(f"netlist missing: {netlist} (make sequencer builds it)")
    models = kit_verilog()
    cells = state_cells(models[0].read_text())
    instances = state_instances(netlist.read_text(), cells)
    (folder / "unknown_state.svh").write_text(unknown_state_lines(instances))

    sources = [ROOT / "benches" / "sequencer_reset.sv", ROOT / "model" / "passim_core_model.sv",
               ROOT / "model" / "passim_model.sv", netlist] + models
    image = folder / "sequencer_reset.vvp"
    compile_bench(sources, "reset_bench", image, folder / "compile.log", include=folder)
    text = run_bench(image, {}, folder / "sequencer_reset.log")
    counts = summary(text, ["unknown_outputs", "state_elements"])
    if counts["state_elements"] != len(instances):
        raise BenchError(f"{counts['state_elements']} state elements scrambled, "
                         f"{len(instances)} in the netlist")
    return counts["unknown_outputs"], len(instances), text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(ROOT / "build" / "rtl" / "passim_sequencer_syn.v"))
    parser.add_argument("--out", default=str(ROOT / "build" / "sequencer_reset"))
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.out)

    try:
        unknown, elements, text = reset_test(Path(arguments.netlist), folder)
    except BenchError as error:
        print(f"sequencer_reset: {error}", file=sys.stderr)
        return 1

    for line in text.splitlines():
        if line.startswith("unknown output "):
            print(line)
    print(f"state_elements = {elements}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
