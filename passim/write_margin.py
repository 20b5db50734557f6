# ============================================================
#  write_margin.py - write margins and flip times of the row bench
# ============================================================

import numpy as np


def _array(name, values):
    if values is None:
        raise ValueError(f"{name}: missing values")
    array = np.asarray(values, dtype=float).ravel()
    if array.size < 2:
        raise ValueError(f"{name}: at least 2 points are needed, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: values are not all finite")
    return array


def flip_level(word_line, q, qb):
    """Lowest word-line voltage at which a cell that holds Q high flips to Q low.

    The sweep must rise strictly. The flip point is taken where Q - QB changes
    sign, interpolated linearly between the two samples around it.
    """
    wl = _array("word line", word_line)
    q = _array("Q", q)
    qb = _array("QB", qb)
    if not wl.size == q.size == qb.size:
        raise ValueError(f"mismatched lengths: word line {wl.size}, Q {q.size}, QB {qb.size}")
    if np.any(np.diff(wl) <= 0):
        raise ValueError("word line: the sweep must rise strictly")

    difference = q - qb
    if difference[0] <= 0:
        raise ValueError("the cell does not hold Q high at the start of the sweep")
    flipped = np.nonzero(difference <= 0)[0]
    if flipped.size == 0:
        raise ValueError(f"the cell never flips up to a word line of {wl[-1]:.3f} V")
    after = flipped[0]
    before = after - 1
    share = difference[before] / (difference[before] - difference[after])
    return float(wl[before] + share * (wl[after] - wl[before]))


def write_margin(vdd, word_line, q, qb):
    """Word-line write margin in volts: the supply less the flip level."""
    supply = float(vdd)
    if not np.isfinite(supply) or supply <= 0:
        raise ValueError(f"supply must be a positive number, got {vdd!r}")
    return supply - flip_level(word_line, q, qb)


# ============================================================
#  Pulsed write and flip time
# ============================================================

def least_level(writes, low, high, steps):
    """Least word-line level that still writes, by bisection.

    writes(level) runs one pulsed write and says whether the cell took the
    data. The top level must write; the bottom one is taken as failing and
    is never run. After steps halvings the lowest level seen to write is
    returned, so the answer errs on the high side by less than one step.
    """
    bottom, top = float(low), float(high)
    if not (np.isfinite(bottom) and np.isfinite(top)) or bottom >= top:
        raise ValueError(f"levels must rise from low to high, got {low!r} and {high!r}")
    if int(steps) < 1:
        raise ValueError(f"at least one step is needed, got {steps!r}")
    if not writes(top):
        raise ValueError(f"the cell is not written even at a word line of {top:.3f} V")
    for _ in range(int(steps)):
        middle = 0.5 * (bottom + top)
        if writes(middle):
            top = middle
        else:
            bottom = middle
    return top


def worst_flip(times):
    """Longest of the flip times of the mismatch samples."""
    if times is None:
        raise ValueError("flip times: missing values")
    values = np.asarray(times, dtype=float).ravel()
    if values.size == 0:
        raise ValueError("flip times: no values")
    if not np.all(np.isfinite(values)):
        raise ValueError("flip times: values are not all finite")
    if np.any(values <= 0):
        raise ValueError("flip times: every flip time must be positive")
    return float(values.max())


def measures(text, names):
    """Values of the named ngspice measures in a log, in the order asked."""
    found = {}
    for line in text.splitlines():
        words = line.replace("=", " = ", 1).split()
        if len(words) >= 3 and words[1] == "=" and words[0].lower() in names:
            try:
                found[words[0].lower()] = float(words[2])
            except ValueError:
                raise ValueError(f"measure {words[0]}: unreadable value {words[2]!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"measures missing from the log: {', '.join(missing)}")
    values = [found[name] for name in names]
    if not all(np.isfinite(values)):
        raise ValueError("measures are not all finite")
    return values
