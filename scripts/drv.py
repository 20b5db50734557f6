#!/usr/bin/env python3
# ==============================================================================
#  drv.py - cell data retention voltage with mismatch
# ==============================================================================
"""Settles the array in retention at a corner, then lowers the cell supply of one bit cell under
mismatch until its data flips, and prints the worst retention voltage and the margin left."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"

# Corner, supply and temperature, as in the sign-off lock
CORNERS = {
    "ff": ("ff", 1.32, 105),
    "fs": ("fs", 1.08, -40),
    "ss": ("ss", 1.08, -40),
    "sf": ("sf", 1.08, 105),
    "tt": ("tt", 1.20, 25),
}

SWEEP_STEP = 0.005      # cell supply step, volts
SWEEP_FLOOR = 0.01      # the sweep stops this far above VSSC


def ngspice(deck, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    init = pathlib.Path(PDK) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (folder / ".spiceinit").write_text(init.read_text())
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "Timestep too small" in result.stdout:
        raise SystemExit(f"drv: ngspice failed on {folder / name}.sp")
    return result.stdout


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", text)}


# ------------------------------------------------------------------------------
#  Settled retention state
# ------------------------------------------------------------------------------

def settled_state(corner, folder):
    process, vdd, temp = CORNERS[corner]
    deck = (ROOT / "benches" / "array_retention.sp").read_text()
    deck = deck.replace("$PDK_ROOT", PDK).replace("mos_tt", f"mos_{process}")
    deck = deck.replace("../spice/", f"{ROOT}/spice/")
    deck = deck.replace(".param vdd=1.2", f".param vdd={vdd}\n.temp {temp}")
    values = figures(ngspice(deck, folder, f"array_{corner}"))
    for name in ("vssc_v", "vddc_min_v", "bitline_v", "lost"):
        if name not in values:
            raise SystemExit(f"drv: the array run at {corner} printed no {name}")
    return values


# ------------------------------------------------------------------------------
#  One cell, one mismatch sample, one stored value
# ------------------------------------------------------------------------------

def cell_deck(corner, seed, stored, state):
    process, vdd, temp = CORNERS[corner]
    vssc, vddc, bitline = state["vssc_v"], state["vddc_min_v"], state["bitline_v"]
    high, low = ("Q", "QB") if stored else ("QB", "Q")
    return "\n".join([
        f"* Passim bit cell data retention, {corner}, sample {seed}, stored {stored}",
        f".lib {MODELS} mos_{process}_mismatch",
        f".include {ROOT}/spice/passim_bitcell.sp",
        f".option seed={seed} method=gear reltol=1e-4",
        f".temp {temp}",
        "",
        "* Retention bias: word and read lines low, SL high, bitlines at their floating level",
        f"VVDD  VDD  0  {vdd}",
        f"VVDDC VDDC 0  {vddc:.4f}",
        f"VVSSC VSSC 0  {vssc:.4f}",
        f"VBL   BL   0  {bitline:.4f}",
        "XCELL BL BL 0 0 VDD VDDC VSSC 0 passim_bitcell",
        "",
        f".nodeset v(xcell.{high.lower()})={vddc:.4f} v(xcell.{low.lower()})={vssc:.4f}",
        "",
        "* The sweep starts from the stored state and follows it down until it disappears",
        ".control",
        "set num_threads=1",
        f"dc vvddc {vddc:.4f} {vssc + SWEEP_FLOOR:.4f} {-SWEEP_STEP}",
        f"let margin = v(xcell.{high.lower()}) - v(xcell.{low.lower()})",
        "meas dc flip find v(vddc) when margin=0 cross=1",
        f"let start = margin[0]",
        "print start",
        ".endc",
        ".end",
        "",
    ])


def retention_voltage(corner, seed, stored, state, folder):
    text = ngspice(cell_deck(corner, seed, stored, state), folder, f"cell_{corner}_{seed}_{stored}")
    values = figures(text)
    if values.get("start", 0) <= 0:
        raise SystemExit(f"drv: sample {seed} at {corner} did not start in its stored state")
    flip = values.get("flip")
    # No crossing down to the floor: the cell held everywhere above it
    return (flip if flip is not None else state["vssc_v"] + SWEEP_FLOOR) - state["vssc_v"]


def main():
    parser = argparse.ArgumentParser(description="Data retention voltage of the bit cell with mismatch.")
    parser.add_argument("--out", default=str(ROOT / "build" / "drv"))
    parser.add_argument("--corners", default="ff,fs")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--seed", type=int, default=1, help="first seed; samples take consecutive seeds")
    arguments = parser.parse_args()
    out = pathlib.Path(arguments.out)

    rows = []
    for corner in arguments.corners.split(","):
        state = settled_state(corner, out / corner)
        worst = 0.0
        for seed in range(arguments.seed, arguments.seed + arguments.samples):
            for stored in (1, 0):
                worst = max(worst, retention_voltage(corner, seed, stored, state, out / corner))
        supply = state["vddc_min_v"] - state["vssc_v"]
        rows.append((corner, state["vssc_v"], state["vddc_min_v"], supply, worst, supply - worst, int(state["lost"])))

    print(f"{'corner':8s}{'vssc_v':>9s}{'vddc_v':>9s}{'cell_v':>9s}{'drv_v':>9s}{'margin_v':>10s}{'lost':>6s}")
    for corner, vssc, vddc, supply, worst, margin, lost in rows:
        print(f"{corner:8s}{vssc:9.3f}{vddc:9.3f}{supply:9.3f}{worst:9.3f}{margin:10.3f}{lost:6d}")
    for corner, *_, margin, _ in rows:
        print(f"drv_margin_{corner}_mv = {margin * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
