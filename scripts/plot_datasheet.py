#!/usr/bin/env python3
# ==============================================================================
#  plot_datasheet.py - the datasheet's curves from bench runs
# ==============================================================================
"""The datasheet's plots in doc/plots.

The butterfly comes from a run of the snm bench made here. The offset histogram, the split and
access time against corner and the write margin sweep come from a sign-off run's folder (first
argument). The timing diagram and the retention settling come from hand runs of the macro and
retention decks that wrote an ASCII raw file (wave.raw) of a few nodes (second and third
arguments).

    plot_datasheet.py SIGNOFF_RUN MACRO_RUN RETENTION_RUN
"""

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
MACRO = pathlib.Path(sys.argv[2]) if len(sys.argv) > 2 else None
RETENTION = pathlib.Path(sys.argv[3]) if len(sys.argv) > 3 else None
ORDER = ["tt", "ss", "ff", "sf", "fs"]


def read_raw(path):
    """Vectors of an ngspice ASCII raw file, by lower-case name."""
    lines = pathlib.Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise SystemExit(f"plot_datasheet: {path} is not an ASCII raw file")
    names = [lines[start + index].split()[1].lower() for index in range(count)]
    numbers = [float(line.split()[-1]) for line in lines[values:] if line.strip()]
    if not numbers or len(numbers) % count:
        raise SystemExit(f"plot_datasheet: {path} holds {len(numbers)} values for {count} vectors")
    table = np.array(numbers).reshape(-1, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def figures(row):
    """{corner: value} of one row of the sign-off run, at the plain corners."""
    rows = list(csv.DictReader(open(SIGNOFF / "spec" / "values.csv")))
    found = {item["where"]: float(item["value"]) for item in rows if item["row"] == row}
    if not found:
        raise SystemExit(f"plot_datasheet: no {row} values in {SIGNOFF}")
    return {corner: found[corner] for corner in ORDER if corner in found}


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


def write_sweep():
    data = SIGNOFF / "spec" / "write_margin" / "ss_temp_-40_vdd_1.08" / "write_dc.dat"
    if not data.exists():
        raise SystemExit(f"plot_datasheet: {data} is missing")
    sweep = np.loadtxt(data)
    word_line, q, qb, vddc = sweep[:, 0], sweep[:, 1], sweep[:, 3], sweep[:, 5]
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.plot(word_line, q, label="Q")
    axes.plot(word_line, qb, label="QB")
    axes.plot(word_line, vddc, label="VDDC", linestyle="--")
    axes.set_xlabel("Word line (V)")
    axes.set_ylabel("Node (V)")
    axes.set_title("Write with assist, WL swept, write_margin bench, ss, 1.08 V, -40 C", fontsize=8)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOTS / "write_sweep_ss.png")


def access_times():
    access = figures("read_access")
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    place = np.arange(len(access))
    axes.bar(place, list(access.values()), 0.5)
    axes.axhline(5.0, color="black", linewidth=0.8, linestyle="--")
    axes.axhline(3.5, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xticks(place, list(access))
    axes.set_ylabel("CLK to Q (ns)")
    axes.set_title("Read access, macro bench, extracted column", fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOTS / "access_corners.png")


def timing():
    wave = read_raw(MACRO / "wave.raw")
    time = wave["time"] * 1e9
    signals = [("CLK", "v(clk)"), ("WE", "v(we)"), ("RE", "v(re)"), ("RDY", "v(rdy)"),
               ("WR", "v(xmacro.wr)"), ("RD", "v(xmacro.rd)"),
               ("RL0", "v(xmacro.rl0)"), ("SE", "v(xmacro.se)"), ("PRE", "v(xmacro.pre)"), ("Q1", "v(q1)")]
    window = (time >= 87.0) & (time <= 110.5)
    figure, axes = plt.subplots(len(signals), 1, figsize=(7, 6), dpi=100, sharex=True)
    for axis, (label, name) in zip(axes, signals):
        if name not in wave:
            raise SystemExit(f"plot_datasheet: {name} is not in {MACRO / 'wave.raw'}")
        axis.plot(time[window], wave[name][window], linewidth=0.9)
        axis.set_ylabel(label, rotation=0, ha="right", va="center", fontsize=8)
        axis.set_yticks([])
        axis.set_ylim(-0.15, 1.35)
    axes[-1].set_xlabel("Time (ns)")
    axes[0].set_title("Write of row 8 at 88 ns, read of row 0 at 99 ns, macro bench, tt (hand run)", fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOTS / "timing_tt.png")


def retention():
    wave = read_raw(RETENTION / "wave.raw")
    time = wave["time"] * 1e6
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    for label, name in [("VDDP", "v(xmacro.vddp)"), ("VDDC row 0", "v(xmacro.xarray.vddc0)"),
                        ("VSSC", "v(xmacro.vssc)")]:
        if name not in wave:
            raise SystemExit(f"plot_datasheet: {name} is not in {RETENTION / 'wave.raw'}")
        axes.plot(time, wave[name], label=label)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Supply (V)")
    axes.set_title("Retention at ff, 1.32 V, 105 C, retention bench (hand run)", fontsize=8)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOTS / "retention_ff.png")


def main():
    PLOTS.mkdir(parents=True, exist_ok=True)
    butterfly()
    offsets()
    splits()
    write_sweep()
    access_times()
    if MACRO is None or RETENTION is None:
        raise SystemExit("plot_datasheet: name the macro and retention hand runs")
    timing()
    retention()


if __name__ == "__main__":
    main()
