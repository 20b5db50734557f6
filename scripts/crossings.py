#!/usr/bin/env python3
# ==============================================================================
#  crossings.py - shortest block benches at the range crossings
# ==============================================================================

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from passim.bench import spiceinit  # noqa: E402

CONFIG = "signoff/passim.toml"

# Name, process, supply (V), temperature (C)
CROSSINGS = [
    ("ss_high_cold", "ss", 1.32, -40),
    ("ss_low_hot",   "ss", 1.08, 105),
    ("ff_low_hot",   "ff", 1.08, 105),
]

# Shortest bench of each block
BLOCKS = [
    ("passim_bitcell",     "snm"),
    ("passim_rowsupply",   "write_margin"),
    ("passim_writetimer",  "writetimer.sp"),
    ("passim_decoder",     "decoder"),
    ("passim_rowdriver",   "split"),
    ("passim_dummyrow",    "split"),
    ("passim_replica",     "split"),
    ("passim_footer",      "split"),
    ("passim_senseamp",    "offset"),
    ("passim_precharge",   "column.sp"),
    ("passim_writedriver", "column.sp"),
    ("passim_outlatch",    "column.sp"),
    ("passim_column",      "column.sp"),
    ("passim_sleep",       "sleep"),
]

# Blocks whose only benches run the whole macro, too long for one pass
NOT_RUN = {
    "passim_sequencer": "logic, run only in the whole-macro benches and judged by its flow at the kit's own corners",
}

# Kit resistors and capacitors, which would need a crossing of their own
KIT_PASSIVES = re.compile(r"(?im)^\s*x\S*\s.*\b(rsil|rppd|rhigh|cap_cmim|cap_rfcmim)\b")

FIGURE = re.compile(r"(?m)^\s*([A-Za-z]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILED = re.compile(r"(?im)^\s*error\b|timestep too small|aborted")


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

def sign_off_benches(folder, process, vdd, temp, benches, cores):
    """Run the configuration's benches at one crossing; returns (ok, summary lines)."""
    command = ["signoff", "sim", CONFIG, *benches, "--corner", process, "--at", f"vdd={vdd}", "--at", f"temp={temp}",
               "--samples", "0", "-j", str(cores), "--out", str(folder / "signoff")]
    log = folder / "signoff.log"
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    lines = [line for line in log.read_text().splitlines() if line.strip()]
    return done.returncode == 0, lines


def at_crossing(text, process, vdd, temp, spice):
    """A hand deck moved to one crossing: corner library, supply, temperature and block paths."""
    if len(re.findall(r"(?im)^\.lib\s+\S*cornerMOSlv\.lib\s+mos_\w+", text)) != 1:
        raise ValueError("the deck needs exactly one cornerMOSlv library line")
    if len(re.findall(r"(?im)^\.param\s+vdd\s*=", text)) != 1:
        raise ValueError("the deck needs exactly one .param vdd line")
    if re.search(r"(?im)^\.temp\b", text):
        raise ValueError("the deck sets its own temperature")
    text = re.sub(r"(?im)^(\.lib\s+\S*cornerMOSlv\.lib\s+)mos_\w+", rf"\g<1>mos_{process}", text)
    text = re.sub(r"(?im)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}\n.temp {temp}", text)
    return text.replace("../spice/", f"{spice}/")


def hand_deck(folder, name, process, vdd, temp):
    """Run a hand deck of benches/ at one crossing; returns (ok, summary line)."""
    try:
        text = at_crossing((ROOT / "benches" / name).read_text(), process, vdd, temp, ROOT / "spice")
    except ValueError as error:
        return False, f"{name}: {error}"

    work = folder / Path(name).stem
    work.mkdir(parents=True, exist_ok=True)
    (work / name).write_text(text)
    environment = spiceinit(work)
    log = work / "run.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", name], cwd=work, env=environment, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text()
    found = FIGURE.findall(output)
    figures = " ".join(f"{key}={value}" for key, value in found)
    if done.returncode != 0 or FAILED.search(output):
        return False, f"{name}: ngspice failed, see {log}"
    if not found:
        return False, f"{name}: no figure printed, see {log}"
    if any(key.lower() == "errors" and float(value) != 0 for key, value in found):
        return False, f"{name}: {figures}"
    return True, f"{name}: {figures}"


# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Shortest bench of each block at the range crossings")
    parser.add_argument("--out", default="build/crossings", help="folder of the runs")
    parser.add_argument("--only", help="crossing names, with commas between them")
    parser.add_argument("-j", dest="cores", type=int, default=2, help="cores for the sign-off runs")
    arguments = parser.parse_args()
    out = Path(arguments.out).resolve()
    chosen = [crossing for crossing in CROSSINGS if not arguments.only or crossing[0] in arguments.only.split(",")]

    passives = sorted(path.name for path in (ROOT / "spice").glob("*.sp") if KIT_PASSIVES.search(path.read_text()))
    if passives:
        print(f"crossings: kit passives in {', '.join(passives)}, and no crossing of passives against "
              f"transistors is defined for them")
        return 1
    print("crossings: no block uses a kit resistor or capacitor, so passives against transistors does not apply")
    for block, reason in NOT_RUN.items():
        print(f"crossings: {block} not run, {reason}")

    configured = list(dict.fromkeys(bench for _, bench in BLOCKS if not bench.endswith(".sp")))
    decks = list(dict.fromkeys(bench for _, bench in BLOCKS if bench.endswith(".sp")))
    failures = 0
    summary = []
    for name, process, vdd, temp in chosen:
        folder = out / name
        folder.mkdir(parents=True, exist_ok=True)
        heading = f"== {name}: {process}, {vdd} V, {temp} C"
        print(heading, flush=True)
        summary.append(heading)

        passed, lines = sign_off_benches(folder, process, vdd, temp, configured, arguments.cores)
        failures += not passed
        for line in lines:
            if line.startswith(("row ", "Not a sign-off")) or re.match(r"\w+ \S+ ", line):
                print(line, flush=True)
                summary.append(line)

        for deck in decks:
            passed, line = hand_deck(folder, deck, process, vdd, temp)
            failures += not passed
            print(line, flush=True)
            summary.append(line)

    (out / "summary.txt").write_text("\n".join(summary) + "\n")
    print(f"crossings: {failures} failed run sets; logs in {out}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
