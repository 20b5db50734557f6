# ==============================================================================
#  test_generated.py - committed netlists and benches match their generators
# ==============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import gen_benches  # noqa: E402
import gen_netlists  # noqa: E402


def test_array_and_macro_are_current():
    assert (ROOT / "spice" / "passim_array.sp").read_text() == gen_netlists.array()
    assert (ROOT / "spice" / "passim_macro.sp").read_text() == gen_netlists.macro()


def test_whole_macro_benches_are_current():
    for name, bench in gen_benches.WHOLE_MACRO.items():
        assert (ROOT / "benches" / f"{name}.sp").read_text() == bench(gen_benches.TYPICAL).text
    assert (ROOT / "benches" / "tm_proof.sp").read_text() == gen_benches.tm_proof_bench(gen_benches.TM_SHIFT_SHARE)


def test_bench_clock_follows_the_corner():
    slow = gen_benches.Point("ss", 1.08, -40)
    assert gen_benches.bench_clock(slow) == 11e-9
    assert gen_benches.macro_bench("macro", slow).period == 11e-9
    assert "clock_margin_pct param='(1.1e-08 / " in gen_benches.macro_bench("macro", slow).text
    assert gen_benches.bench_clock(gen_benches.Point("ss", 1.08, 105)) == gen_benches.SLOW_CLOCK


def test_every_deck_prints_its_clock_margin():
    for name in [*gen_benches.MACRO_DECKS, *gen_benches.HANDSHAKE_DECKS]:
        assert "clock_margin_pct" in gen_benches.WHOLE_MACRO[name](gen_benches.TYPICAL).figures


def test_every_access_is_kept_across_the_decks():
    programs = [deck["program"] for deck in {**gen_benches.MACRO_DECKS, **gen_benches.HANDSHAKE_DECKS}.values()]
    accesses = [item for program in programs for item in program]
    assert sum(1 for item in accesses if item[0] == "write_ready_read") == 4
    assert {item[3][2] for item in accesses if item[0] == "write_ready_read"} == set(gen_benches.READY_TAPS)
    # the first programs' 19 accesses and a read of a stored row that guards against aliases
    assert len(accesses) == 20


def test_figures_of_a_deck_are_measured_in_it():
    for name, bench in gen_benches.WHOLE_MACRO.items():
        deck = bench(gen_benches.TYPICAL)
        for figure in deck.figures:
            assert f".meas tran {figure} " in deck.text, (name, figure)


def test_first_access_waits_for_the_fast_wake_clock():
    stimulus, _, edges = gen_benches.program_stimulus([("read", 0, None)], 10e-9)
    rises = [time for time, level in stimulus.levels["CLK"] if level == 1]
    assert edges[0] == gen_benches.WAKE
    assert max(time for time in rises if time < edges[0]) == pytest.approx(gen_benches.WAKE_LAST)
    assert [time for time, level in stimulus.levels["RE"] if level == 1][0] >= gen_benches.WAKE_LAST + gen_benches.WAKE_CLOCK / 2
