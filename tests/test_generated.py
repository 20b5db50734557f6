# ==============================================================================
#  test_generated.py - committed netlists and benches match their generators
# ==============================================================================

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import gen_benches  # noqa: E402
import gen_netlists  # noqa: E402


def test_array_and_macro_are_current():
    assert (ROOT / "spice" / "passim_array.sp").read_text() == gen_netlists.array()
    assert (ROOT / "spice" / "passim_macro.sp").read_text() == gen_netlists.macro()


def test_whole_macro_benches_are_current():
    assert (ROOT / "benches" / "macro.sp").read_text() == gen_benches.macro_bench()
    assert (ROOT / "benches" / "handshake.sp").read_text() == gen_benches.handshake_bench()
    assert (ROOT / "benches" / "retention.sp").read_text() == gen_benches.retention_bench()
    assert (ROOT / "benches" / "tm_proof.sp").read_text() == gen_benches.tm_proof_bench(gen_benches.TM_SHIFT_SHARE)
