#!/usr/bin/env python3
# ==============================================================================
#  screening.py - test-mode screening record from the model
# ==============================================================================

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from passim.bench import work_files  # noqa: E402
from passim.screening import margin_sigma, read_figures, read_parameters, spread, stack_currents  # noqa: E402
from write_margin import mismatch_cell  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TESTER  = "tt"
STACKS  = 200
SPLIT   = 0.15   # V, bitline split at which the stack current is taken


def stop(message):
    print(f"screening: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
#  Cell read current spread
# ------------------------------------------------------------------------------

def cell_sigma(folder):
    """Relative sigma of one cell's read current at tt, over STACKS mismatch copies."""
    folder, header, netlist, environment = work_files("screening", ["passim_bitcell"], "tt", directory=folder)
    models = mismatch_cell(folder, netlist)
    lines = ["* Passim read current of mismatch copies of the bit cell",
             f".include {header}", f".include {netlist}", f".include {models}",
             "VVDD vdd 0 {vdd}", "VBLB blb 0 {vdd}", f"VBIAS bias 0 {{vdd - {SPLIT / 2}}}"]
    for index in range(STACKS):
        lines += [f"VBL{index} bl{index} bias 0",
                  f"XCELL{index} bl{index} blb 0 vdd 0 vdd 0 0 passim_bitcell_mismatch",
                  f".nodeset v(xcell{index}.q)=0 v(xcell{index}.qb)={{vdd}}"]
    lines += [".option seed=1", ".control", "op"]
    lines += [f"echo stack_{index} = $&i(vbl{index})" for index in range(STACKS)]
    lines += [".endc", ".end"]
    (folder / "stacks.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "stacks.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True)
    (folder / "stacks.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        stop(f"ngspice failed on the stack currents, see {folder / 'stacks.log'}")
    try:
        mean, sigma = spread(stack_currents(done.stdout, STACKS))
    except ValueError as error:
        stop(str(error))
    return mean, sigma / mean


# ------------------------------------------------------------------------------
#  Model corners
# ------------------------------------------------------------------------------

def corner_models(model_dirs):
    """Instances of the read path model at each corner, and the transistor splits beside them."""
    lines, transistor = [], {}
    for index, corner in enumerate(CORNERS):
        folder = Path(model_dirs.format(corner=corner))
        try:
            parameters = read_parameters(folder / "parameters.txt")
            transistor[corner] = read_figures((folder / "command.log").read_text(),
                                              ["transistor_split_mv", "transistor_split_tm_mv",
                                               "model_split_mv", "model_split_tm_mv"], folder)
        except (OSError, ValueError) as error:
            stop(str(error))
        overrides = ", ".join(f".{name}({value!r})" for name, value in parameters.items())
        for mode, tm in (("normal", "1'b0"), ("tm", "1'b1")):
            lines += [f"  real split_{mode}_{corner};",
                      f"  passim_read_model #({overrides}) model_{mode}_{corner}",
                      f"    (.tm({tm}), .t_replica(), .split(split_{mode}_{corner}), .t_se(), .access());"]
        lines += [f"  initial #0.5 begin split_normal[{index}] = split_normal_{corner};"
                  f" split_tm[{index}] = split_tm_{corner}; end"]
    return "\n".join(lines) + "\n", transistor


def run_draws(folder, header, plusargs):
    (folder / "screening_corners.svh").write_text(header)
    image = folder / "screening.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(image),
                               str(ROOT / "benches" / "screening.sv"), str(ROOT / "model" / "passim_model.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        stop(f"iverilog failed: {compiled.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(image)] + [f"+{key}={value}" for key, value in plusargs.items()],
                          capture_output=True, text=True)
    if done.returncode != 0:
        stop(f"vvp failed: {done.stdout.strip()} {done.stderr.strip()}")
    return done.stdout


def main():
    parser = argparse.ArgumentParser(description="Test-mode screening of the read path model over mismatch draws")
    parser.add_argument("--model", required=True,
                        help="folder of a model bench run, with {corner} in it (parameters.txt and command.log)")
    parser.add_argument("--offsets", required=True, help="folder of the offset bench's tt samples (tt_sample_N/run.log)")
    parser.add_argument("--draws", type=int, default=1000000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", default=str(ROOT / "build" / "screening"))
    arguments = parser.parse_args()
    folder = Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    samples = []
    for log in sorted(Path(arguments.offsets).glob("tt_sample_*/run.log")):
        try:
            samples.append(read_figures(log.read_text(), ["offset_mv"], log)["offset_mv"])
        except ValueError as error:
            stop(str(error))
    if len(samples) < 2:
        stop(f"no offset samples under {arguments.offsets}")
    offset_mean, offset_sigma = spread(samples)

    current, relative = cell_sigma(folder / "stacks")
    header, transistor = corner_models(arguments.model)
    plusargs = {"draws": arguments.draws, "seed": arguments.seed, "tester": CORNERS.index(TESTER),
                "offset_mean": offset_mean * 1e-3, "offset_sigma": offset_sigma * 1e-3, "cell_sigma": relative}
    result = run_draws(folder, header, plusargs)
    (folder / "screening.log").write_text(result)

    print(f"offset_mean_mv = {offset_mean:.3f}")
    print(f"offset_sigma_mv = {offset_sigma:.3f}  ({len(samples)} samples)")
    print(f"cell_current_ua = {current * 1e6:.3f}")
    print(f"cell_sigma_pct = {relative * 100:.3f}  ({STACKS} copies, tt)")
    for corner in CORNERS:
        figures = transistor[corner]
        print(f"{corner}: model normal {figures['model_split_mv']:.1f} mV, TM {figures['model_split_tm_mv']:.1f} mV;"
              f" transistors {figures['transistor_split_mv']:.1f} and {figures['transistor_split_tm_mv']:.1f} mV;"
              f" TM margin {margin_sigma(figures['model_split_tm_mv'], offset_mean, offset_sigma):.1f} sigma")
    print(result, end="")


if __name__ == "__main__":
    main()
