# ==============================================================================
#  test_wake_forced.py - forced-state wake-up deck matches its generator
# ==============================================================================

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import gen_benches  # noqa: E402


# The deck reads the synthesized sequencer, so a missing build fails here rather than skipping
def test_wake_forced_deck_is_current():
    assert (ROOT / "benches" / "wake_forced.sp").read_text() == gen_benches.wake_forced_bench()
