# ==============================================================================
#  screening.py - inputs and results of the test-mode screening record
# ==============================================================================

import math
import re
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_figures(text, names, where):
    """{name: value} of 'name = number' lines; every name must be there, each once."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text)
        if len(values) != 1:
            raise ValueError(f"{where}: {name} found {len(values)} times")
        found[name] = float(values[0])
    return found


def read_parameters(path):
    """The model's parameters that the model bench wrote, as {NAME: value}."""
    text = Path(path).read_text()
    parameters = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        parsed = re.fullmatch(rf"\s*([A-Z][A-Z0-9_]*)\s*=\s*({NUMBER})\s*", line)
        if not parsed:
            raise ValueError(f"{path}:{number}: unparsed line {line!r}")
        parameters[parsed.group(1)] = float(parsed.group(2))
    if not parameters:
        raise ValueError(f"{path}: no parameters")
    return parameters


def spread(values):
    """Mean and sample standard deviation."""
    values = list(values)
    if len(values) < 2:
        raise ValueError(f"{len(values)} values give no spread")
    mean = sum(values) / len(values)
    variance = sum((value - mean) ** 2 for value in values) / (len(values) - 1)
    return mean, math.sqrt(variance)


def stack_currents(text, count):
    """Read-stack currents of the mismatch copies, from the lines 'stack_N = amps'."""
    found = dict(re.findall(rf"(?m)^\s*stack_(\d+)\s*=\s*({NUMBER})\s*$", text))
    missing = [index for index in range(count) if str(index) not in found]
    if missing:
        raise ValueError(f"{len(missing)} of {count} stack currents missing, first stack_{missing[0]}")
    return [abs(float(found[str(index)])) for index in range(count)]


def margin_sigma(split_mv, offset_mean_mv, offset_sigma_mv):
    """Distance of the worse offset tail from the split, in offset sigmas."""
    if offset_sigma_mv <= 0:
        raise ValueError("the offset sigma must be positive")
    return (split_mv - abs(offset_mean_mv)) / offset_sigma_mv
