# ==============================================================================
#  icarus.py - Icarus runs and summaries of the logic benches
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = ("sg13g2_stdcell.v", "sg13g2_udp.v")
SUMMARY = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# Icarus cannot take the kit's edge-sensitive ifnone paths; it drops them
# with a "sorry" and still builds, and the cells carry no delays anyway.
IGNORED = re.compile(r"sorry: ifnone with an edge-sensitive path is not supported")


class BenchError(Exception):
    pass


def kit_verilog():
    """Paths of the kit's cell models and their primitives."""
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / \
        "sg13g2_stdcell" / "verilog"
    paths = [folder / name for name in KIT_VERILOG]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise BenchError("kit cell models missing: " + ", ".join(missing))
    return paths


def compile_bench(sources, top, output, log, include=None):
    """Build one Icarus image from one top or a list; any error or unexpected message fails."""
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"source missing: {source}")
    Path(output).unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-o", str(output)]
    for name in [top] if isinstance(top, str) else top:
        command += ["-s", name]
    if include:
        command += ["-I", str(include)]
    command += [str(source) for source in sources]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"iverilog did not run: {error}")
    text = done.stdout + done.stderr
    Path(log).write_text(text)
    messages = [line for line in text.splitlines() if line.strip() and not IGNORED.search(line)]
    if done.returncode != 0 or messages or not Path(output).is_file():
        raise BenchError("compile failed:\n" + "\n".join(messages[:20]))


def run_bench(image, plusargs, log, timeout=600):
    """Run an Icarus image and return what it printed."""
    command = ["vvp", "-n", str(image)] + [f"+{key}={value}" for key, value in plusargs.items()]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"vvp did not finish: {error}")
    text = done.stdout + done.stderr
    Path(log).write_text(text)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode}")
    return text


def summary(text, names):
    """Integer figures printed as 'name = N', each exactly once and whole."""
    found = {}
    for line in text.splitlines():
        match = SUMMARY.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is not a count: {value}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("summary missing: " + ", ".join(missing))
    return found


# ------------------------------------------------------------------------------
#  Netlist flops
# ------------------------------------------------------------------------------

CELL = re.compile(r"^\s*module\s+(\w+)\s*\((.*?)^\s*endmodule", re.S | re.M)
STATE_PRIMITIVE = re.compile(r"^\s*ihp_(dff|latch)\w*\s+\(", re.M)
INSTANCE = re.compile(r"^\s*(\w+)\s+(\\\S+|[A-Za-z_]\w*)\s*\(", re.M)


def state_cells(kit_text):
    """Kit cells that hold state, found by their flop or latch primitive."""
    cells = {name for name, body in CELL.findall(kit_text) if STATE_PRIMITIVE.search(body)}
    if not cells:
        raise BenchError("no flop or latch cell found in the kit models")
    return cells


def state_instances(netlist_text, cells):
    """Instance names of the netlist's flops and latches, in netlist order."""
    instances = [name for cell, name in INSTANCE.findall(netlist_text) if cell in cells]
    if not instances:
        raise BenchError("no flop or latch found in the netlist")
    return instances


def hierarchical(scope, instance):
    """A reference to an instance, escaped names ending in a space."""
    return f"{scope}.{instance} " if instance.startswith("\\") else f"{scope}.{instance}"
