#!/usr/bin/env python3
# ============================================================================
#  gate_delay.py - kit gate delay table from ngspice
# ============================================================================

import argparse
import concurrent.futures
import csv
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
sys.path.insert(0, ROOT)

from passim.bench import spiceinit  # noqa: E402
MODELS = f"{PDK}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
CELLS = f"{PDK}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

CORNERS = {
    "tt": (1.20, 25),
    "ss": (1.08, -40),
    "ff": (1.32, 105),
}

FANOUTS = (1, 4, 8)

# Cell, pins in kit order with the switching input marked "in", the output
# marked "out" and the other inputs at their non-controlling level.
GATES = {
    "sg13g2_inv_1":         ("out in", False),
    "sg13g2_inv_2":         ("out in", False),
    "sg13g2_inv_4":         ("out in", False),
    "sg13g2_nand2_1":       ("out in vdd", False),
    "sg13g2_and2_1":        ("out in vdd", True),
    "sg13g2_and3_1":        ("out in vdd vdd", True),
    "sg13g2_a21oi_1":       ("out in vdd 0", False),
    "sg13g2_buf_2":         ("out in", True),
    "sg13g2_buf_4":         ("out in", True),
    "sg13g2_dlygate4sd1_1": ("out in", True),
    "sg13g2_dlygate4sd3_1": ("out in", True),
}

PERIOD = 10e-9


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
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed on {path}:\n{output[-2000:]}")
    values = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
        elif re.match(r"^\s*\w+\s*=\s*failed", line) or "measure failed" in line.lower():
            raise SystemExit(f"measurement failed in {path}: {line.strip()}")
    return values


# ----------------------------------------------------------------------------
#  Deck
# ----------------------------------------------------------------------------

def gate_deck(corner):
    vdd, temp = CORNERS[corner]
    lines = [
        f"gate delay at {corner}",
        f".lib {MODELS} mos_{corner}",
        f".include {CELLS}",
        f".param vdd={vdd}",
        f".temp {temp}",
        ".option method=gear reltol=1e-4",
        "",
        "Vdd vdd 0 {vdd}",
        f"Vsrc src 0 pulse(0 {{vdd}} 1n 50p 50p {PERIOD / 2} {PERIOD})",
        "",
    ]
    measures = []
    for cell, (pins, noninverting) in GATES.items():
        for fanout in FANOUTS:
            tag = f"{cell[7:]}_fo{fanout}"
            drive = f"d_{tag}"
            lines.append(f"Xdrv_{tag} {drive}_n src vdd 0 sg13g2_inv_1")
            lines.append(f"Xdrvb_{tag} {drive} {drive}_n vdd 0 sg13g2_inv_1")
            nodes = pins.replace("in", drive).replace("out", f"o_{tag}").split()
            lines.append(f"Xdut_{tag} {' '.join(nodes)} vdd 0 {cell}")
            for load in range(fanout):
                lines.append(f"Xld_{tag}_{load} nc_{tag}_{load} o_{tag} vdd 0 sg13g2_inv_1")
            rise, fall = ("rise", "fall") if noninverting else ("fall", "rise")
            half = "{vdd/2}"
            measures.append(f".meas tran up_{tag} trig v({drive}) val={half} rise=1 "
                            f"targ v(o_{tag}) val={half} {rise}=1")
            measures.append(f".meas tran dn_{tag} trig v({drive}) val={half} fall=1 "
                            f"targ v(o_{tag}) val={half} {fall}=1")
        lines.append("")

    # Flop clock to Q, D high then low
    for fanout in FANOUTS:
        tag = f"dfrbp_1_fo{fanout}"
        lines.append(f"Xck_{tag} ck_{tag}_n src vdd 0 sg13g2_inv_1")
        lines.append(f"Xckb_{tag} ck_{tag} ck_{tag}_n vdd 0 sg13g2_inv_1")
        lines.append(f"Vd_{tag} dat_{tag} 0 pwl(0 {{vdd}} 6n {{vdd}} 6.05n 0)")
        lines.append(f"Xdut_{tag} o_{tag} qn_{tag} ck_{tag} dat_{tag} vdd vdd 0 sg13g2_dfrbp_1")
        for load in range(fanout):
            lines.append(f"Xld_{tag}_{load} nc_{tag}_{load} o_{tag} vdd 0 sg13g2_inv_1")
        half = "{vdd/2}"
        measures.append(f".meas tran up_{tag} trig v(ck_{tag}) val={half} rise=1 "
                        f"targ v(o_{tag}) val={half} rise=1")
        measures.append(f".meas tran dn_{tag} trig v(ck_{tag}) val={half} rise=2 "
                        f"targ v(o_{tag}) val={half} fall=1")
    lines.append("")
    lines += measures
    lines += ["", f".tran 2p {2 * PERIOD}", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
#  Table
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Kit gate delays at tt, ss and ff.")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "sizing"))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                        help="ngspice runs at once, one thread each")
    args = parser.parse_args()

    work = os.path.join(args.out, "work")
    os.makedirs(work, exist_ok=True)
    spiceinit(work)

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda corner: run_deck(work, f"gate_delay_{corner}.sp", gate_deck(corner)),
                                args.corners))

    rows = []
    for corner, values in zip(args.corners, results):
        vdd, temp = CORNERS[corner]
        cells = list(GATES) + ["sg13g2_dfrbp_1"]
        for cell in cells:
            for fanout in FANOUTS:
                tag = f"{cell[7:]}_fo{fanout}"
                up, down = values.get(f"up_{tag}"), values.get(f"dn_{tag}")
                if up is None or down is None or up <= 0 or down <= 0:
                    raise SystemExit(f"no delay for {tag} at {corner}")
                rows.append([corner, vdd, temp, cell, fanout,
                             f"{up * 1e12:.1f}", f"{down * 1e12:.1f}",
                             f"{(up + down) * 0.5e12:.1f}"])

    path = os.path.join(args.out, "gate_delay.csv")
    with open(path, "w", newline="") as handle:
        handle.write("# Generated by sizing/gate_delay.py from ngspice transients of the kit "
                     "gates, loads in sg13g2_inv_1 inputs, delays at vdd/2 from the input "
                     "rising (up) and falling (dn); for the flop from CLK with D high (up) "
                     "and low (dn)\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "vdd_v", "temp_c", "cell", "fanout",
                         "tp_up_ps", "tp_dn_ps", "tp_mean_ps"])
        writer.writerows(rows)
    print(f"{path}: {len(rows)} rows")


if __name__ == "__main__":
    sys.exit(main())
