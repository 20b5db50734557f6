#!/usr/bin/env python3
# ==============================================================================
#  flow_sequencer.py - sequencer through the stock OpenROAD flow
# ==============================================================================

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow" / "sequencer"
PLATFORM = "ihp-sg13g2"
NICKNAME = "sequencer"

# Liberty and wire RC factor of each STA corner
STA_CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Report parsing
# ------------------------------------------------------------------------------

def route_drc_count(report_text, log_text):
    """Violations in the detailed router's DRC report, checked against its log."""
    count = 0
    for line in report_text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line[0].isspace():
            raise FlowError(f"unparsed line in the route DRC report: {line!r}")

    final = re.findall(rf"\[INFO DRT-0199\]\s+Number of violations = ({NUMBER})\.", log_text)
    if not final:
        raise FlowError("the route log gives no violation count")
    logged = int(final[-1])
    if logged != count:
        raise FlowError(f"route DRC report lists {count} violations, its log {logged}")
    return count


def antenna_count(log_text):
    """Nets that break the antenna rule at the last check of the route log."""
    found = re.findall(rf"\[INFO ANT-0002\] Found ({NUMBER}) net violations\.", log_text)
    if not found:
        raise FlowError("the route log has no antenna check")
    return int(found[-1])


# Passes of sta.tcl, without and with the preset and clear arcs
STA_PASSES = ("flops", "resets")

# The only loop the timer may cut by itself: the gate in front of busy's reset
LOOP_CUT_NET = "busy_reset_n"


def sta_figures(log_text, corner):
    """Setup and hold slack of one STA corner, worst of its passes, in ns."""
    setup_check = re.search(r"^check_setup begin\n(.*?)^check_setup end$", log_text,
                            re.S | re.M)
    if setup_check is None:
        raise FlowError(f"{corner}: STA log has no check_setup section")
    if setup_check.group(1).strip():
        raise FlowError(f"{corner}: check_setup is not clean:\n{setup_check.group(1)}")

    corners = re.findall(r"^corner = (\S+)$", log_text, re.M)
    if corners != [corner]:
        raise FlowError(f"STA log is of corner {corners}, not {corner}")

    for cut in re.findall(r"^loop_cut = (.*)$", log_text, re.M):
        fields = cut.split()
        if len(fields) != 4 or fields[3] != LOOP_CUT_NET:
            raise FlowError(f"{corner}: the timer cut a loop elsewhere: {cut}")

    figures = {}
    for name in ("setup_slack", "hold_slack"):
        values = []
        for sta_pass in STA_PASSES:
            lines = re.findall(rf"^{name}_{sta_pass} = (.*)$", log_text, re.M)
            if len(lines) != 1:
                raise FlowError(f"{corner}: {len(lines)} lines of {name}_{sta_pass} in the STA log")
            if not re.fullmatch(NUMBER, lines[0].strip()):
                raise FlowError(f"{corner}: unparsed {name}_{sta_pass}: {lines[0]!r}")
            values.append(float(lines[0]))
        figures[name] = min(values)
    return figures


def worst(per_corner, name):
    if not per_corner:
        raise FlowError("no STA corner was read")
    return min(figures[name] for figures in per_corner.values())


# ------------------------------------------------------------------------------
#  Flow and STA runs
# ------------------------------------------------------------------------------

def run(command, log_path, cwd, env=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed with exit {result.returncode}, see {log_path}")


def stage_dirs(work):
    return {kind: work / kind / PLATFORM / NICKNAME / "base"
            for kind in ("logs", "reports", "results")}


def read(path):
    if not path.is_file():
        raise FlowError(f"missing flow output {path}")
    return path.read_text()


def run_flow(flow_home, work, cores):
    make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={DESIGN / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={cores}", "finish"]
    run(make, work / "flow.log", ROOT)


def run_sta(flow_home, work, corner):
    liberty, rc_factor = STA_CORNERS[corner]
    platform = flow_home / "platforms" / PLATFORM
    env = dict(os.environ,
               STA_CORNER=corner,
               STA_LIBERTY=str(platform / "lib" / liberty),
               STA_ODB=str(stage_dirs(work)["results"] / "6_final.odb"),
               STA_RULES=str(platform / "rcx_patterns.rules"),
               STA_SDC=str(DESIGN / "constraint.sdc"),
               STA_RC_FACTOR=str(rc_factor))
    log_path = work / f"sta_{corner}.log"
    run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1",
         str(DESIGN / "sta.tcl")], log_path, work, env)
    return sta_figures(read(log_path), corner)


def summary(work, per_corner):
    metrics = json.loads(read(stage_dirs(work)["logs"] / "6_report.json"))
    lines = [f"{corner}: setup {figures['setup_slack']:.3f} ns, "
             f"hold {figures['hold_slack']:.3f} ns"
             for corner, figures in per_corner.items()]
    lines.append(f"cells {metrics['finish__design__instance__count__stdcell']}, "
                 f"cell area {metrics['finish__design__instance__area__stdcell']:.1f} um2, "
                 f"core {metrics['finish__design__core__area']:.1f} um2, "
                 f"die {metrics['finish__design__die__area']:.1f} um2")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines.append(f"CPU time of the flow and STA {usage.ru_utime + usage.ru_stime:.1f} s")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the sequencer through the stock flow and STA")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow" / NICKNAME,
                        help="work folder of the flow, emptied first")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME is not set")
        flow_home = Path(os.environ["FLOW_HOME"]).resolve()
        work = args.work.resolve()
        if flow_home in work.parents or work == flow_home:
            raise FlowError("the work folder must not lie in FLOW_HOME")

        # Fresh work folder, so that no report of an earlier run is read
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)

        run_flow(flow_home, work, args.cores)

        dirs = stage_dirs(work)
        route_log = read(dirs["logs"] / "5_2_route.log")
        read(dirs["reports"] / "drt_antennas.log")
        drc = route_drc_count(read(dirs["reports"] / "5_route_drc.rpt"), route_log)
        antennas = antenna_count(route_log)

        per_corner = {corner: run_sta(flow_home, work, corner) for corner in STA_CORNERS}
        setup = worst(per_corner, "setup_slack")
        hold = worst(per_corner, "hold_slack")
        print(summary(work, per_corner), file=sys.stderr)
    except (FlowError, OSError, KeyError, ValueError) as error:
        print(f"flow_sequencer: {error}", file=sys.stderr)
        return 1

    print(f"violations = {drc + antennas}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
