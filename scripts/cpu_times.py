#!/usr/bin/env python3
# ==============================================================================
#  cpu_times.py - CPU time of every bench run of a sign-off
# ==============================================================================
"""Prints the ngspice time of each bench run found under a sign-off folder.

A batch deck prints its analysis time. A deck with a control section prints the
run's total time through rusage, which this build of ngspice reports as elapsed
time; one thread a run makes it close to the CPU time. A run whose log holds
neither is listed as not read, never as zero.
"""

import pathlib
import re
import sys

CAP = 600.0    # seconds of CPU that one deck may take at its slowest corner
ANALYSIS = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")
TOTAL = re.compile(r"Total elapsed time \(seconds\) = ([0-9.eE+-]+)")


def log_seconds(text):
    """(seconds, source) of one log, or (None, reason)."""
    totals = TOTAL.findall(text)
    if totals:
        return float(totals[-1]), "rusage"
    analyses = ANALYSIS.findall(text)
    if analyses:
        return sum(float(value) for value in analyses), "analysis"
    return None, "no time in the log"


def deck_logs(folder):
    """(bench, point, deck, seconds or None, source) of every ngspice log under a sign-off folder."""
    found = []
    for log in sorted(pathlib.Path(folder).glob("spec/*/*/*.log")):
        # A command bench's own console log; its ngspice runs keep logs of their own
        if log.name == "command.log" and len(list(log.parent.glob("*.log"))) > 1:
            continue
        seconds, source = log_seconds(log.read_text(errors="replace"))
        found.append((log.parent.parent.name, log.parent.name, log.stem, seconds, source))
    return found


def runs(folder):
    """{(bench, point): (seconds or None, source)} from the ngspice logs of each run folder."""
    found = {}
    for bench, point, _, seconds, source in deck_logs(folder):
        key = (bench, point)
        previous, _ = found.get(key, (0.0, ""))
        if seconds is None or previous is None:
            found[key] = (None, source if seconds is None else "a log without time")
        else:
            found[key] = (previous + seconds, source)
    return found


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/passim")
    found = runs(folder)
    if not found:
        print(f"cpu_times: no bench logs under {folder}", file=sys.stderr)
        return 1
    print(f"{'bench':<14s} {'run':<40s} {'s':>8s}  from")
    unread = []
    for (bench, point), (seconds, source) in found.items():
        if seconds is None:
            unread.append(f"{bench}/{point}")
            print(f"{bench:<14s} {point:<40s} {'-':>8s}  not read: {source}")
        else:
            print(f"{bench:<14s} {point:<40s} {seconds:8.1f}  {source}")
    total = sum(seconds for seconds, _ in found.values() if seconds is not None)
    print(f"{'all read':<14s} {'':<40s} {total:8.1f}")

    print(f"\n{'bench':<14s} {'run':<40s} {'deck':<16s} {'s':>8s}  against {CAP:.0f} s")
    over = []
    for bench, point, deck, seconds, _ in deck_logs(folder):
        if seconds is None:
            verdict = "not read"
        elif seconds > CAP:
            verdict = "over"
            over.append(f"{bench}/{point}/{deck}")
        else:
            verdict = "within"
        shown = "-" if seconds is None else f"{seconds:.1f}"
        print(f"{bench:<14s} {point:<40s} {deck:<16s} {shown:>8s}  {verdict}")
    print(f"cpu_times: {len(over)} decks over {CAP:.0f} s" + (f": {' '.join(over)}" if over else ""))
    if unread:
        print(f"cpu_times: {len(unread)} runs not read: {' '.join(unread)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
