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


def test_cell_supply_of_every_written_row_is_measured():
    sys.path.insert(0, str(ROOT / "scripts"))
    import gen_benches

    for name, deck in gen_benches.MACRO_DECKS.items():
        text = gen_benches.macro_bench(name).text
        written = [row for kind, row, _ in deck["program"] if kind == "write"]
        supply = [line for line in text.splitlines() if line.startswith(".meas tran vcs")]
        assist = [line for line in text.splitlines() if line.startswith(".meas tran vca")]
        opened = [line for line in text.splitlines() if line.startswith(".meas tran vco")]
        assert len(supply) == len(assist) == len(opened) == len(written)
        for row, over_ground, over_vdd, window in zip(written, supply, assist, opened):
            assert f"v(xmacro.xarray.vddc{row}) - v(xmacro.vssc)" in over_ground
            assert f"v(xmacro.wl{row}) > vdd/2 && v(xmacro.assist) > vdd/2" in over_vdd
            assert f"v(xmacro.xarray.vddc{row}) - v(vdd)" in over_vdd
            assert f"v(xmacro.wl{row}) > vdd/2 && v(xmacro.assist) > vdd/2" in window
        # A write whose window never opens must fail the row, not pass it at -VDD
        figure = next(line for line in text.splitlines() if line.startswith(".meas tran vddc_assist_mv"))
        assert all(f"vcw{name.split('vca')[1].split()[0]}" in figure for name in assist)
        assert all("? vca" in line and ": vdd'" in line for line in text.splitlines()
                   if line.startswith(".meas tran vcw"))
        saved = next(line for line in text.splitlines() if line.startswith(".save")).split()[1:]
        assert len(saved) == len(set(saved))
        for row in written:
            assert f"v(xmacro.xarray.vddc{row})" in saved and f"v(xmacro.wl{row})" in saved
