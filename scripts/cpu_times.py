#!/usr/bin/env python3
# ==============================================================================
#  cpu_times.py - CPU time of every bench run of a sign-off
# ==============================================================================
"""Prints the ngspice analysis CPU time of each bench run found under a sign-off folder."""

import pathlib
import re
import sys

PATTERN = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def runs(folder):
    """{(bench, point): seconds} from the ngspice logs of each run folder."""
    found = {}
    for log in sorted(pathlib.Path(folder).glob("spec/*/*/*.log")):
        seconds = sum(float(value) for value in PATTERN.findall(log.read_text(errors="replace")))
        key = (log.parent.parent.name, log.parent.name)
        found[key] = found.get(key, 0.0) + seconds
    return found


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/passim")
    found = runs(folder)
    if not found:
        print(f"cpu_times: no bench logs under {folder}", file=sys.stderr)
        return 1
    print(f"{'bench':<14s} {'run':<40s} {'CPU s':>8s}")
    for (bench, point), seconds in found.items():
        print(f"{bench:<14s} {point:<40s} {seconds:8.1f}")
    print(f"{'all':<14s} {'':<40s} {sum(found.values()):8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
