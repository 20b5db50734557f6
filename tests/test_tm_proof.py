# ============================================================
#  test_tm_proof.py - shifted copy of the extracted column
# ============================================================

import importlib.util
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import gen_benches  # noqa: E402
from passim.tm_proof import SHIFTED_GATE, SOURCE, fingers, shifted_column, subcircuit  # noqa: E402

# A flat column as the extraction writes it: the two halves of the BL input device (one with
# its diffusions the other way round), the BLB pair, the isolation device that drives the
# gate node, a reset device on X1 and wiring capacitance on the gate node
COLUMN = """* passim_column, extracted
.subckt passim_column BL BLB SE VDDP VSS
X1 xsense_x1 xsense_blg xsense_tail VSS sg13_lv_nmos w=2u l=0.5u
X2 xsense_x2 xsense_blbg xsense_tail VSS sg13_lv_nmos w=2u l=0.5u
X3 xsense_tail xsense_blg
+ xsense_x1 VSS sg13_lv_nmos w=2u l=0.5u
X4 xsense_blg xsense_seiso BL BL sg13_lv_pmos w=0.5u l=0.13u
X5 xsense_x1 SE VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
Cw1 BL xsense_blg 1.6e-16
.ends passim_column
"""

SENSEAMP = """.subckt passim_senseamp BL BLB SE OUTBL OUTBLB VDDP VSS
XMIN1   X1     BLG    TAIL   VSS   sg13_lv_nmos w=4u    l=0.5u  ng=2   $ 2 um2
XMIN2   X2     BLBG   TAIL   VSS   sg13_lv_nmos w=4u    l=0.5u
.ends passim_senseamp
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.split("\n") if line[:1] in ("X", "C", "V")}


# ------------------------------------------------------------
#  Shifted copy
# ------------------------------------------------------------

def test_both_halves_take_the_shifted_gate():
    copy = devices(shifted_column(COLUMN, 2))
    assert copy["X1"][2] == SHIFTED_GATE
    assert copy["X3"][1:5] == ["xsense_tail", SHIFTED_GATE, "xsense_x1", "VSS"]
    assert copy[SOURCE] == [SOURCE, "xsense_blg", SHIFTED_GATE, "0"]


def test_other_devices_are_kept():
    original, copy = devices(subcircuit(COLUMN, "passim_column")), devices(shifted_column(COLUMN, 2))
    for name in ("X2", "X4", "X5", "Cw1"):
        assert copy[name] == original[name]


def test_copy_is_renamed():
    copy = shifted_column(COLUMN, 2).strip().split("\n")
    assert copy[0].split()[:2] == [".subckt", "passim_column_shifted"]
    assert copy[0].split()[2:] == ["BL", "BLB", "SE", "VDDP", "VSS"]
    assert copy[-1] == ".ends passim_column_shifted"
    assert sum(line.split()[0].lower() == ".subckt" for line in copy) == 1


def test_first_definition_is_copied():
    later = COLUMN.replace("w=2u l=0.5u", "w=9u l=0.5u")
    assert "w=2u" in shifted_column(COLUMN + later, 2)


def test_wrong_count_fails():
    with pytest.raises(ValueError, match="count of 2 devices .* against the 4 halves"):
        shifted_column(COLUMN, 4)


def test_no_input_device_fails():
    with pytest.raises(ValueError, match="no device"):
        shifted_column(COLUMN.replace("xsense_blg", "xsense_blg_other"), 2)


def test_missing_column_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        shifted_column(COLUMN.replace("passim_column", "passim_other"), 2)


def test_fingers_of_the_input_device():
    assert fingers(SENSEAMP, "XMIN1") == 2
    assert fingers(SENSEAMP, "XMIN2") == 1
    with pytest.raises(ValueError):
        fingers(SENSEAMP, "XMIN3")


# ------------------------------------------------------------
#  Deck and sign-off entry
# ------------------------------------------------------------

def test_deck_alters_the_source_of_column_0():
    deck = gen_benches.tm_proof_bench(gen_benches.TM_SHIFT_SHARE)
    assert deck.count(gen_benches.TM_CELLS) == 1
    assert f"alter v.xmacro.xarray.xcol0.{SOURCE.lower()} dc" in deck
    assert "VDD VDDP VSS passim_column_shifted\nXCOL1" in deck


def test_reference_reads_lead_the_counted_ones_alike():
    program = gen_benches.TM_PROGRAM
    first = len(gen_benches.TM_SETTLE)
    counted = first + len(gen_benches.TM_REFERENCE)
    reference, normal = program[first:counted], program[counted:counted + len(gen_benches.TM_REFERENCE)]
    assert [item[:2] for item in reference] == [item[:2] for item in normal]
    assert all(item[0] == "read" for item in reference + normal)
    # The read before each reference read is the read before its counted read
    assert [item[:2] for item in program[first - 1:counted - 1]] == [item[:2] for item in program[counted - 1:2 * counted - first - 1]]


def test_shift_comes_from_the_least_reference_split():
    deck = gen_benches.tm_proof_bench(gen_benches.TM_SHIFT_SHARE)
    control = deck[deck.index(".control"):]
    pause = control.index("\nresume\n")
    reference = [f"split_r{index}" for index in range(1, 5)]
    for name in reference:
        assert f"meas tran {name} find split" in control[:pause]
        assert f"abs({name})" in control[:pause]
    assert f"let shift = {gen_benches.TM_SHIFT_SHARE} * reference_split" in control[:pause]
    for name in ("split_r5", "split_r6", "split_r7", "split_r8"):
        assert f"meas tran {name} find split" in control[pause:]
    assert "let shift_share_pct = 100 * shift / counted_split" in control


def test_gate_gain_follows_each_read_direction():
    deck = gen_benches.tm_proof_bench(gen_benches.TM_SHIFT_SHARE)
    control = deck[deck.index("\nresume\n"):]
    # Counted reads 5 to 12 go down rows 0 to 3 twice; rows 0 and 2 hold 1 in column 0 (BL high)
    for index in range(5, 13):
        row = (index - 5) % 4
        gain = f"(gate_r{index} - split_r{index})" if row % 2 == 0 else f"(split_r{index} - gate_r{index})"
        assert gain in control
        assert f"meas tran gate_r{index} find gate when v(xmacro.xarray.xcol0.xsense_seiso)" in control
    assert "let gate = v(xmacro.xarray.xcol0.xsense_blg) - v(xmacro.xarray.xcol0.xsense_blbg)" in control
    assert "if (split_r6 - gate_r6) > gate_gain" in control


def test_bench_blocks_match_the_signoff_entry():
    spec = importlib.util.spec_from_file_location("tm_proof_bench", ROOT / "benches" / "tm_proof.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    entries = tomllib.loads((ROOT / "signoff" / "passim.toml").read_text())["bench"]
    entry = next(entry for entry in entries if entry["name"] == "tm_proof")
    assert entry["command"] == "python3 benches/tm_proof.py"
    assert entry["cell"] == bench.BLOCKS
