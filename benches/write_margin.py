#!/usr/bin/env python3
# ============================================================
#  write_margin.py - write margins, flip time and write timer
# ============================================================

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from passim.bench import CORNERS, PDK, fail as stop, run as simulate, supply as read_supply, work_files  # noqa: E402
from passim.write_margin import least_level, measures, worst_flip, write_margin  # noqa: E402

MODELS    = PDK / "libs.tech" / "ngspice" / "models"
KIT_GATES = PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
BLOCKS    = ["passim_bitcell", "passim_rowsupply", "passim_writetimer"]
GATES     = ["sg13g2_inv_1", "sg13g2_inv_4", "sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_and2_1", "sg13g2_and3_2",
             "sg13g2_nand2_2", "sg13g2_tiehi", "sg13g2_tielo", "sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd3_1"]

# Row and sweeps
CELLS       = 16
STEP        = 0.001
SEEDS       = range(1, 17)
LEVEL_STEPS = 10
OVERDRIVE   = 0.3

# Pulsed write, seconds
START  = 300e-12
SETTLE = 1.5e-9

# The pulsed level search runs where the write is hardest
PULSED_CORNERS = ("ss", "sf")


BENCH = "write_margin"


def fail(message):
    stop(BENCH, message)


# ------------------------------------------------------------
#  Kit gates, mismatch models and runs
# ------------------------------------------------------------

def kit_gates(folder, netlist):
    """Kit gates of the benches that the netlist does not define already."""
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist.read_text())}
    text = KIT_GATES.read_text()
    blocks = []
    for name in GATES:
        if name.lower() in defined:
            continue
        found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", text)
        if not found:
            fail(f"kit gate {name} not found in {KIT_GATES}")
        blocks.append(found.group(0))
    gates = folder / "bench_gates.spice"
    gates.write_text("\n".join(blocks) + "\n")
    return gates


def mismatch_cell(folder, netlist):
    """A copy of the bit cell whose devices draw the kit's mismatch.

    The kit's mismatch devices are renamed, so the rest of the row keeps the
    nominal devices of the corner and only the fighting cell is drawn.
    """
    kit = (MODELS / "sg13g2_moslv_mod_mismatch.lib").read_text()
    lines = [f".include {MODELS / 'sg13g2_moslv_mismatch.lib'}"]
    for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
        found = re.search(rf"(?ims)^\.subckt\s+{device}\s.*?^\.ends[^\n]*", kit)
        if not found:
            fail(f"mismatch device {device} not found in the kit")
        block = re.sub(rf"(?im)^\.subckt\s+{device}\s", f".subckt {device}_mismatch ", found.group(0))
        block = re.sub(r"(?im)^\s*\.include\s+(\S+)", lambda include: f".include {MODELS / include.group(1)}", block)
        lines.append(block)

    cell = re.search(r"(?ims)^\.subckt\s+passim_bitcell\s.*?^\.ends[^\n]*", netlist.read_text())
    if not cell:
        fail(f"passim_bitcell not found in {netlist}")
    copy = re.sub(r"(?im)^(\.subckt|\.ends)\s+passim_bitcell\b", r"\1 passim_bitcell_mismatch", cell.group(0))
    copy = re.sub(r"(?i)\s(sg13_lv_[np]mos)\s", r" \1_mismatch ", copy)
    if "_mismatch" not in copy.split("\n", 1)[1]:
        fail("the bit cell holds no kit device to draw")
    lines.append(copy)
    models = folder / "mismatch_cell.spice"
    models.write_text("\n".join(lines) + "\n")
    return models


def timer_netlist(netlist):
    """Nothing to add where the bench's netlist holds the write timer; a netlist without it fails."""
    if re.search(r"(?im)^\.subckt\s+passim_writetimer\s", netlist.read_text()):
        return ""
    raise SystemExit(f"write_margin: {netlist} holds no passim_writetimer")


def run(folder, name, deck, environment):
    return simulate(BENCH, folder, name, deck, environment)


def read(text, names, what):
    try:
        return measures(text, names)
    except ValueError as error:
        fail(f"{what}: {error}")


# ------------------------------------------------------------
#  Row of 16 cells
# ------------------------------------------------------------

def row(vdd, fighting="passim_bitcell"):
    """Row supply with 16 cells. Cell 0 holds Q high and is written low; the other
    15 already hold Q low. Bitlines are written by a pull-down resistance on BL and
    the precharge resistance on BLB. VSSC is tied to ground."""
    lines = ["XSUPPLY  vddc wl rl sl foot assist hold vdd 0  passim_rowsupply"]
    settle = []
    for cell in range(CELLS):
        lines.append(f"XCELL{cell}  bl{cell} blb{cell} wl rl sl vddc 0 0  {fighting if cell == 0 else 'passim_bitcell'}")
        lines.append(f"RBL{cell}   bl{cell}  0    2k")
        lines.append(f"RBLB{cell}  blb{cell} vdd  2k")
        high = vdd if cell == 0 else 0.0
        settle.append(f"v(xcell{cell}.q)={high:.4g} v(xcell{cell}.qb)={vdd - high:.4g}")
    return "\n".join(lines), " ".join(settle)


COMMON = """.include "{header}"
.include "{netlist}"
{timer}
.include "{gates}"
.option method=gear reltol=1e-4

VSUPPLY  vdd   0  {{vdd}}
VHOLD    hold  0  0
VFOOT    foot  0  0
VRL      rl    0  0

* Estimated wire load, source line
CSLWIRE  sl  0  10f
"""

DC_DECK = """* passim row supply and 16 cells, DC word-line write margin
{common}
* Estimated wire load, word line
CWLWIRE  wl  0  10f

{row}

VASSIST  assist  0  {{vdd}}
VWL      wl      0  0
.nodeset {settle}

.control
dc vwl 0 {top} {step}
wrdata {output} v(xcell0.q) v(xcell0.qb) v(vddc)
rusage totalcputime
.endc
.end
"""

TIMER_DECK = """* passim write timer and dummy word line, write taps
{common}
* The supply ramps from zero because the kit gates' operating point
* does not always converge at ss
VPERIPHERY  vddp  0  pwl(0 0 300p {{vdd}})
VPRE        pre   0  0

VWRS  wrs  0  pwl(0 0 2n 0 2.05n {{vdd}} 8n {{vdd}} 8.05n 0)
RWRS  wrs  wrr  1k
XWRB  wr   wrr  vddp 0  sg13g2_buf_2

XTIMER  wr ta tw dwl pre prdone pdone vddp 0  passim_writetimer

XLDTA   nta   ta     vddp 0  sg13g2_inv_1
XLDTW   ntw   tw     vddp 0  sg13g2_inv_1
XLDDWL  ndwl  dwl    vddp 0  sg13g2_inv_1
XLDPR   npr   prdone vddp 0  sg13g2_inv_1
XLDPD   npd   pdone  vddp 0  sg13g2_inv_1

* Edges are counted from 1.5 ns on, because the gates glitch while the
* supply ramps when cold
.tran 2p 8n uic
.meas tran dwl_rise trig v(wr) val={{vdd/2}} td=1.5n rise=1 targ v(dwl) val={{vdd/2}} td=1.5n rise=1
.meas tran ta_rise  trig v(wr) val={{vdd/2}} td=1.5n rise=1 targ v(ta)  val={{vdd/2}} td=1.5n rise=1
.meas tran tw_rise  trig v(wr) val={{vdd/2}} td=1.5n rise=1 targ v(tw)  val={{vdd/2}} td=1.5n rise=1
.end
"""

WRITE_DECK = """* passim row supply and 16 cells, complement write on the timer's taps
* The seed goes ahead of the header, because ngspice keeps the first seed
* option and the sign-off header sets one of its own
.option seed={seed}
{common}
{models}

{row}

* WR and ASSIST rise together; ASSIST falls at the TA tap and WR at the TW
* tap, both timed from the write timer run at this corner
VWRS      wrs      0  pwl(0 0 {start} 0 {start_edge} {{vdd}} {write_end} {{vdd}} {write_edge} 0)
VASSISTS  assists  0  pwl(0 0 {start} 0 {start_edge} {{vdd}} {assist_end} {{vdd}} {assist_edge} 0)
RWRS      wrs      wrr      1k
RASSISTS  assists  assistr  1k
XWRB      wr       wrr      vdd 0  sg13g2_buf_2
XASSISTB  assist   assistr  vdd 0  sg13g2_buf_2

* Decode copy and word-line driver, the driver on the word-line level
VLEVEL  wlsupply  0  {level}
XPRED   prew   wr    vdd  vdd  vdd 0       sg13g2_and3_2
XROWG   wsel_n prew  vdd       vdd 0       sg13g2_nand2_2
XWLDRV  wl     wsel_n          wlsupply 0  sg13g2_inv_4

* Estimated wire load, word line
CWLWIRE  wl  0  10f
.ic {settle}

.tran 5p {stop}
{flip}.meas tran q_end  find v(xcell0.q)  at={sample}
.meas tran qb_end find v(xcell0.qb) at={sample}
.meas tran vddc_low min v(vddc) from={start} to={sample}
.end
"""

FLIP = """.meas tran t_wl   when v(wl)={half} rise=1
.meas tran t_flip when v(xcell0.q)=v(xcell0.qb) fall=1
"""


# ------------------------------------------------------------
#  Bench
# ------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Write margins and flip time of passim_bitcell on passim_rowsupply")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--vdd", type=float, help="supply for a hand run")
    parser.add_argument("--temp", type=float, help="temperature for a hand run")
    parser.add_argument("--dir", help="work folder for a hand run")
    arguments = parser.parse_args()

    folder, header, netlist, environment = work_files(BENCH, BLOCKS, arguments.corner,
                                                      arguments.vdd, arguments.temp, arguments.dir)
    gates = kit_gates(folder, netlist)
    models = mismatch_cell(folder, netlist)
    vdd = read_supply(BENCH, header)
    common = COMMON.format(header=header, netlist=netlist, timer=timer_netlist(netlist), gates=gates)

    # DC sweep of the word line
    cells, settle = row(vdd)
    output = folder / "write_dc.dat"
    output.unlink(missing_ok=True)
    run(folder, "write_dc", DC_DECK.format(common=common, row=cells, settle=settle, top=f"{vdd:.6g}",
                                           step=STEP, output=output.name), environment)
    if not output.exists():
        fail(f"no sweep data in {output}")
    try:
        rows = [[float(word) for word in line.split()] for line in output.read_text().splitlines() if line.strip()]
        word_line = [line[0] for line in rows]
        q = [line[1] for line in rows]
        qb = [line[3] for line in rows]
        vddc = [line[5] for line in rows]
    except (IndexError, ValueError):
        fail(f"unreadable sweep data in {output}")
    try:
        margin = write_margin(vdd, word_line, q, qb)
    except ValueError as error:
        fail(str(error))
    flip_index = next(index for index, wl in enumerate(word_line) if wl >= vdd - margin)
    print(f"write_margin: DC flip at WL {vdd - margin:.3f} V with VDDC {vddc[max(flip_index - 1, 0)]:.3f} V",
          file=sys.stderr)

    # write timer taps
    text = run(folder, "write_timer", TIMER_DECK.format(common=common), environment)
    dwl_rise, ta_rise, tw_rise = read(text, ["dwl_rise", "ta_rise", "tw_rise"], "write timer")
    timer_wl = tw_rise - dwl_rise
    assist_wl = ta_rise - dwl_rise
    if timer_wl <= 0:
        fail(f"TW rises {-timer_wl * 1e12:.1f} ps before the dummy word line")

    # complement writes on the timer's taps
    def write(name, level, seed=None):
        fighting = "passim_bitcell" if seed is None else "passim_bitcell_mismatch"
        cells, settle = row(vdd, fighting)
        sample = START + tw_rise + SETTLE - 50e-12
        deck = WRITE_DECK.format(
            common=common, models="" if seed is None else f'.include "{models}"', seed=seed or 1,
            row=cells, settle=settle, level=f"{level:.6g}", start=f"{START:.6g}",
            start_edge=f"{START + 50e-12:.6g}", write_end=f"{START + tw_rise:.6g}",
            write_edge=f"{START + tw_rise + 50e-12:.6g}", assist_end=f"{START + ta_rise:.6g}",
            assist_edge=f"{START + ta_rise + 50e-12:.6g}", stop=f"{START + tw_rise + SETTLE:.6g}",
            sample=f"{sample:.6g}", flip=FLIP.format(half=f"{level / 2:.6g}") if name.startswith("flip") else "")
        text = run(folder, name, deck, environment)
        if name.startswith("flip"):
            t_wl, t_flip, q_end, qb_end, vddc_low = read(text, ["t_wl", "t_flip", "q_end", "qb_end", "vddc_low"], name)
            if not (q_end < vdd / 2 < qb_end):
                fail(f"{name}: the cell lost the written value after the word line fell "
                     f"(Q {q_end:.3f} V, QB {qb_end:.3f} V)")
            return t_flip - t_wl, vddc_low
        q_end, qb_end = read(text, ["q_end", "qb_end"], name)
        return q_end < vdd / 2 < qb_end

    flip, vddc_low = write("flip_nominal", vdd)
    print(f"write_margin: VDDC falls to {vddc_low:.3f} V during the nominal write", file=sys.stderr)
    samples = []
    for seed in SEEDS:
        time, _ = write(f"flip_seed{seed}", vdd, seed)
        samples.append(time)
    try:
        worst = worst_flip(samples)
    except ValueError as error:
        fail(str(error))

    print(f"write_margin: timer WL high {timer_wl * 1e12:.1f} ps, assist {assist_wl * 1e12:.1f} ps after WL",
          file=sys.stderr)
    print(f"write_margin_mv = {margin * 1e3:.2f}")
    print(f"flip_ps = {flip * 1e12:.2f}")
    print(f"flip_worst_ps = {worst * 1e12:.2f}")
    print(f"timer_wl_ps = {timer_wl * 1e12:.2f}")
    print(f"flip_margin_ps = {(timer_wl - worst) * 1e12:.2f}")
    print(f"timer_flip_ratio = {timer_wl / worst:.3f}")

    # least word-line level of the pulsed write, nominal and worst sample
    corner = os.environ.get("SIGNOFF_CORNER") or arguments.corner
    if corner not in PULSED_CORNERS:
        return
    worst_seed = list(SEEDS)[samples.index(worst)]

    def pulsed_level(label, seed=None):
        tried = iter(range(LEVEL_STEPS + 2))
        try:
            return least_level(lambda volts: write(f"{label}{next(tried)}", volts, seed), 0.0, vdd + OVERDRIVE,
                               LEVEL_STEPS)
        except ValueError as error:
            fail(f"{label}: {error}")

    level = pulsed_level("level")
    level_worst = pulsed_level(f"level_seed{worst_seed}_", worst_seed)
    print(f"write_margin: pulsed write down to WL {level:.3f} V, {level_worst:.3f} V with seed {worst_seed}",
          file=sys.stderr)
    print(f"pulsed_margin_mv = {(vdd - level) * 1e3:.2f}")
    print(f"pulsed_margin_worst_mv = {(vdd - level_worst) * 1e3:.2f}")


if __name__ == "__main__":
    main()
