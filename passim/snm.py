# ============================================================
#  snm.py - butterfly static noise margin of a bit cell
# ============================================================

import numpy as np


def _curve(name, swept, response):
    """Check one half-cell transfer curve and return it as float arrays."""
    if swept is None or response is None:
        raise ValueError(f"{name}: missing input or output values")
    x = np.asarray(swept, dtype=float).ravel()
    y = np.asarray(response, dtype=float).ravel()
    if x.size != y.size:
        raise ValueError(f"{name}: {x.size} input values against {y.size} output values")
    if x.size < 3:
        raise ValueError(f"{name}: at least 3 points are needed, got {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{name}: values are not all finite")
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{name}: the swept input must rise strictly")
    return x, y


def _rotated(name, x, y):
    """Map a curve onto u = x - y, v = x + y, with u rising along the curve."""
    u = x - y
    v = x + y
    if np.any(np.diff(u) <= 0):
        raise ValueError(f"{name}: the curve is not an inverting transfer curve (output rises faster than input)")
    return u, v


def butterfly_lobes(q_swept, qb_response, qb_swept, q_response):
    """Sides in volts of the largest squares in the two lobes of the butterfly.

    Curve A is QB against a forced Q, curve B is Q against a forced QB. Both are
    drawn in the (Q, QB) plane, so curve B is used mirrored. A square in a lobe has
    its diagonal on a line of slope one, so in the rotated frame (u = Q - QB,
    v = Q + QB) its side is half the vertical gap between the curves. The first
    value is the lobe where QB is high (Q stores 0), the second where Q is high.
    """
    qa, qba = _curve("Q-to-QB curve", q_swept, qb_response)
    qbb, qb_ = _curve("QB-to-Q curve", qb_swept, q_response)

    # mirror curve B into the (Q, QB) plane, ordered by falling QB
    xb = qb_[::-1]
    yb = qbb[::-1]

    ua, va = _rotated("Q-to-QB curve", qa, qba)
    ub, vb = _rotated("QB-to-Q curve", xb, yb)

    low = max(ua[0], ub[0])
    high = min(ua[-1], ub[-1])
    if high <= low:
        raise ValueError("the two transfer curves do not overlap")
    grid = np.linspace(low, high, 4001)
    gap = (np.interp(grid, ua, va) - np.interp(grid, ub, vb)) / 2.0

    # Curve A lies above curve B in the lobe with QB high, which is the left
    # one in u. If the largest gaps sit the other way round, the curves cross
    # once and the cell is monostable, so both lobes are given as negative.
    left = int(np.argmax(gap))
    right = int(np.argmax(-gap))
    if left < right:
        return float(gap[left]), float(-gap[right])
    return float(gap[right]), float(-gap[left])


def static_noise_margin(q_swept, qb_response, qb_swept, q_response):
    """Butterfly SNM in volts: the smaller of the two lobes (negative if the cell is monostable)."""
    return min(butterfly_lobes(q_swept, qb_response, qb_swept, q_response))
