# ============================================================
#  test_write_margin.py - word-line write margin tests
# ============================================================

from pathlib import Path

import numpy as np
import pytest

from passim.write_margin import flip_level, least_level, measures, worst_flip, write_margin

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


# ------------------------------------------------------------
#  Pulsed write level
# ------------------------------------------------------------

def test_least_level_known_answer():
    # A cell written from 0.7 V up is found within one step above it.
    runs = []

    def writes(level):
        runs.append(level)
        return level >= 0.7

    level = least_level(writes, 0.0, 1.28, 10)
    assert 0.7 <= level < 0.7 + 1.28 / 2**10
    assert len(runs) == 11


def test_least_level_swapped_sense():
    # A write that works only below a level is no write margin, and is refused.
    with pytest.raises(ValueError, match="not written"):
        least_level(lambda level: level <= 0.7, 0.0, 1.28, 10)


def test_least_level_never_written():
    with pytest.raises(ValueError, match="not written"):
        least_level(lambda level: False, 0.0, 1.38, 10)


def test_least_level_bad_range():
    with pytest.raises(ValueError, match="rise"):
        least_level(lambda level: True, 1.2, 0.0, 10)
    with pytest.raises(ValueError, match="step"):
        least_level(lambda level: True, 0.0, 1.2, 0)


# ------------------------------------------------------------
#  Worst flip time
# ------------------------------------------------------------

def test_worst_flip_in_both_orders():
    assert worst_flip([71e-12, 77e-12]) == pytest.approx(77e-12)
    assert worst_flip([77e-12, 71e-12]) == pytest.approx(77e-12)


def test_worst_flip_bad_input():
    with pytest.raises(ValueError, match="missing"):
        worst_flip(None)
    with pytest.raises(ValueError, match="no values"):
        worst_flip([])
    with pytest.raises(ValueError, match="finite"):
        worst_flip([71e-12, float("nan")])
    with pytest.raises(ValueError, match="positive"):
        worst_flip([71e-12, -5e-12])


# ------------------------------------------------------------
#  Measures from an ngspice log
# ------------------------------------------------------------

LOG = """Circuit: * passim row supply and 16 cells
t_wl                =   5.98060e-10
t_flip              =   6.67316e-10
"""


def test_measures_known_answer():
    assert measures(LOG, ["t_flip", "t_wl"]) == [pytest.approx(6.67316e-10), pytest.approx(5.98060e-10)]


def test_measures_missing():
    with pytest.raises(ValueError, match="missing.*q_end"):
        measures(LOG, ["t_wl", "q_end"])


def test_measures_garbled():
    with pytest.raises(ValueError, match="unreadable"):
        measures(LOG.replace("6.67316e-10", "6.6x316e-10"), ["t_flip"])
