#!/usr/bin/env python3
# ==============================================================================
#  gen_energy.py - read energy bench by supply branch
# ==============================================================================
"""Writes benches/energy.sp, and with --table prints a run's read energy by branch."""

import argparse
import os
import pathlib
import re
import sys

import gen_benches
import gen_netlists
from gen_benches import BITS, PERIOD, WAKE, bus, seconds

ROOT = gen_benches.ROOT

# Rows 0 and 1 hold complementary words, so the second read toggles every Q bit
STORED = {0: 0x5555, 1: 0xAAAA}
PROGRAM = [("read", 0, None), ("read", 1, None)]
STORED_LEVEL = 0.85

# Supply branches of the macro copy: tag, the block it feeds, and its supply
MACRO_BRANCHES = [
    ("seqp",     "sequencer",                        "VDDP"),
    ("decp",     "decoder",                          "VDDP"),
    ("drvp",     "row drivers",                      "VDDP"),
    ("wrbufp",   "write buffer",                     "VDDP"),
    ("arrayp",   "column periphery",                 "VDDP"),
    ("array",    "precharge",                        "VDD"),
    ("row",      "row supplies and cells",           "VDD"),
    ("dummyp",   "dummy decode row",                 "VDDP"),
    ("dummy",    "dummy source line",                "VDD"),
    ("replicap", "replica SE path and dummy SA",     "VDDP"),
    ("replica",  "replica precharge",                "VDD"),
    ("timerp",   "write and precharge timers",       "VDDP"),
]

# The sleep switch feeds the whole periphery, so its branches are printed apart from the sum
SWITCH_BRANCHES = [
    ("sleep",    "sleep switch input, all of VDDP",  "VDD"),
    ("sleepp",   "sleep switch output",              "VDDP"),
]

# Branches inside every column and inside the replica, summed over the columns
COLUMN_BRANCHES = [
    ("sense",  "XSENSE", "sense amplifiers"),
    ("latch",  "XLATCH", "output latches and Q drivers"),
    ("write",  "XWRITE", "write driver inverters"),
]
REPLICA_BRANCHES = [
    ("dummysense", ("XSADUM",), "replica dummy sense amplifier"),
    ("done",       ("XDINV", "XDINVB", "XDNOR1", "XDNOR2", "XDDRV"), "replica DONE gates"),
]


# ------------------------------------------------------------------------------
#  Bench copies with branch sources
# ------------------------------------------------------------------------------

def split_supply(text, name, branches):
    """A copy of subcircuit name whose listed instances take VDDP through their own source."""
    lines = []
    for line in text.split("\n"):
        words = line.split()
        for tag, instances, _ in branches:
            if words and words[0] in ((instances,) if isinstance(instances, str) else instances):
                line = " ".join(f"VDDP_{tag.upper()}" if word == "VDDP" else word for word in words)
        if words[:2] == [".ends", name]:
            lines += [f"VBR{tag.upper()} VDDP VDDP_{tag.upper()} 0" for tag, _, _ in branches]
        lines.append(line)
    text = "\n".join(lines)
    return text.replace(f".subckt {name} ", f".subckt {name}_branches ").replace(f".ends {name}", f".ends {name}_branches")


def bench_copies():
    column = split_supply(gen_benches.strip((ROOT / "spice" / "passim_column.sp").read_text()),
                          "passim_column", COLUMN_BRANCHES)
    replica = split_supply(gen_benches.strip((ROOT / "spice" / "passim_replica.sp").read_text()),
                           "passim_replica", REPLICA_BRANCHES)
    macro = gen_benches.strip(gen_netlists.macro_branches())
    macro = macro.replace("VSS passim_column\n", "VSS passim_column_branches\n")
    macro = macro.replace(" passim_replica\n", " passim_replica_branches\n")
    if macro.count("passim_column_branches") != BITS or "passim_replica_branches" not in macro:
        raise SystemExit("gen_energy: the macro copy does not take the branch copies")
    return "\n".join(["* " + "-" * 60, "*  Bench copies with a zero-volt source in each supply branch", "* " + "-" * 60,
                      column, replica, macro])


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------

def energy_bench():
    stimulus, pins, edges = gen_benches.program_stimulus(PROGRAM, WAKE)
    stop = edges[-1] + PERIOD
    start = edges[-1] - 0.2e-9
    end = start + PERIOD
    lines = gen_benches.header("* Passim read energy of a 16-bit read by supply branch", "scripts/gen_energy.py")
    lines += ["", bench_copies()]
    lines += gen_benches.drivers(pins) + gen_benches.macro_instance("passim_macro_branches")
    lines += gen_benches.stimulus_sources(stimulus, pins)

    lines += ["", "* " + "-" * 60, "*  Stored words", "* " + "-" * 60,
              "* The words start as initial conditions while the supply ramps with RET high, which",
              "* saves the two writes of a full run."]
    lines += gen_benches.stored_cells("xmacro.xarray", f"{STORED_LEVEL:g}*vdd", "0*vdd", STORED, flat=False)[0]

    column_currents = [f"i(v.xmacro.xarray.xcol{bit}.vbr{tag})" for tag, _, _ in COLUMN_BRANCHES for bit in range(BITS)]
    replica_currents = [f"i(v.xmacro.xreplica.vbr{tag})" for tag, _, _ in REPLICA_BRANCHES]
    macro_currents = [f"i(v.xmacro.vbr_{tag})" for tag, _, _ in MACRO_BRANCHES + SWITCH_BRANCHES]
    lines += ["", "* " + "-" * 60, "*  Analysis", "* " + "-" * 60,
              "* A looser truncation-error bound (trtol 20, default 7) saves a third of the timepoints",
              ".option method=gear reltol=1e-4 trtol=20",
              ".temp 25",
              f".tran 100p {seconds(stop)} uic",
              ".save v(clk) v(rdy) i(vvdd) " + " ".join(f"v(q{bit})" for bit in range(BITS)),
              ".save " + " ".join(macro_currents + replica_currents),
              ".save " + " ".join(column_currents), ""]

    lines += ["* " + "-" * 60, "*  Read-back", "* " + "-" * 60]
    terms = []
    for index, ((kind, row, _), edge) in enumerate(zip(PROGRAM, edges)):
        sample = edge + PERIOD - gen_benches.SAMPLE_AHEAD
        for bit in range(BITS):
            lines.append(f".meas tran q{bit}r{index} find v(q{bit}) at={seconds(sample)}")
            terms.append(f"(q{bit}r{index} {'<' if bus(STORED[row], bit) else '>'} vdd/2 ? 1 : 0)")
    lines.append(f".meas tran errors param='{' + '.join(terms)}'")

    window = f"from={seconds(start)} to={seconds(end)}"
    lines += ["", "* " + "-" * 60, "*  Read energy over the read window, total and by branch", "* " + "-" * 60,
              "* A branch source carries positive current into the block, the supply source negative.",
              f".meas tran charge integ i(vvdd) {window}",
              ".meas tran read_energy_pj param='-charge * vdd * 1e12'"]
    for tag, _, _ in MACRO_BRANCHES + SWITCH_BRANCHES:
        lines.append(f".meas tran c_{tag} integ i(v.xmacro.vbr_{tag}) {window}")
        lines.append(f".meas tran e_{tag}_pj param='c_{tag} * vdd * 1e12'")
    for tag, _, _ in COLUMN_BRANCHES:
        names = []
        for bit in range(BITS):
            lines.append(f".meas tran c_{tag}{bit} integ i(v.xmacro.xarray.xcol{bit}.vbr{tag}) {window}")
            names.append(f"c_{tag}{bit}")
        lines.append(f".meas tran e_{tag}_pj param='({' + '.join(names)}) * vdd * 1e12'")
    for tag, _, _ in REPLICA_BRANCHES:
        lines.append(f".meas tran c_{tag} integ i(v.xmacro.xreplica.vbr{tag}) {window}")
        lines.append(f".meas tran e_{tag}_pj param='c_{tag} * vdd * 1e12'")
    lines += ["", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
#  Hand run
# ------------------------------------------------------------------------------

OSDI_MODELS = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def spiceinit():
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {kit / model}" for model in OSDI_MODELS]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
#  Table of a finished run
# ------------------------------------------------------------------------------

def table(log_path):
    figures = {}
    for match in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", pathlib.Path(log_path).read_text(), re.M):
        figures[match.group(1).lower()] = float(match.group(2))
    wanted = ["read_energy_pj", "errors"] + [f"e_{tag}_pj" for tag, _, _ in MACRO_BRANCHES + COLUMN_BRANCHES + REPLICA_BRANCHES]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise SystemExit(f"gen_energy: no figure for {', '.join(missing)} in {log_path}")
    rows = [(f"vbr_{tag}", about, figures[f"e_{tag}_pj"]) for tag, about, _ in MACRO_BRANCHES]
    rows += [(f"{tag} x16", about, figures[f"e_{tag}_pj"]) for tag, _, about in COLUMN_BRANCHES]
    rows += [(tag, about, figures[f"e_{tag}_pj"]) for tag, _, about in REPLICA_BRANCHES]
    branch_sum = sum(figures[f"e_{tag}_pj"] for tag, _, _ in MACRO_BRANCHES)
    print(f"{'Branch':<14s} {'Block':<32s} {'pJ':>7s}")
    for branch, about, value in rows:
        print(f"{branch:<14s} {about:<32s} {abs(value) if abs(value) < 5e-4 else value:7.3f}")
    print(f"{'sum':<14s} {'block branches':<32s} {branch_sum:7.3f}")
    print(f"{'rest':<14s} {'sleep control, VDDP decoupling':<32s} {figures['read_energy_pj'] - branch_sum:7.3f}")
    print(f"{'VDD':<14s} {'whole macro':<32s} {figures['read_energy_pj']:7.3f}")
    print(f"read-back errors = {figures['errors']:g}")
    return 0 if figures["errors"] == 0 else 1


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", metavar="LOG", help="print the energy table of a finished run's log")
    parser.add_argument("--spiceinit", action="store_true", help="print the .spiceinit of a hand run")
    arguments = parser.parse_args()
    if arguments.spiceinit:
        sys.stdout.write(spiceinit())
        return 0
    if arguments.table:
        return table(arguments.table)
    path = ROOT / "benches" / "energy.sp"
    path.write_text(energy_bench())
    print(f"wrote {path.relative_to(ROOT)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
