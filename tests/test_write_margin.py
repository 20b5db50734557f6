# ============================================================
#  test_write_margin.py - word-line write margin tests
# ============================================================

from pathlib import Path

import numpy as np
import pytest

from passim.write_margin import flip_level, write_margin

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def sweep(points=121):
    return np.linspace(0.0, VDD, points)


# ------------------------------------------------------------
#  Known answers
# ------------------------------------------------------------

def test_linear_crossing():
    # Q - QB = 1.2 - 3 WL changes sign at 0.4 V, so the margin is 0.8 V.
    wl = sweep()
    q = VDD - 2 * wl
    qb = wl
    assert flip_level(wl, q, qb) == pytest.approx(0.4, abs=1e-9)
    assert write_margin(VDD, wl, q, qb) == pytest.approx(0.8, abs=1e-9)


def test_step_flip_is_interpolated():
    wl = sweep()
    q = np.where(wl < 0.7, VDD, 0.0)
    qb = VDD - q
    assert flip_level(wl, q, qb) == pytest.approx(0.695, abs=1e-9)
    assert write_margin(VDD, wl, q, qb) == pytest.approx(0.505, abs=1e-9)


def test_first_flip_counts():
    # A cell that flips, recovers and flips again is written at the first flip.
    wl = sweep()
    q = np.where((wl < 0.3) | ((wl > 0.5) & (wl < 0.6)), VDD, 0.0)
    qb = VDD - q
    assert flip_level(wl, q, qb) == pytest.approx(0.295, abs=1e-9)


def test_supply_sets_margin():
    wl = sweep()
    q = np.where(wl < 0.7, VDD, 0.0)
    qb = VDD - q
    assert write_margin(1.32, wl, q, qb) - write_margin(1.08, wl, q, qb) == pytest.approx(0.24)


# ------------------------------------------------------------
#  Bad input
# ------------------------------------------------------------

def test_cell_that_never_flips():
    wl = sweep()
    with pytest.raises(ValueError, match="never flips"):
        write_margin(VDD, wl, np.full(wl.size, VDD), np.zeros(wl.size))


def test_cell_flipped_at_start():
    wl = sweep()
    with pytest.raises(ValueError, match="does not hold"):
        write_margin(VDD, wl, np.zeros(wl.size), np.full(wl.size, VDD))


def test_missing_values():
    wl = sweep()
    with pytest.raises(ValueError, match="missing"):
        write_margin(VDD, wl, None, wl)


def test_mismatched_lengths():
    wl = sweep()
    with pytest.raises(ValueError, match="mismatched"):
        write_margin(VDD, wl, VDD - wl, wl[:-1])


def test_non_finite_values():
    wl = sweep()
    q = VDD - 2 * wl
    q[5] = np.inf
    with pytest.raises(ValueError, match="finite"):
        write_margin(VDD, wl, q, wl)


def test_word_line_out_of_order():
    wl = sweep()[::-1]
    with pytest.raises(ValueError, match="rise strictly"):
        write_margin(VDD, wl, VDD - 2 * wl, wl)


def test_bad_supply():
    wl = sweep()
    with pytest.raises(ValueError, match="supply"):
        write_margin(float("nan"), wl, VDD - 2 * wl, wl)


def test_garbled_sweep_file():
    data = np.genfromtxt(CASES / "write_sweep_garbled.txt")
    with pytest.raises(ValueError, match="finite"):
        write_margin(VDD, data[:, 0], data[:, 1], data[:, 2])
