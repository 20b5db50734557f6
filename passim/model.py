# ==============================================================================
#  model.py - block measurements and runs of the read path model
# ==============================================================================

import math
import re

STACK = "model_stack"
REPLICA = "passim_replica"

# A swing may pass the outer levels by this much, in volts, and take the end level's current
REACH = 2e-3


# ------------------------------------------------------------------------------
#  Tables written by wrdata
# ------------------------------------------------------------------------------

def read_table(text):
    """Columns of a wrdata table with one scale and vector names, by name in lower case."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError("the table holds no data")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise ValueError("the table repeats a column name")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise ValueError(f"line {number} of the table holds {len(words)} values, not {len(names)}")
        for name, word in zip(names, words):
            value = float(word)
            if not math.isfinite(value):
                raise ValueError(f"line {number} of the table holds {word}")
            columns[name].append(value)
    times = columns[names[0]]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("the time column of the table runs backwards")
    return columns


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise ValueError(f"the table has no column {name}") from None


# ------------------------------------------------------------------------------
#  Waveform measures
# ------------------------------------------------------------------------------

def value_at(times, values, time):
    """Value at a time, interpolated linearly."""
    if not times or time < times[0] or time > times[-1]:
        raise ValueError(f"time {time:g} s lies outside the waveform")
    for index in range(1, len(times)):
        if times[index] >= time:
            span = times[index] - times[index - 1]
            if span <= 0:
                return values[index]
            share = (time - times[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def crossing(times, values, level, rising, after=0.0):
    """First time after a given time that a waveform crosses a level in one direction."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            share = (level - before) / (now - before)
            time = times[index - 1] + share * (times[index] - times[index - 1])
            if time >= after:
                return time
    edge = "rises through" if rising else "falls through"
    raise ValueError(f"the waveform never {edge} {level:g} after {after:g} s")


def charge(times, current, start, stop):
    """Integral of a current from start to stop (trapezoids), in coulombs."""
    if stop <= start:
        raise ValueError("the charge window is empty")
    points = [(start, value_at(times, current, start))]
    points += [(time, value) for time, value in zip(times, current) if start < time < stop]
    points.append((stop, value_at(times, current, stop)))
    return sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(points, points[1:]))


def harmonic_mean(levels, currents, low, high):
    """Current that moves a fixed capacitance from high to low in the same time as the
    measured current, linear between the levels: (high - low) / integral of dV / I."""
    if high <= low:
        raise ValueError("the swing is empty")
    pairs = sorted(zip(levels, currents))
    if low < pairs[0][0] - REACH or high > pairs[-1][0] + REACH:
        raise ValueError(f"the swing {low:g} to {high:g} V leaves the levels {pairs[0][0]:g} to {pairs[-1][0]:g} V")
    if any(current <= 0 for _, current in pairs):
        raise ValueError("a level carries no current")

    def current_at(volts):
        return value_at([level for level, _ in pairs], [current for _, current in pairs],
                        min(max(volts, pairs[0][0]), pairs[-1][0]))

    edges = [low] + [level for level, _ in pairs if low < level < high] + [high]
    total = 0.0
    for v0, v1 in zip(edges, edges[1:]):
        i0, i1 = current_at(v0), current_at(v1)
        # Exact for a current linear in V between levels
        total += (v1 - v0) / i0 if abs(i1 - i0) < 1e-12 * abs(i0) else (v1 - v0) * math.log(i1 / i0) / (i1 - i0)
    return (high - low) / total


# ------------------------------------------------------------------------------
#  Netlist copy of one replica stack
# ------------------------------------------------------------------------------

def devices(text, name):
    """Device lines (words) of one subcircuit, continuation lines joined."""
    joined = re.sub(r"\n[ \t]*\+", " ", text)
    found = re.search(rf"(?ims)^\.subckt[ \t]+{re.escape(name)}[ \t].*?^\.ends\b", joined)
    if not found:
        raise ValueError(f"no subcircuit {name} in the netlist")
    lines = []
    for line in found.group(0).split("\n")[1:-1]:
        words = re.sub(r"\s(\$|;).*", "", line).split()
        if words and words[0][0] in "xXmM":
            lines.append(words)
    return lines


def stack_copy(netlist):
    """Subcircuit model_stack (RBL RLD SLD VDD VSS): the first replica stack whose read device
    has its drain on RBL and gate on RLD and whose driver device has its gate on VDD."""
    parts = devices(netlist, REPLICA)
    for read in parts:
        if len(read) < 6 or [word.lower() for word in read[1:3]] != ["rbl", "rld"]:
            continue
        middle = read[3].lower()
        for driver in parts:
            if len(driver) >= 6 and driver[1].lower() == middle and driver[2].lower() == "vdd" \
                    and driver[3].lower() == "sld":
                lines = [f".subckt {STACK} RBL RLD SLD VDD VSS", " ".join(read), " ".join(driver), f".ends {STACK}"]
                return "\n".join(lines) + "\n"
    raise ValueError(f"{REPLICA} holds no stack from RBL through RLD and a VDD-gated device to SLD")


# ------------------------------------------------------------------------------
#  Block run: column and replica with forced lines
# ------------------------------------------------------------------------------

# Times of model_blocks.sp after PRE falls at TPRE, in seconds
TPRE = 16e-9
SETTLE = 20e-12
TRIP_RAMP = (9.7e-9, 13.7e-9)
NORMAL_LEVELS = [1.5e-9 + 0.5e-9 * k for k in range(8)]
TM_LEVELS = [6.0e-9 + 0.5e-9 * k for k in range(8)]
PRE_N_EDGE = (0.0, 0.45e-9)
RL_EDGE = (-1.0e-9, 0.0)
SE_EDGE = (5.2e-9, 6.2e-9)


def line_charge(times, current, volts, start, stop):
    """Capacitance that a line shows to its driver over one edge, from the charge
    through its zero-volt source, in farads."""
    swing = abs(value_at(times, volts, stop) - value_at(times, volts, start))
    if swing < 1e-3:
        raise ValueError(f"the line moves only {swing * 1e3:.3g} mV over its edge")
    return abs(charge(times, current, start, stop)) / swing


def levels(times, current, volts, ends):
    """(line voltage, current) at the end of each held level."""
    return [(value_at(times, volts, end - SETTLE), value_at(times, current, end - SETTLE)) for end in ends]


def trip_point(times, input_volts, output_volts, start, stop):
    """Input level of an inverter where its output equals its input, on a slow input ramp."""
    difference = [out - inp for inp, out in zip(input_volts, output_volts)]
    inside = [i for i, time in enumerate(times) if start <= time <= stop]
    if not inside:
        raise ValueError("the trip ramp holds no points")
    sub_times = [times[i] for i in inside]
    sub_difference = [difference[i] for i in inside]
    rising = sub_difference[0] < sub_difference[-1]
    time = crossing(sub_times, sub_difference, 0.0, rising)
    return value_at(times, input_volts, time)


class Blocks:
    """Column line loads, replica stack counts and the SE inverter's trip point from the
    forced-line run."""

    def __init__(self, table, tpre=TPRE):
        times = column(table, "time")

        def at(offset):
            return tpre + offset

        # Column loads on the lines that every column shares
        self.c_rl = line_charge(times, column(table, "i(virl)"), column(table, "v(rl5)"), at(RL_EDGE[0]), at(RL_EDGE[1]))
        self.c_se = line_charge(times, column(table, "i(vise)"), column(table, "v(sec)"), at(SE_EDGE[0]), at(SE_EDGE[1]))
        self.c_pre_n = line_charge(times, column(table, "i(vipre)"), column(table, "v(prenc)"),
                                   at(PRE_N_EDGE[0]), at(PRE_N_EDGE[1]))

        # Replica and one of its stacks at held RBL levels, and the SE inverter's trip point
        rbl, irbl, istack = column(table, "v(xreplica.rbl)"), column(table, "i(virbl)"), column(table, "i(visrbl)")
        self.precharge = value_at(times, column(table, "v(vddp)"), tpre)
        self.normal = levels(times, irbl, rbl, [at(end) for end in NORMAL_LEVELS])
        self.tm = levels(times, irbl, rbl, [at(end) for end in TM_LEVELS])
        self.stack = levels(times, istack, rbl, [at(end) for end in NORMAL_LEVELS])
        self.stack_tm = levels(times, istack, rbl, [at(end) for end in TM_LEVELS])
        self.v_trip = trip_point(times, rbl, column(table, "v(xreplica.sen1)"), at(TRIP_RAMP[0]), at(TRIP_RAMP[1]))
        if not 0 < self.v_trip < self.precharge:
            raise ValueError(f"the SE inverter trips at {self.v_trip:g} V, outside the RBL swing")

    def stacks(self):
        """Replica current over one stack's, both averaged over RBL's swing to the trip point,
        in normal mode and in TM."""

        def mean(pairs):
            return harmonic_mean([v for v, _ in pairs], [i for _, i in pairs], self.v_trip, self.precharge)

        return mean(self.normal) / mean(self.stack), mean(self.tm) / mean(self.stack_tm)


# ------------------------------------------------------------------------------
#  Path and sequencer runs: stage delays
# ------------------------------------------------------------------------------

# Rising edge of SRD in model_path.sp
TREAD = 16e-9

# Q must follow the amplifier's decision within this time
OUTPUT_WINDOW = 3e-9


def edge(times, volts, level, rising, after, name):
    try:
        return crossing(times, volts, level, rising, after)
    except ValueError:
        raise ValueError(f"{name} never {'rises' if rising else 'falls'} through {level:g} V "
                         f"after {after * 1e9:g} ns") from None


def path_delays(table, vdd, v_trip, read=TREAD):
    """Stage delays of the normal read of the path run in seconds.

    The read stacks conduct once their source line falls, so the skew and the decode delay
    are taken at the falls of SL5 and SLD, not at the RL edges."""
    times = column(table, "time")
    half = vdd / 2
    rd = edge(times, column(table, "v(rd)"), half, True, read, "RD")
    rl = edge(times, column(table, "v(rl5)"), half, True, rd, "RL5")
    rld = edge(times, column(table, "v(rld)"), half, True, rd, "RLD")
    sl = edge(times, column(table, "v(sl5)"), half, False, rl, "SL5")
    sld = edge(times, column(table, "v(sld)"), half, False, rld, "SLD")
    rbl = edge(times, column(table, "v(xreplica.rbl)"), v_trip, False, sld, "RBL")
    se = edge(times, column(table, "v(se)"), half, True, rd, "SE")

    outputs = []
    for name in ("v(xcol0.outbl)", "v(xcol0.outblb)"):
        try:
            outputs.append(crossing(times, column(table, name), half, False, se))
        except ValueError:
            pass
    if not outputs:
        raise ValueError("neither amplifier output falls after SE")
    decision = min(outputs)
    q = column(table, "v(q0)")
    rising = value_at(times, q, decision) < half
    output = edge(times, q, half, rising, decision, "Q0")
    if output - decision > OUTPUT_WINDOW:
        raise ValueError(f"Q0 moves {(output - decision) * 1e9:.3g} ns after the amplifier's decision")
    return {"t_fix_normal": se - rbl, "t_arrival_normal": rbl - sld, "t_decode": sl - rd, "t_skew": sl - sld,
            "t_rl_skew": rl - rld, "t_sense": decision - se, "t_output": output - decision}


def discharges(table, vdd, v_trip, read=TREAD, start_share=0.1):
    """Read currents and line capacitances of the normal read, from the charge that the
    stacks draw through their source lines while the lines fall.

    The bitline window runs from the split's first start_share of its value at SE to SE,
    and the replica's from the first start_share of its swing to the trip point, which
    leaves out the source lines' own fall. Returns I_CELL and C_BL, and the replica's
    total current and C_RBL, in A and F."""
    times = column(table, "time")
    half = vdd / 2
    rd = edge(times, column(table, "v(rd)"), half, True, read, "RD")
    sl = edge(times, column(table, "v(sl5)"), half, False, rd, "SL5")
    sld = edge(times, column(table, "v(sld)"), half, False, rd, "SLD")
    se = edge(times, column(table, "v(se)"), half, True, rd, "SE")

    bl, blb = column(table, "v(bl0)"), column(table, "v(blb0)")
    split = [abs(a - b) for a, b in zip(bl, blb)]
    origin, final = value_at(times, split, sl), value_at(times, split, se)
    if final - origin <= 0:
        raise ValueError("the bitlines make no split before SE")
    start = edge(times, split, origin + start_share * (final - origin), True, sl, "the split")
    cell = charge(times, column(table, "i(visl)"), start, se)
    i_cell = cell / (se - start)
    c_bl = cell / (final - value_at(times, split, start))

    rbl = column(table, "v(xreplica.rbl)")
    top = value_at(times, rbl, rd)
    begin = edge(times, rbl, top - start_share * (top - v_trip), False, sld, "RBL")
    trip = edge(times, rbl, v_trip, False, begin, "RBL")
    replica = charge(times, column(table, "i(visld)"), begin, trip)
    i_replica = replica / (trip - begin)
    c_rbl = replica / (value_at(times, rbl, begin) - v_trip)
    for name, value in (("I_CELL", i_cell), ("C_BL", c_bl), ("the replica current", i_replica), ("C_RBL", c_rbl)):
        if value <= 0:
            raise ValueError(f"{name} comes out at {value:g}")
    return {"i_cell": i_cell, "c_bl": c_bl, "i_replica": i_replica, "c_rbl": c_rbl, "precharge": top}


def input_delay(table, vdd, clock_edge):
    """CLK to RD of the sequencer for the read edge at clock_edge, in seconds."""
    times = column(table, "time")
    clock = edge(times, column(table, "v(clk)"), vdd / 2, True, clock_edge - 0.2e-9, "CLK")
    return edge(times, column(table, "v(rd)"), vdd / 2, True, clock, "RD") - clock


# ------------------------------------------------------------------------------
#  Real-number model in Icarus
# ------------------------------------------------------------------------------

MODEL_FIGURES = ("split_normal", "split_tm", "access_normal", "access_tm", "t_replica_normal", "t_replica_tm")


def model_bench(parameters):
    """Testbench text: the model once in normal mode and once in TM, with the parameters
    (model units) passed in, printing its results."""
    overrides = ", ".join(f".{name}({value:.9g})" for name, value in sorted(parameters.items()))
    lines = ["module model_bench;", "  real t_replica[2], split[2], t_se[2], access[2];", ""]
    for index, mode in enumerate(("normal", "tm")):
        lines.append(f"  passim_read_model #({overrides}) {mode} (.tm(1'b{index}), .t_replica(t_replica[{index}]),"
                     f" .split(split[{index}]), .t_se(t_se[{index}]), .access(access[{index}]));")
    lines += ["", "  initial begin", "    #1;"]
    for index, mode in enumerate(("normal", "tm")):
        for name in ("split", "access", "t_replica"):
            lines.append(f'    $display("{name}_{mode} = %.9e", {name}[{index}]);')
    lines += ["    $finish;", "  end", "", "endmodule", ""]
    return "\n".join(lines)


def model_results(output):
    """Results that the model bench printed, by name; each must be there once and finite."""
    values = {}
    for name in MODEL_FIGURES:
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", output)
        if len(found) != 1:
            raise ValueError(f"the model printed {name} {len(found)} times")
        value = float(found[0])
        if not math.isfinite(value):
            raise ValueError(f"the model printed {name} = {found[0]}")
        values[name] = value
    return values


def split_text(deck, includes, v_trip):
    """A deck's text with its own .lib and .include lines and its .param vdd dropped, the
    given files included after its title line, and measures of T_FIX in its TM read at the
    trip point v_trip before its .end. The sign-off header sets vdd, and a later .param vdd
    in the deck would win over it."""
    lines = deck.split("\n")
    kept = [line for line in lines[1:]
            if not re.match(r"(?i)^\s*\.(lib|include)\b|^\s*\.param\s+vdd\s*=", line)]
    ends = [index for index, line in enumerate(kept) if re.match(r"(?i)^\s*\.end\s*$", line)]
    if not ends:
        raise ValueError("the split deck has no .end line")
    kept[ends[-1]:ends[-1]] = ["* T_FIX of the TM read, added by the model bench",
                               ".save v(xreplica.rbl)",
                               f".meas tran tm_rbl when v(xreplica.rbl)={v_trip:.9g} fall=1 td=tread2",
                               ".meas tran tm_se when v(se)='vdd/2' rise=1 td=tread2",
                               ".meas tran t_fix_tm_ns param='(tm_se - tm_rbl) * 1e9'"]
    return "\n".join([lines[0]] + [f'.include "{path}"' for path in includes] + kept)


def split_figures(log):
    """split_mv, split_tm_mv and t_fix_tm_ns of a run of the split deck."""
    values = {}
    for name in ("split_mv", "split_tm_mv", "t_fix_tm_ns"):
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
        if not found:
            raise ValueError(f"no {name} in the split run")
        value = float(found[-1])
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"the split run gives {name} = {found[-1]}")
        values[name] = value
    return values


def error_pct(model_value, transistor_value):
    if transistor_value <= 0:
        raise ValueError("the transistor figure is not positive")
    return abs(model_value - transistor_value) / transistor_value * 100
