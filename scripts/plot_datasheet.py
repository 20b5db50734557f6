#!/usr/bin/env python3
# ==============================================================================
#  plot_datasheet.py - the datasheet's curves from bench runs
# ==============================================================================
"""Writes doc/plots/butterfly_tt.png from a run of the snm bench, and
doc/plots/offset_tt.png and doc/plots/split_corners.png from a sign-off run's logs."""

import csv
import pathlib
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
PLOTS = ROOT / "doc" / "plots"
SIGNOFF = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "passim"


def butterfly():
    folder = ROOT / "build" / "plots" / "snm"
    subprocess.run([sys.executable, str(ROOT / "benches" / "snm.py"), "--corner", "tt", "--vdd", "1.08",
                    "--dir", str(folder)], check=True)
    forced_q = np.loadtxt(folder / "snm_q.dat")
    forced_qb = np.loadtxt(folder / "snm_qb.dat")
    figure, axes = plt.subplots(figsize=(4, 4), dpi=100)
    axes.plot(forced_q[:, 0], forced_q[:, 1], label="QB against Q")
    axes.plot(forced_qb[:, 1], forced_qb[:, 0], label="Q against QB")
    axes.set_xlabel("V(Q) (V)")
    axes.set_ylabel("V(QB) (V)")
    axes.set_title("Read butterfly, snm bench, tt, 1.08 V")
    axes.legend(loc="upper right", fontsize=8)
    axes.set_aspect("equal")
    figure.tight_layout()
    figure.savefig(PLOTS / "butterfly_tt.png")


def offsets():
    values = []
    for log in sorted((SIGNOFF / "spec" / "offset").glob("tt_sample_*/run.log")):
        found = re.findall(r"(?m)^offset_mv = (\S+)", log.read_text())
        if found:
            values.append(float(found[-1]))
    if not values:
        raise SystemExit(f"plot_datasheet: no offset samples under {SIGNOFF}")
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.hist(values, bins=12)
    axes.set_xlabel("Input offset (mV)")
    axes.set_ylabel("Samples")
    axes.set_title(f"Offset, offset bench, tt, {len(values)} samples, sigma {np.std(values, ddof=1):.1f} mV",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOTS / "offset_tt.png")


def splits():
    rows = list(csv.DictReader(open(SIGNOFF / "spec" / "values.csv")))
    found = {row["where"]: float(row["value"]) for row in rows if row["row"] == "split_normal"}
    ratios = {row["where"]: float(row["value"]) for row in rows if row["row"] == "split_tm_ratio"}
    if not found:
        raise SystemExit("plot_datasheet: no split_normal values in the sign-off run")
    corners = list(found)
    normal = [found[corner] for corner in corners]
    test = [found[corner] * ratios[corner] / 100 for corner in corners]
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    place = np.arange(len(corners))
    axes.bar(place - 0.2, normal, 0.4, label="normal")
    axes.bar(place + 0.2, test, 0.4, label="test mode")
    axes.axhline(90, color="black", linewidth=0.8, linestyle="--")
    axes.set_xticks(place, corners)
    axes.set_ylabel("Split at SE (mV)")
    axes.set_title("Bitline split at SE, split bench", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOTS / "split_corners.png")


def main():
    PLOTS.mkdir(parents=True, exist_ok=True)
    butterfly()
    offsets()
    splits()


if __name__ == "__main__":
    main()
