#!/usr/bin/env python3
# ============================================================
#  model.py - read path model against the transistor split
# ============================================================

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from passim import model  # noqa: E402
from passim.bench import CORNERS, FAILED, fail as stop, kit_gates, supply, work_files  # noqa: E402

BENCH = "model"
CELLS = "@MODEL_CELLS@"
BLOCKS_DECK = ROOT / "benches" / "model_blocks.sp"
PATH_DECK = ROOT / "benches" / "model_path.sp"
SEQUENCER_DECK = ROOT / "benches" / "model_sequencer.sp"
SPLIT_DECK = ROOT / "benches" / "split.sp"
ARRAY = ROOT / "spice" / "passim_array.sp"
MODEL = ROOT / "model" / "passim_model.sv"

# Rising CLK edge of the sequencer run that starts the read
READ_EDGE = 5.2e-9

# The blocks that the runs hold, as signoff/passim.toml lists them for this bench
BLOCKS = ["passim_column", "passim_sequencer", "passim_decoder", "passim_rowdriver", "passim_rowsupply",
          "passim_dummyrow", "passim_replica", "passim_senseamp", "passim_sleep", "passim_footer"]

# Lines of a log that void the figures, beyond those that passim.bench checks
VOID = re.compile(r"(?im)failed!|no such vector|undefined parameter|too (few|many) parameters|unable to open"
                  r"|could not find|unknown subckt")


# ngspice runs still going, ended if the bench fails
RUNNING = []


def fail(message):
    for process in RUNNING:
        if process.poll() is None:
            process.kill()
            process.wait()
    stop(BENCH, message)


# ------------------------------------------------------------
#  Decks
# ------------------------------------------------------------

def cells(deck, includes, lines=()):
    if deck.count(CELLS) != 1:
        fail(f"a deck holds {deck.count(CELLS)} {CELLS} lines, not one")
    return deck.replace(CELLS, "\n".join([f'.include "{path}"' for path in includes] + list(lines)))


def start(folder, name, deck, environment):
    (folder / f"{name}.sp").write_text(deck)
    handle = open(folder / f"{name}.log", "w")
    try:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                   stdout=handle, stderr=subprocess.STDOUT)
    except OSError as error:
        fail(f"ngspice does not start: {error}")
    RUNNING.append(process)
    return process, handle


def finish(folder, name, job):
    process, handle = job
    code = process.wait()
    handle.close()
    log = (folder / f"{name}.log").read_text()
    if code != 0 or FAILED.search(log):
        fail(f"ngspice failed on {name}.sp, see {folder / name}.log")
    if void := VOID.search(log):
        fail(f"ngspice: '{void.group(0)}' in {folder / name}.log")
    return log


def table(folder, name):
    path = folder / name
    try:
        return model.read_table(path.read_text())
    except (OSError, ValueError) as error:
        fail(f"{path}: {error}")


def measure(action, *arguments):
    try:
        return action(*arguments)
    except ValueError as error:
        fail(str(error))


def run_model(folder, parameters):
    """Results of the real-number model in Icarus for one set of parameters."""
    (folder / "model_bench.sv").write_text(model.model_bench(parameters))
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model_bench.vvp"), str(MODEL),
                                   str(folder / "model_bench.sv")], capture_output=True, text=True)
        if compiled.returncode != 0:
            fail(f"iverilog: {compiled.stderr.strip() or compiled.stdout.strip()}")
        simulated = subprocess.run(["vvp", "-n", str(folder / "model_bench.vvp")], capture_output=True, text=True)
    except OSError as error:
        fail(f"Icarus does not start: {error}")
    if simulated.returncode != 0:
        fail(f"vvp: {simulated.stderr.strip() or simulated.stdout.strip()}")
    return measure(model.model_results, simulated.stdout)


def main():
    parser = argparse.ArgumentParser(description="Read path model against the transistor split at one corner")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--dir", help="work folder for a hand run")
    arguments = parser.parse_args()

    folder, header, netlist, environment = work_files(BENCH, BLOCKS, arguments.corner, directory=arguments.dir)
    folder = folder.resolve()
    vdd = supply(BENCH, header)
    stack = measure(model.stack_copy, netlist.read_text())
    (folder / "model_stack.spice").write_text(stack)

    # Decks and the kit gates that they use
    decks = {name: deck.read_text() for name, deck in
             (("blocks", BLOCKS_DECK), ("path", PATH_DECK), ("sequencer", SEQUENCER_DECK), ("split", SPLIT_DECK))}
    gates = kit_gates(BENCH, folder, netlist, "\n".join(decks.values()))
    includes = [header.resolve(), netlist.resolve(), gates]

    # Block and sequencer runs, then path and split runs side by side. The split run
    # measures its TM read at the block run's V_TRIP.
    blocks_job = start(folder, "blocks", cells(decks["blocks"], includes + [folder / "model_stack.spice"]),
                       environment)
    sequencer_job = start(folder, "sequencer", cells(decks["sequencer"], includes), environment)
    finish(folder, "blocks", blocks_job)
    finish(folder, "sequencer", sequencer_job)
    blocks = measure(model.Blocks, table(folder, "blocks.txt"))
    t_input = measure(model.input_delay, table(folder, "sequencer.txt"), vdd, READ_EDGE)

    split_job = start(folder, "split", measure(model.split_text, SPLIT_DECK.read_text(), includes + [ARRAY],
                                               blocks.v_trip), environment)
    path_job = start(folder, "path", cells(decks["path"], includes), environment)
    finish(folder, "path", path_job)
    path = table(folder, "path.txt")
    delays = measure(model.path_delays, path, vdd, blocks.v_trip)
    transistor = measure(model.split_figures, finish(folder, "split", split_job))

    # Model, once in each mode
    lines = measure(model.discharges, path, vdd, blocks.v_trip)
    n_normal, n_tm = measure(blocks.stacks)
    discharge = lines["c_rbl"] * (lines["precharge"] - blocks.v_trip) / lines["i_replica"]
    parameters = {"VDD": lines["precharge"], "V_TRIP": blocks.v_trip, "I_CELL": lines["i_cell"] * 1e6,
                  "C_BL": lines["c_bl"] * 1e15, "I_REPLICA": lines["i_replica"] / n_normal * 1e6,
                  "C_RBL": lines["c_rbl"] * 1e15, "N_NORMAL": n_normal, "N_TM": n_tm,
                  "T_FIX": delays["t_fix_normal"] * 1e9, "T_FIX_TM": transistor["t_fix_tm_ns"],
                  "T_SKEW": delays["t_skew"] * 1e9, "T_TURN_ON": (delays["t_arrival_normal"] - discharge) * 1e9,
                  "T_INPUT": t_input * 1e9, "T_DECODE": delays["t_decode"] * 1e9,
                  "T_SENSE": delays["t_sense"] * 1e9, "T_OUTPUT": delays["t_output"] * 1e9}
    results = run_model(folder, parameters)
    (folder / "parameters.txt").write_text("".join(f"{name} = {value:.6g}\n" for name, value in parameters.items()))

    figures = {
        "split_error_pct": measure(model.error_pct, results["split_normal"] * 1e3, transistor["split_mv"]),
        "tm_error_pct": measure(model.error_pct, results["split_tm"] * 1e3, transistor["split_tm_mv"]),
        "model_split_mv": results["split_normal"] * 1e3,
        "model_split_tm_mv": results["split_tm"] * 1e3,
        "model_access_ns": results["access_normal"],
        "transistor_split_mv": transistor["split_mv"],
        "transistor_split_tm_mv": transistor["split_tm_mv"],
        "c_bl_ff": parameters["C_BL"],
        "i_cell_ua": parameters["I_CELL"],
        "c_rbl_ff": parameters["C_RBL"],
        "i_replica_ua": parameters["I_REPLICA"],
        "n_normal": n_normal,
        "n_tm": n_tm,
        "v_trip_v": blocks.v_trip,
        "t_replica_ns": results["t_replica_normal"],
        "t_fix_ns": parameters["T_FIX"],
        "t_fix_tm_ns": parameters["T_FIX_TM"],
        "t_skew_ps": delays["t_skew"] * 1e12,
        "rl_skew_ps": delays["t_rl_skew"] * 1e12,
        "t_turn_on_ns": parameters["T_TURN_ON"],
        "t_input_ns": parameters["T_INPUT"],
        "t_decode_ns": parameters["T_DECODE"],
        "t_sense_ns": parameters["T_SENSE"],
        "t_output_ns": parameters["T_OUTPUT"],
        "column_rl_ff": blocks.c_rl * 1e15,
        "column_se_ff": blocks.c_se * 1e15,
        "column_pre_n_ff": blocks.c_pre_n * 1e15,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
