# ==============================================================================
#  test_screening.py - inputs of the test-mode screening record
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from passim.screening import margin_sigma, read_figures, read_parameters, spread, stack_currents


def test_figures_read_once_each():
    text = "split_mv = 161.8\nsplit_tm_mv = 100.5\n"
    assert read_figures(text, ["split_mv", "split_tm_mv"], "log") == {"split_mv": 161.8, "split_tm_mv": 100.5}


@pytest.mark.parametrize("text", ["split_mv = 1\nsplit_mv = 2\n", "other = 3\n", "split_mv = high\n"])
def test_figures_missing_twice_or_garbled_fail(text):
    with pytest.raises(ValueError):
        read_figures(text, ["split_mv"], "log")


def test_parameters(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("VDD = 1.2\nC_BL = 41.7\nT_SKEW = -0.0021\n")
    assert read_parameters(path) == {"VDD": 1.2, "C_BL": 41.7, "T_SKEW": -0.0021}


@pytest.mark.parametrize("text", ["", "VDD = 1.2\nC_BL 41.7\n", "VDD = one\n"])
def test_parameters_empty_or_garbled_fail(tmp_path, text):
    path = tmp_path / "parameters.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_parameters(path)


def test_spread_known_answer():
    mean, sigma = spread([1.0, 3.0])
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(2 ** 0.5)
    with pytest.raises(ValueError):
        spread([1.0])


def test_stack_currents_in_order_and_complete():
    assert stack_currents("stack_1 = -2e-06\nstack_0 = -1e-06\n", 2) == [1e-06, 2e-06]
    with pytest.raises(ValueError):
        stack_currents("stack_0 = -1e-06\n", 2)


def test_margin_uses_the_worse_offset_tail():
    assert margin_sigma(100.0, -10.0, 5.0) == pytest.approx(18.0)
    assert margin_sigma(100.0, 10.0, 5.0) == pytest.approx(18.0)
    assert margin_sigma(50.0, 0.0, 10.0) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        margin_sigma(100.0, 0.0, 0.0)


# ------------------------------------------------------------------------------
#  Draws in Icarus
# ------------------------------------------------------------------------------
ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("initial #0.5 begin\n"
           "  split_normal[0] = 0.010; split_tm[0] = 0.005;\n"
           "  for (int corner = 1; corner < 5; corner++) begin split_normal[corner] = 1.0; split_tm[corner] = 1.0; end\n"
           "end\n")


def draws(tmp_path, tester):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not on PATH")
    (tmp_path / "screening_corners.svh").write_text(CORNERS)
    image = tmp_path / "screening.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(image),
                    str(ROOT / "benches" / "screening.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(image), "+draws=20000", "+seed=3", f"+tester={tester}",
                           "+offset_mean=0.0", "+offset_sigma=0.010", "+cell_sigma=0.0"],
                          capture_output=True, text=True, check=True)
    return {name: int(value) for name, value in re.findall(r"(?m)^(\w+) = (\d+)$", done.stdout)}


def test_draws_known_answer(tmp_path):
    # |N(0, 10 mV)| exceeds 10 mV in 31.7 % of draws and 5 mV in 61.7 %
    counts = draws(tmp_path, tester=0)
    assert counts["field_fails"] / 20000 == pytest.approx(0.317, abs=0.015)
    assert counts["tester_fails"] / 20000 == pytest.approx(0.617, abs=0.015)
    assert counts["escapes"] == 0
    assert counts["overkill"] == counts["tester_fails"] - counts["field_fails"]


def test_draws_escape_when_the_tester_corner_is_lenient(tmp_path):
    counts = draws(tmp_path, tester=1)
    assert counts["tester_fails"] == 0
    assert counts["escapes"] == counts["field_fails"]
    assert counts["escapes"] / 20000 == pytest.approx(0.317, abs=0.015)
