#!/usr/bin/env python3
# ============================================================================
#  gmid.py - gm/ID, ID/W and ft tables of the lv devices
# ============================================================================

import argparse
import concurrent.futures
import csv
import os
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
sys.path.insert(0, ROOT)

from passim.bench import spiceinit  # noqa: E402
MODELS = f"{PDK}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"

CORNERS = {
    "tt": (1.20, 25),
    "ss": (1.08, -40),
    "ff": (1.32, 105),
}

# Width and length pairs in um
GEOMETRIES = ((1.0, 0.13), (1.0, 0.25), (1.0, 0.50), (2.0, 1.00))

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")

VGS_STEP = 0.02


# ----------------------------------------------------------------------------
#  ngspice
# ----------------------------------------------------------------------------

def run_deck(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=folder)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed on {path}:\n{(result.stdout + result.stderr)[-2000:]}")


def read_table(path):
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            try:
                rows.append([float(x) for x in fields])
            except ValueError:
                continue
    if not rows:
        raise SystemExit(f"no data in {path}")
    return rows


# ----------------------------------------------------------------------------
#  Sweep deck
# ----------------------------------------------------------------------------

def sweep_deck(corner, device, width, length, data):
    """Vgs sweep at Vds = VDD/2 and a small-signal gm and Cgg from a second
    sweep shifted by 1 mV, so that no operating-point variables are needed."""
    vdd, temp = CORNERS[corner]
    pmos = device.endswith("pmos")
    sign = -1 if pmos else 1
    # Source at the rail, gate swept away from it
    if pmos:
        supply = f"Vs s 0 {vdd}\nVb b 0 {vdd}\nVd d 0 {vdd / 2}\n"
        gate = f"Vg g 0 {vdd}"
    else:
        supply = f"Vs s 0 0\nVb b 0 0\nVd d 0 {vdd / 2}\n"
        gate = "Vg g 0 0"
    return f"""gm/ID sweep {device} {corner} w={width}u l={length}u
.lib {MODELS} mos_{corner}
.temp {temp}
{supply}{gate}
XM d g s b {device} w={width}u l={length}u ng=1
.control
dc Vg {0 if not pmos else vdd} {vdd if not pmos else 0} {-VGS_STEP if pmos else VGS_STEP}
let vgs = {sign}*(v(g) - v(s))
let id  = {-sign}*i(Vd)
let gm  = deriv(id)/deriv(vgs)
wrdata {data} vgs id gm
.endc
.end
"""


def cgg_deck(corner, device, width, length, data):
    """Gate capacitance from the AC gate current at 1 GHz, swept in Vgs."""
    vdd, temp = CORNERS[corner]
    pmos = device.endswith("pmos")
    points = []
    steps = int(round(vdd / 0.1))
    for k in range(1, steps + 1):
        points.append(round(k * 0.1, 3))
    lines = [f"Cgg sweep {device} {corner} w={width}u l={length}u",
             f".lib {MODELS} mos_{corner}", f".temp {temp}", ""]
    for k, vgs in enumerate(points):
        if pmos:
            lines += [f"Vs{k} s{k} 0 {vdd}", f"Vd{k} d{k} 0 {vdd / 2}",
                      f"Vg{k} g{k} 0 dc {vdd - vgs} ac 1",
                      f"XM{k} d{k} g{k} s{k} s{k} {device} w={width}u l={length}u ng=1"]
        else:
            lines += [f"Vs{k} s{k} 0 0", f"Vd{k} d{k} 0 {vdd / 2}",
                      f"Vg{k} g{k} 0 dc {vgs} ac 1",
                      f"XM{k} d{k} g{k} s{k} s{k} {device} w={width}u l={length}u ng=1"]
    lines += [".control", "ac lin 1 1g 1g"]
    terms = " ".join(f"imag(i(Vg{k}))/(2*pi*1e9)" for k in range(len(points)))
    lines += [f"print {terms} > {data}", ".endc", ".end", ""]
    return "\n".join(lines), points


def read_cgg(path, count):
    values = []
    with open(path) as handle:
        for line in handle:
            for token in line.split()[1:]:
                try:
                    values.append(abs(float(token)))
                except ValueError:
                    pass
    if len(values) < count:
        raise SystemExit(f"gate capacitance missing in {path}")
    return values[-count:]


# ----------------------------------------------------------------------------
#  Table
# ----------------------------------------------------------------------------

def interpolate(xs, ys, x):
    if x <= xs[0]:
        return ys[0]
    for k in range(1, len(xs)):
        if x <= xs[k]:
            t = (x - xs[k - 1]) / (xs[k] - xs[k - 1])
            return ys[k - 1] + t * (ys[k] - ys[k - 1])
    return ys[-1]


def characterise(work, corner, device, width, length):
    """Table rows of one device geometry at one corner, from a DC sweep and an AC gate run."""
    vdd, temp = CORNERS[corner]
    tag = f"{device[7:]}_{corner}_w{width}_l{length}"
    data = f"gmid_{tag}.dat"
    run_deck(work, f"gmid_{tag}.sp", sweep_deck(corner, device, width, length, data))
    sweep = read_table(os.path.join(work, data))
    vgs = [row[1] for row in sweep]
    ids = [row[3] for row in sweep]
    gms = [row[5] for row in sweep]
    if max(ids) <= 0:
        raise SystemExit(f"no drain current in {tag}")

    text, points = cgg_deck(corner, device, width, length, f"cgg_{tag}.dat")
    run_deck(work, f"cgg_{tag}.sp", text)
    cggs = read_cgg(os.path.join(work, f"cgg_{tag}.dat"), len(points))

    rows = []
    for k, v in enumerate(vgs):
        if v < 0.1 - 1e-9 or ids[k] <= 0 or gms[k] <= 0:
            continue
        cgg = interpolate(points, cggs, v)
        ft = gms[k] / (2 * 3.141592653589793 * cgg) if cgg > 0 else float("nan")
        rows.append([corner, vdd, temp, device, width, length,
                     f"{v:.3f}", f"{ids[k]:.4e}", f"{ids[k] / width:.4e}",
                     f"{gms[k] / ids[k]:.3f}", f"{cgg * 1e15:.3f}",
                     f"{ft / 1e9:.3f}"])
    return rows


def main():
    parser = argparse.ArgumentParser(description="gm/ID, ID/W and ft of the lv devices.")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "sizing"))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                        help="ngspice runs at once, one thread each")
    args = parser.parse_args()

    work = os.path.join(args.out, "work")
    os.makedirs(work, exist_ok=True)
    spiceinit(work)

    points = [(corner, device, width, length) for corner in args.corners
              for device in DEVICES for width, length in GEOMETRIES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        tables = pool.map(lambda point: characterise(work, *point), points)
        rows = [row for table in tables for row in table]

    path = os.path.join(args.out, "gmid.csv")
    with open(path, "w", newline="") as handle:
        handle.write("# Generated by sizing/gmid.py from ngspice DC sweeps (Vds = VDD/2) and "
                     "1 GHz AC gate current of the kit lv devices, source and bulk at the rail\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "vdd_v", "temp_c", "device", "w_um", "l_um", "vgs_v",
                         "id_a", "id_per_w_a_um", "gm_id_per_v", "cgg_ff", "ft_ghz"])
        writer.writerows(rows)
    print(f"{path}: {len(rows)} rows")


if __name__ == "__main__":
    sys.exit(main())
