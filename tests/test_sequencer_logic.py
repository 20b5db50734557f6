# ==============================================================================
#  test_sequencer_logic.py - Icarus plumbing of the sequencer benches
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from passim.icarus import (BenchError, compile_bench, hierarchical, kit_verilog,  # noqa: E402
                           run_bench, state_cells, state_instances, summary)
import sequencer_reset  # noqa: E402

CASES = ROOT / "tests" / "cases"
BENCH_SOURCES = [ROOT / "benches" / "sequencer_bench.sv", ROOT / "model" / "passim_core_model.sv",
                 ROOT / "model" / "passim_model.sv", ROOT / "rtl" / "passim_sequencer.sv"]


# ------------------------------------------------------------------------------
#  Summary lines
# ------------------------------------------------------------------------------

def test_summary_reads_exact_counts():
    text = "FAIL 3.0 ns: something\nreads = 20\nfailures = 3\n"
    assert summary(text, ["reads", "failures"]) == {"reads": 20, "failures": 3}


@pytest.mark.parametrize("text", ["reads = 20\n", "reads = 20\nfailures = \n",
                                  "reads = 20\nfailures = 1.5\n", "reads = 20\nfailures = x\n",
                                  "reads = 20\nfailures = -1\n",
                                  "reads = 20\nfailures = 0\nfailures = 0\n", ""])
def test_summary_missing_or_garbled_fails(text):
    with pytest.raises(BenchError):
        summary(text, ["reads", "failures"])


# ------------------------------------------------------------------------------
#  Flops in the kit and the netlist
# ------------------------------------------------------------------------------

KIT = """
module sg13g2_inv_1 (Y, A);
	not (Y, A);
endmodule
module sg13g2_dfrbp_1 (Q, Q_N, CLK, D, RESET_B);
	ihp_dff_r (int_fwire_IQ, notifier, delayed_CLK, delayed_D, int_fwire_r, xcr_0);
endmodule
module sg13g2_lgcp_1 (GCLK, CLK, GATE);
	ihp_latch (int_fwire_int_GATE, notifier, int_fwire_clk, delayed_GATE);
endmodule
"""

NETLIST = """
  sg13g2_inv_1 _10_ (.A(x), .Y(y));
  sg13g2_dfrbp_1 \\busy$reg  (.CLK(c), .D(d), .Q(q), .RESET_B(r));
  sg13g2_lgcp_1 access_gate (.CLK(c), .GATE(g), .GCLK(k));
  sg13g2_dfrbp_1 _11_ (
    .CLK(c),
"""


def test_state_cells_are_the_flops_and_latches():
    assert state_cells(KIT) == {"sg13g2_dfrbp_1", "sg13g2_lgcp_1"}


def test_state_cells_of_the_kit_include_its_flops():
    cells = state_cells(kit_verilog()[0].read_text())
    assert {"sg13g2_dfrbp_1", "sg13g2_lgcp_1", "sg13g2_dlhq_1"} <= cells
    assert "sg13g2_and2_2" not in cells and "sg13g2_buf_8" not in cells


def test_state_instances_in_netlist_order():
    cells = state_cells(KIT)
    assert state_instances(NETLIST, cells) == ["\\busy$reg", "access_gate", "_11_"]


def test_no_state_found_fails():
    with pytest.raises(BenchError):
        state_cells("module sg13g2_inv_1 (Y, A);\n not (Y, A);\nendmodule\n")
    with pytest.raises(BenchError):
        state_instances("  sg13g2_inv_1 _10_ (.A(x), .Y(y));\n", {"sg13g2_dfrbp_1"})


def test_escaped_name_keeps_its_terminating_space():
    assert hierarchical("top.dut", "\\busy$reg") + ".notifier" == "top.dut.\\busy$reg .notifier"
    assert hierarchical("top.dut", "_11_") + ".notifier" == "top.dut._11_.notifier"


# ------------------------------------------------------------------------------
#  Reset test
# ------------------------------------------------------------------------------

def test_reset_test_counts_the_flop_without_reset(tmp_path):
    unknown, elements, text = sequencer_reset.reset_test(CASES / "sequencer_no_reset.v", tmp_path)
    assert (unknown, elements) == (1, 3)
    assert "unknown output TMQ = x" in text


def test_notifier_toggle_makes_a_loaded_flop_unknown(tmp_path):
    image = tmp_path / "notifier.vvp"
    compile_bench([CASES / "notifier_flop.v"] + kit_verilog(), "notifier_flop", image,
                  tmp_path / "compile.log")
    text = run_bench(image, {}, tmp_path / "run.log")
    assert "loaded = 1" in text and "scrambled = x" in text


def test_reset_test_without_netlist_fails(tmp_path):
    with pytest.raises(BenchError):
        sequencer_reset.reset_test(tmp_path / "none.v", tmp_path)


# ------------------------------------------------------------------------------
#  Sequencer bench
# ------------------------------------------------------------------------------

def test_bench_counts_each_failed_read_once(tmp_path):
    image = tmp_path / "bench.vvp"
    compile_bench(BENCH_SOURCES + [CASES / "offset_over_test_split.v"] + kit_verilog(),
                  ["sequencer_bench", "offset_over_test_split"], image, tmp_path / "compile.log")
    text = run_bench(image, {"seed": 1, "accesses": 200}, tmp_path / "run.log")
    counts = summary(text, ["test_reads", "reads", "failures"])
    assert counts["test_reads"] > 20 and counts["reads"] > counts["test_reads"]
    assert counts["failures"] == counts["test_reads"]


def test_bench_with_garbled_sequencer_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "sequencer_bench.py"),
                           "--out", str(tmp_path), "--rtl", str(CASES / "garbled_sequencer.sv")],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_bench_without_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "sequencer_bench.py"),
                           "--out", str(tmp_path), "--netlist", str(tmp_path / "none.v")],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_bench_without_summary_fails(tmp_path):
    image = tmp_path / "silent.vvp"
    compile_bench([CASES / "silent_bench.v"], "silent_bench", image, tmp_path / "compile.log")
    with pytest.raises(BenchError):
        summary(run_bench(image, {}, tmp_path / "run.log"), ["reads", "failures"])
