# ============================================================
#  test_snm.py - butterfly SNM tests
# ============================================================

from pathlib import Path

import numpy as np
import pytest

from passim.snm import butterfly_lobes, static_noise_margin

CASES = Path(__file__).parent / "cases"
VDD = 1.0


def inverter(swept, trip, gain=400.0):
    """A steep inverter with its switching point at trip."""
    return VDD / 2 * (1 - np.tanh(gain * (swept - trip)))


def butterfly(trip_a, trip_b, points=1001):
    swept = np.linspace(0.0, VDD, points)
    return swept, inverter(swept, trip_a), swept, inverter(swept, trip_b)


# ------------------------------------------------------------
#  Known answers
# ------------------------------------------------------------

def test_symmetric_cell_has_half_supply_lobes():
    low, high = butterfly_lobes(*butterfly(0.5, 0.5))
    assert low == pytest.approx(0.5, abs=0.01)
    assert high == pytest.approx(0.5, abs=0.01)


def test_lobes_of_skewed_step_inverters():
    # Upper lobe spans Q in [0, trip_a] and QB in [trip_b, VDD]; lower lobe the rest.
    low, high = butterfly_lobes(*butterfly(0.30, 0.45))
    assert low == pytest.approx(min(0.30, VDD - 0.45), abs=0.01)
    assert high == pytest.approx(min(VDD - 0.30, 0.45), abs=0.01)


def test_smaller_lobe_in_both_orders():
    first = butterfly(0.30, 0.45)
    second = butterfly(0.45, 0.30)
    assert butterfly_lobes(*first)[0] < butterfly_lobes(*first)[1]
    assert butterfly_lobes(*second)[0] > butterfly_lobes(*second)[1]
    assert static_noise_margin(*first) == pytest.approx(0.30, abs=0.01)
    assert static_noise_margin(*second) == pytest.approx(0.30, abs=0.01)


def test_unequal_sweeps_and_sample_counts():
    q = np.linspace(0.0, VDD, 301)
    qb = np.linspace(0.0, VDD, 1200)
    margin = static_noise_margin(q, inverter(q, 0.40), qb, inverter(qb, 0.40))
    assert margin == pytest.approx(0.40, abs=0.01)


def test_monostable_cell_is_negative():
    # Gain below one makes the curves cross once.
    swept = np.linspace(0.0, VDD, 1001)
    weak = inverter(swept, 0.5, gain=0.8)
    low, high = butterfly_lobes(swept, weak, swept, weak)
    assert low < -0.05 and high < -0.05


def test_soft_inverters_lose_margin():
    swept = np.linspace(0.0, VDD, 1001)
    soft = inverter(swept, 0.5, gain=3.0)
    margin = static_noise_margin(swept, soft, swept, soft)
    assert 0.05 < margin < 0.35


# ------------------------------------------------------------
#  Bad input
# ------------------------------------------------------------

def test_missing_curve():
    q, qb_response, qb, _ = butterfly(0.5, 0.5)
    with pytest.raises(ValueError, match="missing"):
        static_noise_margin(q, qb_response, qb, None)


def test_mismatched_lengths():
    q, qb_response, qb, q_response = butterfly(0.5, 0.5)
    with pytest.raises(ValueError, match="output values"):
        static_noise_margin(q, qb_response[:-1], qb, q_response)


def test_non_finite_values():
    q, qb_response, qb, q_response = butterfly(0.5, 0.5)
    qb_response = qb_response.copy()
    qb_response[10] = np.nan
    with pytest.raises(ValueError, match="finite"):
        static_noise_margin(q, qb_response, qb, q_response)


def test_sweep_out_of_order():
    q, qb_response, qb, q_response = butterfly(0.5, 0.5)
    with pytest.raises(ValueError, match="rise strictly"):
        static_noise_margin(q[::-1], qb_response[::-1], qb, q_response)


def test_non_inverting_curve():
    q, qb_response, qb, q_response = butterfly(0.5, 0.5)
    with pytest.raises(ValueError, match="inverting"):
        static_noise_margin(q, 2 * q, qb, q_response)


def test_garbled_sweep_file():
    data = np.genfromtxt(CASES / "snm_garbled.txt")
    with pytest.raises(ValueError, match="finite"):
        static_noise_margin(data[:, 0], data[:, 1], data[:, 0], data[:, 1])
