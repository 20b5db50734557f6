# ==============================================================================
#  test_whole_macro.py - figures and run point of the whole-macro benches
# ==============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from passim import bench  # noqa: E402


def test_last_value_of_each_figure_is_read():
    log = "errors              =  1.00000e+00\nerrors              =  0.00000e+00\naccess_ns = 4.5\n"
    assert bench.log_figures("macro", log, ["errors", "access_ns"]) == {"errors": 0.0, "access_ns": 4.5}


def test_missing_figure_ends_the_bench():
    with pytest.raises(SystemExit):
        bench.log_figures("macro", "errors = 0\n", ["access_ns"])


def test_failed_figure_ends_the_bench():
    with pytest.raises(SystemExit):
        bench.log_figures("macro", "access_ns           =   failed\n", ["access_ns"])


def test_errors_figure_is_not_an_ngspice_error():
    assert not bench.FAILED.search("errors              =  0.00000e+00")
    assert bench.FAILED.search("Error: measure  q0r1  find(AT) : out of interval")


def test_run_point_follows_the_sign_off(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    monkeypatch.setenv("SIGNOFF_TEMP", "105")
    assert bench.run_point("ss") == ("ss", 1.08, 105.0)
    monkeypatch.delenv("SIGNOFF_PROCESS")
    monkeypatch.delenv("SIGNOFF_VDD")
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert bench.run_point("ff") == ("ff", 1.32, 105.0)
