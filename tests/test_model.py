# ============================================================
#  test_model.py - block measurements of the read path model
# ============================================================

import math
import subprocess
from pathlib import Path

import pytest

from passim import model

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2


def table_text(names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def ramp(start, stop, low, high, steps=200):
    times = [start + (stop - start) * k / steps for k in range(steps + 1)]
    return times, [low + (high - low) * k / steps for k in range(steps + 1)]


# ------------------------------------------------------------
#  Tables and waveform measures
# ------------------------------------------------------------

def test_table_reads_columns_by_name():
    text = table_text(["time", "v(a)", "I(VX)"], [[0, 1.0, 2e-6], [1e-9, 0.5, 3e-6], [2e-9, 0.25, 4e-6]])
    table = model.read_table(text)
    assert table["v(a)"] == [1.0, 0.5, 0.25]
    assert model.column(table, "i(vx)")[2] == pytest.approx(4e-6)


@pytest.mark.parametrize("text", [
    "",
    "time v(a)\n0 1\n",
    "time v(a)\n0 1\n1e-9 0.5 7\n2e-9 0.2\n",
    "time v(a)\n0 1\n1e-9 nan\n2e-9 0.2\n",
    "time v(a)\n0 1\n1e-9 x\n2e-9 0.2\n",
    "time v(a)\n2e-9 1\n1e-9 0.5\n3e-9 0.2\n",
    "time v(a) v(a)\n0 1 1\n1e-9 0.5 0.5\n",
])
def test_garbled_table_fails(text):
    with pytest.raises(ValueError):
        model.read_table(text)


def test_missing_column_fails():
    table = model.read_table(table_text(["time", "v(a)"], [[0, 1], [1e-9, 2], [2e-9, 3]]))
    with pytest.raises(ValueError, match="no column v\\(b\\)"):
        model.column(table, "v(b)")


def test_crossing_of_a_ramp_in_each_direction():
    times, rising = ramp(0, 1e-9, 0, VDD)
    assert model.crossing(times, rising, 0.3, True) == pytest.approx(0.25e-9)
    falling = [VDD - value for value in rising]
    assert model.crossing(times, falling, 0.3, False) == pytest.approx(0.75e-9)
    with pytest.raises(ValueError):
        model.crossing(times, falling, 0.3, True)
    with pytest.raises(ValueError):
        model.crossing(times, rising, 0.3, True, after=0.5e-9)


def test_value_outside_the_waveform_fails():
    times, volts = ramp(0, 1e-9, 0, 1)
    assert model.value_at(times, volts, 0.4e-9) == pytest.approx(0.4)
    with pytest.raises(ValueError):
        model.value_at(times, volts, 2e-9)


def test_charge_of_a_constant_current():
    times = [k * 1e-11 for k in range(201)]
    current = [2e-6] * len(times)
    assert model.charge(times, current, 0.5e-9, 1.5e-9) == pytest.approx(2e-15)
    with pytest.raises(ValueError):
        model.charge(times, current, 1e-9, 1e-9)


def test_line_charge_gives_the_capacitance():
    times, volts = ramp(0, 1e-9, 0, VDD)
    current = [30e-15 * VDD / 1e-9] * len(times)
    assert model.line_charge(times, current, volts, 0, 1e-9) == pytest.approx(30e-15)
    with pytest.raises(ValueError):
        model.line_charge(times, current, [0.5] * len(times), 0, 1e-9)


# ------------------------------------------------------------
#  Averages over a swing
# ------------------------------------------------------------

def test_harmonic_mean_of_a_flat_and_a_linear_current():
    assert model.harmonic_mean([0.6, 0.9, 1.2], [10e-6] * 3, 0.6, 1.2) == pytest.approx(10e-6)
    # I = 5 uA + 10 uA/V (V - 0.6): the time to move C is C ln(I1/I0) / b
    levels = [0.6, 0.8, 1.0, 1.2]
    currents = [5e-6 + 10e-6 * (v - 0.6) for v in levels]
    expected = 0.6 * 10e-6 / math.log(11 / 5)
    assert model.harmonic_mean(levels, currents, 0.6, 1.2) == pytest.approx(expected, rel=1e-9)
    # Order of the levels does not matter
    assert model.harmonic_mean(levels[::-1], currents[::-1], 0.6, 1.2) == pytest.approx(expected, rel=1e-9)


def test_harmonic_mean_fails_off_its_levels_or_on_no_current():
    with pytest.raises(ValueError):
        model.harmonic_mean([0.8, 1.2], [1e-6, 2e-6], 0.6, 1.2)
    with pytest.raises(ValueError):
        model.harmonic_mean([0.6, 1.2], [0.0, 2e-6], 0.6, 1.2)
    with pytest.raises(ValueError):
        model.harmonic_mean([0.6, 1.2], [1e-6, 2e-6], 1.2, 0.6)


def test_trip_point_of_an_inverter():
    times, volts = ramp(0, 4e-9, 0.84, 0.36, steps=400)
    output = [VDD / (1 + math.exp((v - 0.55) / 0.02)) for v in volts]
    trip = model.trip_point(times, volts, output, 0, 4e-9)
    assert output[0] < trip < output[-1]
    # Input equals output where the curve crosses the diagonal
    assert VDD / (1 + math.exp((trip - 0.55) / 0.02)) == pytest.approx(trip, abs=2e-3)
    assert 0.5 < trip < 0.6


# ------------------------------------------------------------
#  Stack copy of the replica
# ------------------------------------------------------------

REPLICA = """.subckt passim_replica RLD SLD TMQ PRE PRE_N SE DONE VDD VDDP VSS
XMRL0   RBL    RLD    RN0   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1   $ first
XMRD0   RN0    VDD    SLD    VSS  sg13_lv_nmos w=0.15u
+ l=1.40u ng=1
XMRL8   RBL    RLD    RN8   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMRD8   RN8    TMQ    SLD    VSS  sg13_lv_nmos w=0.15u l=1.40u ng=1
.ends passim_replica
"""


def test_stack_copy_takes_the_first_enabled_stack():
    text = model.stack_copy(REPLICA)
    lines = text.strip().split("\n")
    assert lines[0] == ".subckt model_stack RBL RLD SLD VDD VSS"
    assert lines[1].split()[:6] == ["XMRL0", "RBL", "RLD", "RN0", "VSS", "sg13_lv_nmos"]
    assert lines[2].split()[:4] == ["XMRD0", "RN0", "VDD", "SLD"]
    assert "l=1.40u" in lines[2]
    assert lines[3] == ".ends model_stack"


def test_stack_copy_of_the_drawn_replica():
    text = model.stack_copy((ROOT / "spice" / "passim_replica.sp").read_text())
    assert "XMRL0" in text and "XMRD0" in text


@pytest.mark.parametrize("text", [
    "",
    REPLICA.replace("RN0    VDD    SLD", "RN0    TMQ    SLD"),
    REPLICA.replace("passim_replica", "passim_other"),
])
def test_stack_copy_fails_without_an_enabled_stack(text):
    with pytest.raises(ValueError):
        model.stack_copy(text)


# ------------------------------------------------------------
#  Stage delays of the path run
# ------------------------------------------------------------

def step(times, at, low, high, width=50e-12):
    return [low if t <= at else high if t >= at + width else low + (high - low) * (t - at) / width for t in times]


def path_table(outbl_first=True):
    times = [k * 5e-12 for k in range(int(25e-9 / 5e-12) + 1)]
    read = model.TREAD
    fast, slow = ("v(xcol0.outbl)", "v(xcol0.outblb)") if outbl_first else ("v(xcol0.outblb)", "v(xcol0.outbl)")
    return {"time": times,
            "v(rd)": step(times, read + 0.1e-9, 0, VDD),
            "v(rl5)": step(times, read + 0.5e-9, 0, VDD),
            "v(rld)": step(times, read + 0.45e-9, 0, VDD),
            "v(sl5)": step(times, read + 0.8e-9, VDD, 0),
            "v(sld)": step(times, read + 0.6e-9, VDD, 0),
            "v(xreplica.rbl)": step(times, read + 1.3e-9, VDD, 0),
            "v(se)": step(times, read + 1.7e-9, 0, VDD),
            fast: step(times, read + 2.0e-9, VDD, 0),
            slow: step(times, read + 2.5e-9, VDD, 0.8),
            "v(q0)": step(times, read + 2.6e-9, 0, VDD)}


@pytest.mark.parametrize("outbl_first", [True, False])
def test_path_delays_of_known_edges(outbl_first):
    delays = model.path_delays(path_table(outbl_first), VDD, 0.5)
    half = 25e-12
    assert delays["t_decode"] == pytest.approx(0.7e-9, abs=1e-12)
    assert delays["t_skew"] == pytest.approx(0.2e-9, abs=1e-12)
    assert delays["t_rl_skew"] == pytest.approx(0.05e-9, abs=1e-12)
    assert delays["t_fix_normal"] == pytest.approx(0.4e-9, abs=2 * half)
    assert delays["t_arrival_normal"] == pytest.approx(0.7e-9, abs=2 * half)
    assert delays["t_sense"] == pytest.approx(0.3e-9, abs=1e-12)
    assert delays["t_output"] == pytest.approx(0.6e-9, abs=1e-12)


def discharge_table(i_cell=10e-6, c_bl=45e-15, i_replica=80e-6, c_rbl=70e-15):
    """A read with row 5's SL falling at 16.8 ns and SLD at 16.6 ns, the bitline and RBL then
    discharging at constant current, SE at 17.8 ns."""
    times = [k * 5e-12 for k in range(int(20e-9 / 5e-12) + 1)]
    rd = step(times, 16.1e-9, 0, VDD)
    sl = step(times, 16.8e-9, VDD, 0)
    sld = step(times, 16.6e-9, VDD, 0)
    se = step(times, 17.8e-9, 0, VDD)
    blb = [VDD - i_cell * max(0.0, t - 16.9e-9) / c_bl for t in times]
    rbl = [max(0.0, VDD - i_replica * max(0.0, t - 16.7e-9) / c_rbl) for t in times]
    visl = [i_cell if t > 16.9e-9 else 0.0 for t in times]
    visld = [i_replica if 16.7e-9 < t and r > 0 else 0.0 for t, r in zip(times, rbl)]
    return {"time": times, "v(rd)": rd, "v(sl5)": sl, "v(sld)": sld, "v(se)": se, "v(bl0)": [VDD] * len(times),
            "v(blb0)": blb, "v(xreplica.rbl)": rbl, "i(visl)": visl, "i(visld)": visld}


def test_discharges_give_currents_and_capacitances():
    lines = model.discharges(discharge_table(), VDD, 0.5)
    assert lines["i_cell"] == pytest.approx(10e-6, rel=1e-3)
    assert lines["c_bl"] == pytest.approx(45e-15, rel=1e-3)
    assert lines["i_replica"] == pytest.approx(80e-6, rel=1e-3)
    assert lines["c_rbl"] == pytest.approx(70e-15, rel=1e-3)
    assert lines["precharge"] == pytest.approx(VDD)
    # Twice the cell current on the same bitline reads as twice the current, not as half the capacitance
    lines = model.discharges(discharge_table(i_cell=20e-6), VDD, 0.5)
    assert lines["i_cell"] == pytest.approx(20e-6, rel=1e-3)
    assert lines["c_bl"] == pytest.approx(45e-15, rel=1e-3)


def test_discharges_take_the_split_as_a_magnitude():
    table = discharge_table()
    table["v(bl0)"], table["v(blb0)"] = table["v(blb0)"], table["v(bl0)"]
    assert model.discharges(table, VDD, 0.5)["c_bl"] == pytest.approx(45e-15, rel=1e-3)


def test_discharges_fail_without_a_split_or_current():
    table = discharge_table()
    table["v(blb0)"] = [VDD] * len(table["time"])
    with pytest.raises(ValueError, match="no split"):
        model.discharges(table, VDD, 0.5)
    table = discharge_table()
    table["i(visld)"] = [-value for value in table["i(visld)"]]
    with pytest.raises(ValueError):
        model.discharges(table, VDD, 0.5)


def test_path_delays_fail_on_a_late_output():
    table = path_table()
    table["v(q0)"] = [VDD if t > model.TREAD + 6e-9 else 0.0 for t in table["time"]]
    with pytest.raises(ValueError, match="Q0 moves"):
        model.path_delays(table, VDD, 0.5)


def test_path_delays_fail_without_a_decision():
    table = path_table()
    table["v(xcol0.outbl)"] = [VDD] * len(table["time"])
    table["v(xcol0.outblb)"] = [VDD] * len(table["time"])
    with pytest.raises(ValueError, match="neither amplifier output"):
        model.path_delays(table, VDD, 0.5)


def test_input_delay_of_known_edges():
    times = [k * 5e-12 for k in range(2001)]
    table = {"time": times, "v(clk)": step(times, 5.2e-9, 0, VDD), "v(rd)": step(times, 5.7e-9, 0, VDD)}
    assert model.input_delay(table, VDD, 5.2e-9) == pytest.approx(0.5e-9, abs=1e-12)
    table["v(rd)"] = [0.0] * len(times)
    with pytest.raises(ValueError, match="RD never rises"):
        model.input_delay(table, VDD, 5.2e-9)


# ------------------------------------------------------------
#  Model results and the split run
# ------------------------------------------------------------

def model_output(**changes):
    values = {"split_normal": 0.16, "split_tm": 0.1, "access_normal": 3.8, "access_tm": 3.5,
              "t_replica_normal": 0.5, "t_replica_tm": 0.25}
    values.update(changes)
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def test_model_results_read_each_figure():
    results = model.model_results(model_output())
    assert results["split_normal"] == pytest.approx(0.16)
    assert results["t_replica_tm"] == pytest.approx(0.25)


@pytest.mark.parametrize("output", [
    "",
    model_output(split_tm="nan"),
    model_output(access_tm="x"),
    model_output() + "split_normal = 0.2\n",
    model_output().replace("t_replica_normal = 0.5\n", ""),
])
def test_garbled_model_results_fail(output):
    with pytest.raises(ValueError):
        model.model_results(output)


def test_split_text_takes_the_corner_supply():
    deck = ("* title\n.lib /kit/models.lib mos_tt\n.include ../spice/a.sp\n.param vdd=1.2\n"
            ".param tread1=16n\nVVDD VDD VSS {vdd}\n.end\n")
    lines = model.split_text(deck, ["/run/header.spice", "/run/cells.spice"], 0.4321).split("\n")
    assert lines[:3] == ["* title", '.include "/run/header.spice"', '.include "/run/cells.spice"']
    assert ".param tread1=16n" in lines and "VVDD VDD VSS {vdd}" in lines
    assert not any(line.startswith((".lib", ".param vdd", ".include ../")) for line in lines)


def test_split_text_measures_the_tm_delay_at_the_trip_point():
    lines = model.split_text("* title\n.tran 1n 10n\n.end\n", [], 0.4321).split("\n")
    assert ".meas tran tm_rbl when v(xreplica.rbl)=0.4321 fall=1 td=tread2" in lines
    assert lines.index(".meas tran t_fix_tm_ns param='(tm_se - tm_rbl) * 1e9'") == len(lines) - 3
    assert lines[-2:] == [".end", ""]
    with pytest.raises(ValueError, match="no .end"):
        model.split_text("* title\n.tran 1n 10n\n", [], 0.4321)


def test_split_figures_of_a_log():
    log = "split_mv            =  1.61819e+02\nsplit_tm_mv         =  1.00423e+02\nt_fix_tm_ns         =  4.1e-01\n"
    assert model.split_figures(log) == {"split_mv": pytest.approx(161.819), "split_tm_mv": pytest.approx(100.423),
                                        "t_fix_tm_ns": pytest.approx(0.41)}
    with pytest.raises(ValueError):
        model.split_figures("split_mv = 1.6e+02\n")
    with pytest.raises(ValueError):
        model.split_figures("split_mv = -1.6e+02\nsplit_tm_mv = 1e+02\n")


def test_error_is_a_magnitude_in_percent():
    assert model.error_pct(180.0, 160.0) == pytest.approx(12.5)
    assert model.error_pct(140.0, 160.0) == pytest.approx(12.5)
    with pytest.raises(ValueError):
        model.error_pct(140.0, 0.0)


def test_model_in_icarus_gives_its_equations(tmp_path):
    parameters = {"VDD": 1.2, "V_TRIP": 0.6, "I_CELL": 10.0, "I_REPLICA": 10.0, "C_BL": 40.0, "C_RBL": 64.0,
                  "N_NORMAL": 8.0, "N_TM": 16.0, "T_FIX": 0.4, "T_FIX_TM": 0.3, "T_SKEW": 0.1,
                  "T_TURN_ON": 0.2, "T_INPUT": 0.5, "T_DECODE": 0.7, "T_SENSE": 0.8, "T_OUTPUT": 0.6}
    bench = tmp_path / "model_bench.sv"
    bench.write_text(model.model_bench(parameters))
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp"),
                               str(ROOT / "model" / "passim_model.sv"), str(bench)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    simulated = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    assert simulated.returncode == 0, simulated.stderr
    results = model.model_results(simulated.stdout)

    # t_replica = 64 fF 0.6 V / (8 x 10 uA) = 0.48 ns, and half that in TM
    assert results["t_replica_normal"] == pytest.approx(0.48)
    assert results["t_replica_tm"] == pytest.approx(0.24)
    assert results["split_normal"] == pytest.approx(10.0 * (0.48 + 0.4 - 0.1) / 40.0)
    assert results["split_tm"] == pytest.approx(10.0 * (0.24 + 0.3 - 0.1) / 40.0)
    assert results["access_normal"] == pytest.approx(0.5 + 0.7 - 0.1 + 0.2 + 0.48 + 0.4 + 0.8 + 0.6)


def test_stack_counts_from_the_held_levels():
    blocks = object.__new__(model.Blocks)
    blocks.precharge, blocks.v_trip = 1.2, 0.5
    rbl = [1.212, 1.08, 0.96, 0.84, 0.72, 0.6, 0.48, 0.36]
    stack = [10e-6 - 2e-6 * (1.2 - v) for v in rbl]
    blocks.stack = list(zip(rbl, stack))
    blocks.stack_tm = list(zip(rbl, [0.98 * i for i in stack]))
    blocks.normal = list(zip(rbl, [8 * i for i in stack]))
    blocks.tm = list(zip(rbl, [16 * 0.98 * i for i in stack]))
    assert blocks.stacks() == (pytest.approx(8.0), pytest.approx(16.0))
    # A decode slip that enables every stack in normal mode
    blocks.normal = list(zip(rbl, [16 * i for i in stack]))
    assert blocks.stacks()[0] == pytest.approx(16.0)


def test_levels_read_just_before_each_step():
    times = [k * 1e-11 for k in range(301)]
    volts = [1.2 - 0.1 * int(t / 1e-9 + 1e-9) for t in times]
    current = [10e-6 + 1e-6 * int(t / 1e-9 + 1e-9) for t in times]
    pairs = model.levels(times, current, volts, [1e-9, 2e-9, 3e-9])
    assert [v for v, _ in pairs] == pytest.approx([1.2, 1.1, 1.0])
    assert [i for _, i in pairs] == pytest.approx([10e-6, 11e-6, 12e-6])
