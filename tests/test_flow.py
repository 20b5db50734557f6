# ==============================================================================
#  test_flow.py - report parsing of the sequencer flow
# ==============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import flow_sequencer  # noqa: E402
from flow_sequencer import FlowError  # noqa: E402

DRC_REPORT = """violation type: Metal Spacing
\tsrcs: net:clknet_0_DONE
\tbbox = (55.0550, 82.4200) - (55.3000, 82.6400) on Layer Metal3
violation type: Short
\tsrcs: net:busy net:PRE
\tbbox = (12.1000, 40.3200) - (12.3000, 40.5200) on Layer Metal2
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 29.
    Completing 100% with 2 violations.
[INFO DRT-0199]   Number of violations = {drc}.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found {antenna} net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

STA_LOG = """[INFO RCX-0045] Extract 164 nets, 583 rsegs, 583 caps, 510 ccs
corner = {corner}
check_setup begin
check_setup end
pass = flops
setup_slack_flops = {setup}
hold_slack_flops = {hold}
loop_cut = resets _19_/B _19_/X {loop_net}
pass = resets
setup_slack_resets = {setup_resets}
hold_slack_resets = {hold_resets}
Design area 3170 um^2 58% utilization.
"""


def route_log(drc=2, antenna=0):
    return ROUTE_LOG.format(drc=drc, antenna=antenna)


def sta_log(corner="slow", setup="0.6998", hold="0.1351", setup_resets="0.6998",
            hold_resets="0.1351", loop_net="busy_reset_n"):
    return STA_LOG.format(corner=corner, setup=setup, hold=hold, setup_resets=setup_resets,
                          hold_resets=hold_resets, loop_net=loop_net)


# ------------------------------------------------------------------------------
#  Route DRC and antennas
# ------------------------------------------------------------------------------

def test_drc_report_counted():
    assert flow_sequencer.route_drc_count(DRC_REPORT, route_log(drc=2)) == 2


def test_empty_drc_report_is_zero():
    assert flow_sequencer.route_drc_count("", route_log(drc=0)) == 0


def test_drc_report_against_log_mismatch_fails():
    with pytest.raises(FlowError):
        flow_sequencer.route_drc_count(DRC_REPORT, route_log(drc=4))


def test_drc_log_without_count_fails():
    with pytest.raises(FlowError):
        flow_sequencer.route_drc_count("", "[INFO DRT-0180] Post processing.\n")


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError):
        flow_sequencer.route_drc_count(DRC_REPORT + "Segmentation fault\n", route_log(drc=2))


def test_last_antenna_check_counts():
    assert flow_sequencer.antenna_count(route_log(antenna=0)) == 0
    assert flow_sequencer.antenna_count(route_log(antenna=2)) == 2


def test_route_log_without_antenna_check_fails():
    with pytest.raises(FlowError):
        flow_sequencer.antenna_count("[INFO DRT-0199]   Number of violations = 0.\n")


# ------------------------------------------------------------------------------
#  STA figures
# ------------------------------------------------------------------------------

def test_sta_slacks_read():
    figures = flow_sequencer.sta_figures(
        sta_log(setup="0.6998", hold="-0.1351", setup_resets="0.6998", hold_resets="0.1351"),
        "slow")
    assert figures == {"setup_slack": pytest.approx(0.6998), "hold_slack": pytest.approx(-0.1351)}


@pytest.mark.parametrize("flops, resets", [("0.70", "-0.35"), ("-0.35", "0.70")])
def test_worst_slack_over_passes(flops, resets):
    figures = flow_sequencer.sta_figures(sta_log(corner="fast", setup=flops, setup_resets=resets), "fast")
    assert figures["setup_slack"] == pytest.approx(-0.35)


def test_loop_cut_elsewhere_fails():
    with pytest.raises(FlowError):
        flow_sequencer.sta_figures(sta_log(loop_net="PRE"), "slow")


def test_missing_pass_fails():
    text = sta_log().replace("setup_slack_resets = 0.6998\n", "")
    with pytest.raises(FlowError):
        flow_sequencer.sta_figures(text, "slow")


@pytest.mark.parametrize("slow, fast", [(0.7, -0.2), (-0.2, 0.7)])
def test_worst_slack_over_corners(slow, fast):
    per_corner = {"slow": {"setup_slack": slow}, "fast": {"setup_slack": fast}}
    assert flow_sequencer.worst(per_corner, "setup_slack") == pytest.approx(-0.2)


def test_no_corner_fails():
    with pytest.raises(FlowError):
        flow_sequencer.worst({}, "hold_slack")


def test_unconstrained_slack_fails():
    with pytest.raises(FlowError):
        flow_sequencer.sta_figures(sta_log(setup="INF"), "slow")


def test_missing_slack_line_fails():
    text = sta_log().replace("hold_slack_flops = 0.1351\n", "")
    with pytest.raises(FlowError):
        flow_sequencer.sta_figures(text, "slow")


def test_sta_log_of_other_corner_fails():
    with pytest.raises(FlowError):
        flow_sequencer.sta_figures(sta_log(corner="fast"), "slow")


def test_unclean_check_setup_fails():
    text = sta_log().replace("check_setup begin\n",
                             "check_setup begin\nWarning: There is 1 combinational loop in the design.\n")
    with pytest.raises(FlowError):
        flow_sequencer.sta_figures(text, "slow")


def test_truncated_sta_log_fails():
    with pytest.raises(FlowError):
        flow_sequencer.sta_figures(sta_log()[:60], "slow")


# ------------------------------------------------------------------------------
#  Whole script
# ------------------------------------------------------------------------------

def test_flow_without_reports_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow_home"))
    monkeypatch.setattr(flow_sequencer, "run_flow", lambda flow_home, work, cores: None)
    assert flow_sequencer.main(["--work", str(tmp_path / "work")]) == 1
    assert "=" not in capsys.readouterr().out


def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    def failed(flow_home, work, cores):
        raise FlowError("make failed with exit 2")

    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow_home"))
    monkeypatch.setattr(flow_sequencer, "run_flow", failed)
    assert flow_sequencer.main(["--work", str(tmp_path / "work")]) == 1
    assert capsys.readouterr().out == ""


def test_missing_flow_home_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow_sequencer.main(["--work", str(tmp_path / "work")]) == 1
    assert capsys.readouterr().out == ""
