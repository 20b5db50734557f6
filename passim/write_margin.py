# ============================================================
#  write_margin.py - word-line write margin from a DC sweep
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

