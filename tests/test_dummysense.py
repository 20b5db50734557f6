# ============================================================
#  test_dummysense.py - replica dummy against the sense amplifier
# ============================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from passim.model import devices  # noqa: E402

AMPLIFIER = (ROOT / "spice" / "passim_senseamp.sp").read_text()
REPLICA = (ROOT / "spice" / "passim_replica.sp").read_text()
ISOLATION = {"XMISO1", "XMISO2"}
INVERTERS = {"XMISP1", "XMISN1", "XMISP2", "XMISN2"}


def differences(amplifier, replica):
    """Devices of passim_dummysense that are not the amplifier's own, by name."""
    amp = {words[0].upper(): words for words in devices(amplifier, "passim_senseamp")}
    dummy = {words[0].upper(): words for words in devices(replica, "passim_dummysense")}
    found = sorted(set(dummy) ^ (set(amp) - INVERTERS))
    for name in set(dummy) & set(amp):
        expected = list(amp[name])
        if name in ISOLATION:
            expected[2] = "VSS"
        if [word.lower() for word in dummy[name]] != [word.lower() for word in expected]:
            found.append(name)
    return sorted(found)


# Sizes and nets
def test_dummy_is_the_amplifier_with_its_inputs_held_on():
    assert differences(AMPLIFIER, REPLICA) == []


def test_a_resized_latch_device_is_caught():
    resized = AMPLIFIER.replace("XMLN1   OUTBL  OUTBLB X1     VSS   sg13_lv_nmos w=4u",
                                "XMLN1   OUTBL  OUTBLB X1     VSS   sg13_lv_nmos w=3u")
    assert resized != AMPLIFIER
    assert differences(resized, REPLICA) == ["XMLN1"]


def test_an_isolation_gate_left_on_seiso_is_caught():
    isolated = REPLICA.replace("XMISO2  BLBG   VSS", "XMISO2  BLBG   SEISO")
    assert isolated != REPLICA
    assert differences(AMPLIFIER, isolated) == ["XMISO2"]


def test_a_missing_or_extra_device_is_caught():
    extra = REPLICA.replace(".ends passim_dummysense",
                            "XMEXTRA X1 SE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1\n.ends passim_dummysense")
    assert differences(AMPLIFIER, extra) == ["XMEXTRA"]
    missing = REPLICA.replace("XMRX2   X2     SE     VDDP   VDDP  sg13_lv_pmos w=0.5u  l=0.13u ng=1\n", "")
    assert missing != REPLICA
    assert differences(AMPLIFIER, missing) == ["XMRX2"]


# Input
def test_a_netlist_without_the_dummy_fails():
    with pytest.raises(ValueError):
        differences(AMPLIFIER, REPLICA.replace("passim_dummysense", "passim_other"))
