# ==============================================================================
#  test_crossings.py - hand decks moved to a crossing
# ==============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from crossings import at_crossing  # noqa: E402

DECK = """* bench title
.param vdd=1.2
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../spice/passim_bitcell.sp
VSUPPLY vdd 0 {vdd}
.end
"""


def test_deck_moved_to_crossing():
    text = at_crossing(DECK, "ss", 1.32, -40, "/work/spice")
    lines = text.splitlines()
    assert ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss" in lines
    assert ".param vdd=1.32" in lines
    assert ".temp -40" in lines
    assert ".include /work/spice/passim_bitcell.sp" in lines
    assert "mos_tt" not in text and "vdd=1.2\n" not in text


def test_supply_and_temperature_not_swapped():
    lines = at_crossing(DECK, "ff", 1.08, 105, "/work/spice").splitlines()
    assert ".param vdd=1.08" in lines and ".temp 105" in lines
    assert ".param vdd=105" not in lines and ".temp 1.08" not in lines


def test_deck_without_corner_library():
    with pytest.raises(ValueError, match="library"):
        at_crossing(DECK.replace("cornerMOSlv.lib mos_tt", "models.lib"), "ss", 1.32, -40, "/work/spice")


def test_deck_without_supply_parameter():
    with pytest.raises(ValueError, match="vdd"):
        at_crossing(DECK.replace(".param vdd=1.2\n", ""), "ss", 1.32, -40, "/work/spice")


def test_deck_with_own_temperature():
    with pytest.raises(ValueError, match="temperature"):
        at_crossing(DECK + ".temp 27\n", "ss", 1.32, -40, "/work/spice")
