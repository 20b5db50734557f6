# ==============================================================================
#  test_footer_benches.py - array retention bench matches its generator
# ==============================================================================

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import gen_footer_benches  # noqa: E402


def test_array_retention_is_current():
    assert (ROOT / "benches" / "array_retention.sp").read_text() == gen_footer_benches.array_retention()
