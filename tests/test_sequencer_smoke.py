# ==============================================================================
#  test_sequencer_smoke.py - runs the sequencer smoke testbench in Icarus
# ==============================================================================

import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_sequencer_smoke_bench_passes():
    done = subprocess.run(["sh", str(ROOT / "tests" / "sequencer" / "run_smoke.sh")],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    assert " 0 failed" in done.stdout
