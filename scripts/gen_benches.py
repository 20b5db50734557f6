#!/usr/bin/env python3
# ==============================================================================
#  gen_benches.py - types out the whole-macro benches
# ==============================================================================
"""Writes benches/macro.sp, handshake.sp, retention.sp and tm_proof.sp from access programs.

The stimulus, the read-back checks and the timing measures are regular, one line for each
bit and access, so they are generated here rather than typed.
"""

import collections
import functools
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from passim.tm_proof import BAR_GATE, GATE, ISOLATION  # noqa: E402

BITS = 16
ROWS = 16
EDGE = 50e-12          # input edge before the kit buffers
POWER_UP = 1e-9        # supply ramp from zero
RET_FALL = 2e-9        # RET falls here; it is high from power-up
SETUP = 0.5            # inputs change this share of a period ahead of their edge
SAMPLE_AHEAD = 0.3e-9  # Q and RDY are sampled this long before the next edge

# Wake-up: VDDP is up and VGOOD high 8.4 to 11.5 ns after RET falls (tt, ff, ss), and the reset
# synchroniser then needs two CLK edges. A fast bench clock gives it four edges from just before
# VGOOD at the fastest corner; the first request is set up on its last fall and the first access
# edge follows. Every clock edge costs about 50 timepoints of the wake, so there are no more.
WAKE_CLOCK = 2e-9      # fast clock period, high for half of it
WAKE_FIRST = 12e-9     # first fast edge
WAKE_LAST = 18e-9      # last fast edge; two edges follow a VGOOD as late as 15.9 ns
WAKE = 21e-9           # first access edge

Point = collections.namedtuple("Point", "process vdd temp")
TYPICAL = Point("tt", 1.20, 25)

# Bench clock at the sign-off corners, 20 % or more over the slowest read or write cycle of the
# decks there. A read that follows an access closely finds VDDP still recovering, so the cycles
# are measured at these clocks (clock_margin_pct of every deck).
BENCH_CLOCK = [
    (Point("tt", 1.20, 25), 7.0e-9),
    (Point("ss", 1.08, -40), 11.0e-9),
    (Point("ff", 1.32, 105), 5.5e-9),
    (Point("sf", 1.08, 105), 9.0e-9),
    (Point("fs", 1.08, -40), 8.5e-9),
]
# Any other point, such as a crossing of the ranges, whose slowest measured read cycle is 8.91 ns
# (ss, 1.08 V, 105 C)
SLOW_CLOCK = 11e-9

BLOCKS = ["passim_bitcell", "passim_precharge", "passim_writedriver", "passim_senseamp", "passim_outlatch",
          "passim_column", "passim_rowsupply", "passim_rowdriver", "passim_decoder", "passim_dummyrow",
          "passim_replica", "passim_writetimer", "passim_sleep", "passim_footer", "passim_array", "passim_macro"]

# Whole-macro access programs of about six accesses, so that the decks run side by side. Each
# deck writes what it reads back, and a row that another deck writes starts as a stored word
# where a deck must see that an aliased write leaves it alone.
MACRO_DECKS = {
    "macro": {
        "title": "write and read back rows 0 to 2, read energy",
        "stored": {},
        "program": [
            # (kind, row, data); every write uses both polarities in every column across the set,
            # and each row holds its own word so that an aliased row reads wrong
            ("write", 0, 0x5555),
            ("write", 1, 0xAAAA),
            ("write", 2, 0x33CC),
            ("read", 2, None),
            ("read", 0, None),
            ("read_energy", 1, None),     # every Q bit toggles
        ],
    },
    "macro_tm": {
        "title": "write and read back rows 4 and 8, split and test-mode read",
        "stored": {0: 0x33CC},            # overwritten by a write to row 4 or 8 that aliases row 0
        "program": [
            ("write", 4, 0xCC33),
            ("write", 8, 0x0FF0),
            ("read", 0, None),
            ("read", 4, None),            # every Q bit toggles; split of the normal read
            ("read", 8, None),
            ("read_tm", 4, None),         # TM read of a healthy word
        ],
    },
}
STORED_LEVEL = 0.85    # stored ones start at this share of VDD, zeros at 0 V
# The read energy is the supply charge over this long from the read's edge. The slots of the
# read and of the access before it are as long, so that the read neither pays the end of the
# last recovery nor leaves its own outside, whatever the bench clock.
ENERGY_WINDOW = 11e-9

# Edges of the handshake bench that come from the macro itself: each one clocks a read of the
# word opposite to the one just written, at the rise of RDY after the write. The read edge is
# RDY through a bench buffer, or through one or two more delay gates, or the full restore timer
# (PDONE) through a bench buffer, which reaches CLK within a few gate delays of RDY's own rise
# and so races it. A raced edge may be taken or ignored, but never in part, so its read request
# stays up for one more free edge.
READY_TAPS = {"ready": "RDYB", "ready_late": "RDYD1", "ready_later": "RDYD2", "race": "PDONEB"}
READY_CLOCK_HIGH = 1.0e-9    # free clock high time in a slot whose read edge comes from RDY
# A tap's window closes this long before the next free edge. A raced edge that the macro
# ignores leaves its tap high until the window closes, and the clock must be low for a full
# phase before the retry edge: a close 0.6 ns ahead left CLK 63 ps low at 0.36 V at ss.
READY_WINDOW_LEAD = 2.0e-9
# The other taps' edges are always taken, and the fall of RDY closes their window; the window's
# own end only bounds it, just before the free edge, so that a short bench clock still leaves the
# tapped edge room after a slow write.
TAP_CLOSE = 0.3e-9
STRAY_ROW = 3
STRAY_DATA = 0x5A5A

# The shifted amplifier's BL input device takes its gate through a source, set in the run to
# this share of the least split that the same column shows in unshifted normal reads of the
# counted rows
TM_SHIFT_SHARE = 0.85
# benches/tm_proof.py puts the corner's models and cells and the shifted column in place of this line
TM_CELLS = "@TM_CELLS@"
HANDSHAKE_DECKS = {
    "handshake": {
        "title": "stray edge in a write, edge at the rise of RDY",
        "stored": {},
        "program": [
            ("write", 3, 0xF00F),
            ("write_edge", 8, 0x0FF0),    # a second CLK edge 1 ns in, with A = 3 and new data, is ignored
            ("read", 3, None),            # row 3 kept its word through the stray edge
            ("write_ready_read", 5, 0xF00F, ("read_tm", 8, "ready")),
        ],
    },
    "handshake_late": {
        "title": "edges from RDY through delay gates",
        "stored": {3: 0xF00F, 8: 0x0FF0},
        "program": [
            ("write_ready_read", 5, 0x0FF0, ("read_tm", 3, "ready_late")),
            ("write_ready_read", 5, 0xF00F, ("read", 8, "ready_later")),
        ],
    },
    "handshake_race": {
        "title": "edge from the restore timer that races RDY",
        "stored": {3: 0xF00F},
        "program": [
            ("write_ready_read", 5, 0x0FF0, ("read_tm", 3, "race")),
            ("read", 5, None),
        ],
    },
}


def seconds(value):
    return f"{value * 1e9:.4f}n"


class Stimulus:
    """Piecewise-linear levels of every input pin, one list of (time, level) a pin."""

    def __init__(self, pins):
        self.levels = {pin: [(0.0, 0)] for pin in pins}

    def set(self, pin, time, level):
        points = self.levels[pin]
        if points[-1][1] != level:
            points.append((time, level))

    def source(self, pin):
        points = []
        previous = 0
        last = -1.0
        for time, level in self.levels[pin]:
            # A PWL whose times do not increase silently moves or drops an edge
            if time <= last + EDGE and time != 0:
                raise SystemExit(f"gen_benches: {pin} changes at {seconds(time)}, too close to {seconds(last)}")
            last = time
            if time == 0:
                points.append(f"0 {level}")
            else:
                points.append(f"{seconds(time)} {previous}")
                points.append(f"{seconds(time + EDGE)} {level}")
            previous = level
        text = " ".join(f"{time} '{int(level)}*vdd'" for time, level in (point.split() for point in points))
        return f"VS{pin:<5s} S{pin} VSS PWL({text})"


def bus(value, bit):
    return (value >> bit) & 1


def banner(title, generator):
    return [title, "",
            "* " + "=" * 60,
            f"*  Generated by {generator}; edit the script, not this file.",
            "* " + "=" * 60, ""]


def header(title, generator="scripts/gen_benches.py", blocks=None, note="; the sign-off tool supplies its own"):
    lines = banner(title, generator) + [
        f"* Kit models and gates for a hand run{note}",
        ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ",
        ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
    if blocks is None:
        lines.append(".include ../build/rtl/passim_sequencer.sp")
    for block in blocks or BLOCKS:
        if block == "passim_column" and blocks is None:
            # The drawn column as the sign-off simulates it, written by make extract
            lines.append(".include ../build/extracted/passim_column.spice")
        else:
            lines.append(f".include ../spice/{block}.sp")
    lines += ["", ".param vdd=1.2", ".csparam vdd={vdd}", ""]
    return lines


def drivers(pins, clock_source="SCLK"):
    """Bench inputs through kit buffers on their own supply, so their current is not the macro's."""
    lines = ["* " + "-" * 60, "*  Supplies and input drivers", "* " + "-" * 60,
             "* The run powers up from zero (uic): a DC solve of the whole macro fails at ss",
             f"VVDD  VDD  VSS PWL(0 0 {seconds(POWER_UP)} {{vdd}})",
             f"VVDDB VDDB VSS PWL(0 0 {seconds(POWER_UP)} {{vdd}})",
             "VVSS  VSS  0   0"]
    for pin in pins:
        if pin.startswith("W_"):
            continue
        source = clock_source if pin == "CLK" else f"S{pin}"
        lines.append(f"XDRV{pin:<5s} {pin} {source} VDDB VSS sg13g2_buf_2")
    lines += ["", "* Each Q pin loaded by one flip-flop D input"]
    for bit in range(BITS):
        lines.append(f"XLOAD{bit:<3d} LQ{bit} LQN{bit} VSS Q{bit} VDDB VDDB VSS sg13g2_dfrbp_1")
    return lines


def macro_instance(subckt="passim_macro"):
    return ["", "XMACRO CLK A0 A1 A2 A3 " + " ".join(f"D{bit}" for bit in range(BITS)) + " RE WE TM RET "
            + " ".join(f"Q{bit}" for bit in range(BITS)) + f" RDY VDD VSS {subckt}", ""]


def stimulus_sources(stimulus, pins):
    return ["* " + "-" * 60, "*  Stimulus", "* " + "-" * 60] + [stimulus.source(pin) for pin in pins]


def slots(kind):
    """Clock periods an access of this kind takes in a program."""
    return 2 if kind == "write_ready_read" else 1


def bench_clock(point):
    """Bench clock period at a point: the corner's own where the point is a sign-off corner."""
    for known, period in BENCH_CLOCK:
        if (known.process == point.process and abs(known.vdd - point.vdd) < 1e-6
                and abs(known.temp - point.temp) < 1e-6):
            return period
    return SLOW_CLOCK


def program_stimulus(program, period, ret_fall=RET_FALL):
    """Stimulus of an access program after a wake-up from RET at ret_fall.

    Returns (stimulus, pins, edges): edges holds the free clock edge of each access. Every clock
    time is computed from its index, never summed, so that an edge lands exactly on its access.
    """
    pins = ["CLK", "A0", "A1", "A2", "A3", *(f"D{bit}" for bit in range(BITS)), "RE", "WE", "TM", "RET"]
    taps = sorted({item[3][2] for item in program if item[0] == "write_ready_read"})
    pins += [f"W_{tap}" for tap in taps]
    stimulus = Stimulus(pins)
    stimulus.levels["RET"] = [(0.0, 1)]
    stimulus.set("RET", ret_fall, 0)

    # Fast edges through the reset synchroniser, then the free clock from the first access
    wake = ret_fall - RET_FALL
    clock = []
    for number in range(int(round((WAKE_LAST - WAKE_FIRST) / WAKE_CLOCK)) + 1):
        edge = wake + WAKE_FIRST + number * WAKE_CLOCK
        clock += [(edge, 1), (edge + WAKE_CLOCK / 2, 0)]
    ready = wake + WAKE_LAST + WAKE_CLOCK / 2
    start = wake + WAKE

    edges, index, stretched = [], 0, 0
    stretch = max(0.0, ENERGY_WINDOW - period)
    for item in program:
        if item[0] == "read_energy" and edges:
            stretched += 1
        edges.append(start + index * period + stretched * stretch)
        for number in range(slots(item[0])):
            edge = edges[-1] + number * period
            clock += [(edge, 1), (edge + period / 2, 0)]
        index += slots(item[0])
        stretched += item[0] == "read_energy"
    end = start + index * period + stretched * stretch
    clock += [(end, 1), (end + period / 2, 0)]

    def request(time, kind, row, data):
        for bit in range(4):
            stimulus.set(f"A{bit}", time, bus(row, bit))
        if data is not None:
            for bit in range(BITS):
                stimulus.set(f"D{bit}", time, bus(data, bit))
        stimulus.set("WE", time, int(kind.startswith("write")))
        stimulus.set("RE", time, int(kind.startswith("read")))
        stimulus.set("TM", time, int(kind == "read_tm"))

    for item, edge in zip(program, edges):
        kind, row, data = item[:3]
        # The first request waits for the last fast edge, which would otherwise take it
        request(max(edge - SETUP * period, ready), kind, row, data)
        if kind == "write_edge":
            # A second rising edge inside the write, with a new address and data
            changed = edge + 0.6e-9
            for bit in range(4):
                stimulus.set(f"A{bit}", changed, bus(STRAY_ROW, bit))
            for bit in range(BITS):
                stimulus.set(f"D{bit}", changed, bus(STRAY_DATA, bit))
            clock.remove((edge + period / 2, 0))
            clock += [(edge + 0.6e-9, 0), (edge + 1.0e-9, 1), (edge + period / 2, 0)]
        if kind == "write_ready_read":
            read_kind, read_row, tap = item[3]
            # The read request is set up during the write and the window opens, so the edge
            # comes from RDY; the free edge one period on finds an idle request, except for
            # the raced edge, which keeps its request for one retry
            # The free clock falls early in this slot, or a write that ends within the
            # clock's high phase would leave the tapped edge nothing to raise
            clock.remove((edge + period / 2, 0))
            clock.append((edge + READY_CLOCK_HIGH, 0))
            request(edge + 1.5e-9, read_kind, read_row, None)
            stimulus.set(f"W_{tap}", edge + 1.5e-9, 1)
            stimulus.set(f"W_{tap}", edge + period - (READY_WINDOW_LEAD if tap == "race" else TAP_CLOSE), 0)
            if tap != "race":
                request(edge + period - 0.6e-9, "idle", read_row, None)
    request(end - SETUP * period, "idle", 0, None)
    clock.sort()
    stimulus.levels["CLK"] = [(0.0, 0)] + [point for point in clock if point[0] > 0]
    return stimulus, pins, edges


def clock_taps():
    """Bench gates that add the RDY-derived edges to the free clock."""
    lines = ["* " + "-" * 60, "*  Edges at the rise of RDY", "* " + "-" * 60,
             "XTAPRDY  RDYB   RDY            VDDB VSS sg13g2_buf_1",
             "XTAPDLY1 RDYD1  RDYB           VDDB VSS sg13g2_dlygate4sd1_1",
             "XTAPDLY2 RDYD2  RDYD1          VDDB VSS sg13g2_dlygate4sd1_1",
             "XTAPPD   PDONEB xmacro.pdone   VDDB VSS sg13g2_buf_1",
             "XTAPRDYN RDYN   RDYB           VDDB VSS sg13g2_inv_1",
             "XTAPHI   TAPHI                 VDDB VSS sg13g2_tiehi",
             "* A tap gives one edge a window: the fall of RDY that starts its access closes it, so",
             "* the rise of RDY at the end of that access does not clock the next request early"]
    gated = []
    for number, (tap, node) in enumerate(READY_TAPS.items()):
        lines.append(f"XTAPUSE{number} USED{number} FRESH{number} RDYN TAPHI SW_{tap} VDDB VSS sg13g2_dfrbp_1")
        lines.append(f"XTAPAND{number} TAPE{number} {node} SW_{tap} FRESH{number} VDDB VSS sg13g2_and3_1")
        gated.append(f"TAPE{number}")
    lines += [f"XTAPOR0  TAPC0  {gated[0]} {gated[1]} VDDB VSS sg13g2_or2_1",
              f"XTAPOR1  TAPC1  {gated[2]} {gated[3]} VDDB VSS sg13g2_or2_1",
              "XTAPOR2  TAPC2  TAPC0 TAPC1    VDDB VSS sg13g2_or2_1",
              "XTAPOR3  SCLKT  SCLK TAPC2     VDDB VSS sg13g2_or2_1", ""]
    return lines


def checks(program, edges, period, prefix="", stored=None):
    """Read-back, RDY, cycle and access-time measures.

    Returns (lines, error terms, access names, read cycles, write cycles).
    """
    lines, terms, access, read_cycles, write_cycles, previous = [], [], [], [], [], None
    stored = dict(stored or {})

    def read_back(name, row, end):
        expected = stored[row]
        parts = []
        for bit in range(BITS):
            lines.append(f".meas tran q{bit}r{name} find v(q{bit}) at={seconds(end)}")
            parts.append(f"(q{bit}r{name} {'<' if bus(expected, bit) else '>'} vdd/2 ? 1 : 0)")
        terms.append(" + ".join(parts))
        return expected

    for index, (item, edge) in enumerate(zip(program, edges)):
        kind, row, data = item[:3]
        name = f"{prefix}{index}"
        end = edge + slots(kind) * period - SAMPLE_AHEAD
        lines.append(f"* access {index}: {kind} row {row}" + (f" data 0x{data:04X}" if data is not None else ""))
        lines.append(f".meas tran rdylow{name} min v(rdy) from={seconds(edge)} to={seconds(edge + period / 2)}")
        lines.append(f".meas tran rdyend{name} find v(rdy) at={seconds(end)}")
        terms.append(f"(rdylow{name} > vdd/2 ? 1 : 0) + (rdyend{name} < vdd/2 ? 1 : 0)")
        lines.append(f".meas tran tclk{name} when v(clk)='vdd/2' rise=1 td={seconds(edge - 0.2e-9)}")
        lines.append(f".meas tran trdy{name} when v(rdy)='vdd/2' rise=1 td={seconds(edge)}")
        lines.append(f".meas tran cycle{name} param='trdy{name} - tclk{name}'")
        if kind.startswith("write"):
            stored[row] = data
            write_cycles.append(f"cycle{name}")
            if kind == "write_ready_read":
                read_kind, read_row, _ = item[3]
                previous = read_back(name, read_row, end)
            continue
        read_cycles.append(f"cycle{name}")
        expected = read_back(name, row, end)
        if previous is not None:
            for bit in range(BITS):
                if bus(previous, bit) != bus(expected, bit):
                    direction = "rise" if bus(expected, bit) else "fall"
                    lines.append(f".meas tran tq{bit}r{name} when v(q{bit})='vdd/2' {direction}=1 td={seconds(edge)}")
                    access.append((f"tq{bit}r{name}", f"tclk{name}"))
        previous = expected
    return lines, terms, access, read_cycles, write_cycles


def cycle_measures(read_cycles, write_cycles, period):
    lines = ["", "* " + "-" * 60, "*  Read and write cycle, CLK 50% to RDY 50%, and the bench clock over them",
             "* " + "-" * 60]
    if read_cycles:
        lines.append(f".meas tran read_cycle_ns param='{_max(read_cycles)} * 1e9'")
    if write_cycles:
        lines.append(f".meas tran write_cycle_ns param='{_max(write_cycles)} * 1e9'")
    lines.append(f".meas tran clock_margin_pct param='({period:g} / {_max(read_cycles + write_cycles)} - 1) * 100'")
    return lines


def cycle_figures(read_cycles, write_cycles):
    return ["read_cycle_ns"] * bool(read_cycles) + ["write_cycle_ns"] * bool(write_cycles) + ["clock_margin_pct"]


# A looser truncation-error bound (trtol 20, default 7) saves a third of the timepoints, and a
# relative tolerance of 2e-4 (1e-4 elsewhere) a quarter of the rest. It lengthens the access and
# the cycles by about 1 % at tt and 2 % at ss (design notes, section 4.8); 5e-4 saved twice as much
# but lengthened the write cycle at ss by 4 %, past its 7 ns.
WHOLE_MACRO_OPTIONS = [".option method=gear reltol=2e-4 trtol=20"]


def analysis(stop, saves):
    return ["", "* " + "-" * 60, "*  Analysis", "* " + "-" * 60,
            *WHOLE_MACRO_OPTIONS,
            f".tran 100p {seconds(stop)} uic",
            ".save " + " ".join(saves), ""]


# Stages of one read and one write, each from one edge to the next (node, rise or fall)
STAGE_NODES = ["rd", "wr", "se", "done", "pre", "prdone", "pdone", "dwl", "wl1", "rdy"]
READ_STAGES = [("clk", "rise"), ("rd", "rise"), ("se", "rise"), ("done", "rise"), ("pre", "rise"),
               ("done", "fall"), ("prdone", "rise"), ("rdy", "rise")]
WRITE_STAGES = [("clk", "rise"), ("wr", "rise"), ("wl1", "rise"), ("wr", "fall"), ("dwl", "fall"),
                ("pre", "rise"), ("pdone", "rise"), ("rdy", "rise")]


def stage_measures(access, stages, edge):
    """Time of each stage edge after the access edge, and the delay of each stage in ns."""
    lines = ["", "* " + "-" * 60, f"*  Stage delays of one {access}", "* " + "-" * 60]
    names = []
    for node, direction in stages:
        name = f"t{access}_{node}_{direction}"
        probe = f"v({node})" if node in ("clk", "rdy") else f"v(xmacro.{node})"
        lines.append(f".meas tran {name} when {probe}='vdd/2' {direction}=1 td={seconds(edge - 0.2e-9)}")
        names.append(name)
    for first, second in zip(names, names[1:]):
        label = second.split("_", 1)[1]
        lines.append(f".meas tran {access}_to_{label}_ns param='({second} - {first}) * 1e9'")
    return lines


Deck = collections.namedtuple("Deck", "text figures period")


def whole_macro_start(title, point, cells, stored, saves_note=""):
    """Header, and the stored words as initial conditions, of a deck at a point."""
    period = bench_clock(point)
    if cells is None:
        lines = header(title)
    else:
        lines = banner(title, "scripts/gen_benches.py") + [
            "* benches/whole_macro.py writes this deck at the point it runs at, with the corner's",
            "* models, the blocks, the kit gates and the array and macro top in place of a hand",
            "* run's includes.", *cells, ".csparam vdd={vdd}", ""]
    lines.insert(len(banner(title, "scripts/gen_benches.py")),
                 f"* Bench clock {period * 1e9:g} ns, set for {point.process}, {point.vdd:g} V, {point.temp:g} C")
    words = []
    if stored:
        words = ["", "* " + "-" * 60, "*  Stored words", "* " + "-" * 60,
                 "* Rows that this deck reads without writing start as initial conditions while the",
                 "* supply ramps with RET high."]
        words += stored_cells("xmacro.xarray", f"{STORED_LEVEL:g}*vdd", "0*vdd", stored)[0]
    return lines, words, period


def macro_bench(name="macro", point=TYPICAL, cells=None):
    deck = MACRO_DECKS[name]
    program = deck["program"]
    lines, words, period = whole_macro_start(f"* Passim whole macro: {deck['title']}", point, cells,
                                             deck["stored"])
    stimulus, pins, edges = program_stimulus(program, period)
    stop = edges[-1] + slots(program[-1][0]) * period
    kinds = [(kind, row) for kind, row, _ in program]
    if ("read_energy", 1) in kinds:
        stop = max(stop, edges[kinds.index(("read_energy", 1))] + ENERGY_WINDOW)
    lines += drivers(pins) + macro_instance()
    lines += ["* " + "-" * 60, "*  Stimulus", "* " + "-" * 60]
    lines += [stimulus.source(pin) for pin in pins]
    lines += words
    written = sorted({row for kind, row, _ in program if kind == "write"})
    saves = ["v(clk)", "v(rdy)", *(f"v(q{bit})" for bit in range(BITS)), "v(xmacro.vddp)", "v(xmacro.vssc)",
             "v(xmacro.se)", "v(xmacro.xarray.bl0)", "v(xmacro.xarray.blb0)", "i(vvdd)",
             *(f"v(xmacro.{node})" for node in STAGE_NODES), "v(vdd)", "v(xmacro.assist)",
             *(f"v(xmacro.wl{row})" for row in written), *(f"v(xmacro.xarray.vddc{row})" for row in written)]
    lines += analysis(stop, list(dict.fromkeys(saves)))
    body, terms, access, read_cycles, write_cycles = checks(program, edges, period, stored=deck["stored"])
    figures = ["errors", "access_ns", *cycle_figures(read_cycles, write_cycles), "vddp_min_v", "vssc_write_mv",
               "cell_supply_write_v", "vddc_assist_mv"]
    lines += ["* " + "-" * 60, "*  Read-back and RDY", "* " + "-" * 60] + body
    lines.append(f".meas tran errors param='{' + '.join(f'({term})' for term in terms)}'")
    lines += ["", "* " + "-" * 60, "*  Access time, CLK 50% to the last Q bit at 50%", "* " + "-" * 60]
    reads = {}
    for access_name, clock in access:
        reads.setdefault(clock, []).append(access_name)
    worst = []
    for number, (clock, names) in enumerate(reads.items()):
        lines.append(f".meas tran access{number} param='{_max(names)} - {clock}'")
        worst.append(f"access{number}")
    lines.append(f".meas tran access_s param='{_max(worst)}'")
    lines.append(".meas tran access_ns param='access_s * 1e9'")
    lines += cycle_measures(read_cycles, write_cycles, period)

    if ("read_energy", 1) in kinds:
        energy_edge = edges[kinds.index(("read_energy", 1))]
        write_edge = edges[kinds.index(("write", 1))]
        lines += ["", "* " + "-" * 60, "*  Read energy of a word that toggles every Q bit", "* " + "-" * 60,
                  f".meas tran charge integ i(vvdd) from={seconds(energy_edge - 0.2e-9)} to={seconds(energy_edge + ENERGY_WINDOW - 0.2e-9)}",
                  ".meas tran read_energy_pj param='-charge * vdd * 1e12'"]
        lines += stage_measures("read", READ_STAGES, energy_edge)
        lines += stage_measures("write", WRITE_STAGES, write_edge)
        ready = f"when v(rdy)='vdd/2' rise=1 td={seconds(write_edge)}"
        lines += [f".meas tran blready find v(xmacro.xarray.bl0) {ready}",
                  f".meas tran blbready find v(xmacro.xarray.blb0) {ready}",
                  ".meas tran bl_ready_v param='min(blready, blbready)'"]
        figures += ["read_energy_pj", "bl_ready_v"]
        figures += [f"{access}_to_{node}_{direction}_ns" for access, stages in (("read", READ_STAGES), ("write", WRITE_STAGES))
                    for node, direction in stages[1:]]

    first_read = edges[[kind for kind, _ in kinds].index("read")]
    lines += ["", "* " + "-" * 60, "*  Periphery supply and cell ground", "* " + "-" * 60,
              f".meas tran vddp_min_v min v(xmacro.vddp) from={seconds(first_read)} to={seconds(stop)}",
              f".meas tran vsscw max v(xmacro.vssc) from={seconds(edges[0])} to={seconds(first_read)}",
              ".meas tran vssc_write_mv param='vsscw * 1e3'"]
    lines += cell_supply_measures(program, edges, period)
    if any(kind == "read_tm" for kind, _ in kinds):
        margin_index = [kind for kind, _ in kinds].index("read_tm")
        normal = edges[kinds.index(("read", kinds[margin_index][1]))]
        margin = edges[margin_index]
        lines += ["", "* " + "-" * 60, "*  Split at SE and test-mode ratio", "* " + "-" * 60,
                  f".meas tran splitn find par('v(xmacro.xarray.bl0)-v(xmacro.xarray.blb0)') when v(xmacro.se)='vdd/2' rise=1 td={seconds(normal)}",
                  f".meas tran splitt find par('v(xmacro.xarray.bl0)-v(xmacro.xarray.blb0)') when v(xmacro.se)='vdd/2' rise=1 td={seconds(margin)}",
                  ".meas tran se_split_mv param='abs(splitn) * 1e3'",
                  ".meas tran tm_ratio_pct param='abs(splitt) / abs(splitn) * 100'"]
        figures += ["se_split_mv", "tm_ratio_pct"]
    lines += ["", ".end", ""]
    return Deck("\n".join(lines), figures, period)


def cell_supply_measures(program, edges, period):
    """The written row's cell supply in each write slot: its peak over the cell ground, which the
    cells' devices see gate to source, and its peak over VDD while the row's WL and ASSIST are
    both high, where the assist should hold it below VDD."""
    lines = ["", "* " + "-" * 60, "*  Cell supply of the written row", "* " + "-" * 60]
    # A write whose WL and ASSIST never overlap gives VDD, which fails the row, rather than
    # the -VDD that stands for the time outside the window
    supply, assist = [], []
    for index, ((kind, row, _), edge) in enumerate(zip(program, edges)):
        if kind != "write":
            continue
        window = f"from={seconds(edge)} to={seconds(edge + slots(kind) * period)}"
        vddc = f"v(xmacro.xarray.vddc{row})"
        both = f"v(xmacro.wl{row}) > vdd/2 && v(xmacro.assist) > vdd/2"
        lines += [f".meas tran vcs{index} max par('{vddc} - v(xmacro.vssc)') {window}",
                  f".meas tran vca{index} max par('({both}) ? {vddc} - v(vdd) : -vdd') {window}",
                  f".meas tran vco{index} max par('({both}) ? 1 : 0') {window}",
                  f".meas tran vcw{index} param='vco{index} > 0.5 ? vca{index} : vdd'"]
        supply.append(f"vcs{index}")
        assist.append(f"vcw{index}")
    lines += [f".meas tran cell_supply_write_v param='{_max(supply)}'",
              f".meas tran vddc_assist_mv param='{_max(assist)} * 1e3'"]
    return lines


def handshake_bench(name="handshake", point=TYPICAL, cells=None):
    deck = HANDSHAKE_DECKS[name]
    program = deck["program"]
    lines, words, period = whole_macro_start(f"* Passim whole macro: {deck['title']}", point, cells,
                                             deck["stored"])
    stimulus, pins, edges = program_stimulus(program, period)
    stop = edges[-1] + slots(program[-1][0]) * period
    lines += drivers(pins, clock_source="SCLKT") + macro_instance() + clock_taps()
    lines += ["* " + "-" * 60, "*  Stimulus", "* " + "-" * 60]
    lines += [stimulus.source(pin) for pin in pins]
    lines += words
    writes = [(index, item) for index, item in enumerate(program) if item[0].startswith("write")]
    stray_rows = [STRAY_ROW] if any(item[0] == "write_edge" for item in program) else []
    lines += analysis(stop, ["v(clk)", "v(rdy)", *(f"v(q{bit})" for bit in range(BITS)), "v(xmacro.pre_n)",
                             *sorted({f"v(xmacro.wl{row})" for row in stray_rows + [item[1] for _, item in writes]})])
    body, terms, _, read_cycles, write_cycles = checks(program, edges, period, stored=deck["stored"])
    lines += ["* " + "-" * 60, "*  Read-back and RDY", "* " + "-" * 60] + body
    lines.append(f".meas tran errors param='{' + '.join(f'({term})' for term in terms)}'")
    lines += cycle_measures(read_cycles, write_cycles, period)
    figures = ["errors", *cycle_figures(read_cycles, write_cycles), "wl_pre_overlap_ns"]
    lines += ["", "* " + "-" * 60, "*  Word line against precharge at the end of each write", "* " + "-" * 60]
    overlaps = []
    for index, (kind, row, *_rest) in writes:
        edge = edges[index]
        lines += [f".meas tran twlfall{index} when v(xmacro.wl{row})='vdd/2' fall=1 td={seconds(edge)}",
                  f".meas tran tpreon{index} when v(xmacro.pre_n)='vdd/2' fall=1 td={seconds(edge + 0.3e-9)}",
                  f".meas tran overlap{index} param='twlfall{index} - tpreon{index}'"]
        overlaps.append(f"overlap{index}")
    lines.append(f".meas tran wl_pre_overlap_ns param='{_max(overlaps)} * 1e9'")
    if stray_rows:
        stray = edges[[item[0] for item in program].index("write_edge")]
        lines += ["", "* " + "-" * 60, "*  Word line of the stray edge's address", "* " + "-" * 60,
                  f".meas tran straywl max v(xmacro.wl{STRAY_ROW}) from={seconds(stray)} to={seconds(stray + period)}",
                  ".meas tran stray_wl param='straywl > vdd/2 ? 1 : 0'"]
        figures.append("stray_wl")
    lines += ["", ".end", ""]
    return Deck("\n".join(lines), figures, period)


# ------------------------------------------------------------------------------
#  Retention bench
# ------------------------------------------------------------------------------

RETENTION_SETTLE = 40e-6    # retention from the start state to the end of the window
RETENTION_WINDOW = 5e-6     # leakage and drift are taken over this last stretch of retention
RETENTION_WAKE = RETENTION_SETTLE + 2e-9   # RET falls
RETENTION_STEP = 2e-6       # step limit; PWL breakpoints shorten it at wake-up
RETENTION_VDDC = 0.86       # start state, VDDC and stored ones as a share of VDD
RETENTION_VSSC = 0.55       # start state, VSSC and stored zeros in volts
RETENTION_READS = [0, 5, 10, 15]
RETENTION_FOOTER_GATE = "VGOOD"   # "VDD" holds the footer switch on, VSSC at VSS

# Leakage by domain, each a branch current in the bench copy of the macro top (positive out of VDD).
# The cells feed most of the bitline leakage through their access devices, so it counts in the array.
RETENTION_DOMAINS = [
    ("array_na", "cells, row supplies and footer", "i(v.xmacro.vbr_row) - i(v.xmacro.vbr_slrow)"),
    ("sl_path_na", "SL keepers and SL footers", "i(v.xmacro.vbr_slrow) + i(v.xmacro.vbr_dummy)"),
    ("precharge_na", "33 precharge devices", "i(v.xmacro.vbr_array) + i(v.xmacro.vbr_replica)"),
    ("switch_na", "sleep switch into VDDP", "-i(v.xmacro.vbr_sleepp)"),
    ("control_na", "always-on control", "i(v.xmacro.vbr_sleep) + i(v.xmacro.vbr_sleepp)"),
]


def stored_word(row):
    """A different word in every row, with both values in every column."""
    return ((0xA5C3 << row) | (0xA5C3 >> (16 - row))) & 0xFFFF


def retention_macro(footer_gate=RETENTION_FOOTER_GATE):
    """The branch copy of the macro top with the SL footer of the rows and the cell ground footer
    on sources of their own, so that the SL path and the array are told apart."""
    import gen_netlists
    text = strip(gen_netlists.macro_branches())
    replacements = [
        ("XFOOTER VSSC VGOOD VSS passim_footer", f"XFOOTER VSSC {footer_gate} VSS_FOOTER passim_footer"),
        ("XDUMMY RD RLD SLD FOOT ", "XDUMMY RD RLD SLD FOOT_DUMMY "),
        ("XSLEEP RET PRE PRE_N VDDP_SLEEP VGOOD HOLD FOOT ", "XSLEEP RET PRE PRE_N VDDP_SLEEP VGOOD HOLD FOOT_SLEEP "),
        (" ASSIST HOLD FOOT PRE_N WRD ", " ASSIST HOLD FOOT_ROW PRE_N WRD "),
        (".ends passim_macro_branches", "VBR_SLROW FOOT_ROW FOOT 0\nVBR_SLDUMMY FOOT_DUMMY FOOT 0\n"
                                        "VBR_SLFOOT FOOT FOOT_SLEEP 0\nVBR_FOOTER VSS_FOOTER VSS 0\n"
                                        ".ends passim_macro_branches"),
    ]
    for old, new in replacements:
        if text.count(old) != 1:
            raise SystemExit(f"gen_benches: '{old}' not found once in the branch copy of the macro top")
        text = text.replace(old, new)
    return text


def stored_cells(array, high, low, words=None, flat=True):
    """Initial conditions of the stored words (every row's own by default), and the cells as
    (row, bit, node prefix, stored bit); a cell's nodes are the prefix followed by q or qb.

    The sign-off simulates the drawn column from its extraction, one flat subcircuit in which
    the schematic's xcell5.q is named xcell5_q (flat). The tool renames such probes only where
    the column is instanced at the top of a probe's path, not under the array, so the decks
    name the extracted nodes themselves. Bench copies of the column schematic take flat=False.
    """
    words = words or {row: stored_word(row) for row in range(ROWS)}
    lines, cells = [], []
    for row, word in words.items():
        for bit in range(BITS):
            level = bus(word, bit)
            cell = f"{array}.xcol{bit}.xcell{row}" + ("_" if flat else ".")
            cells.append((row, bit, cell, level))
            q, qb = (high, low) if level else (low, high)
            lines.append(f".ic v({cell}q)='{q}' v({cell}qb)='{qb}'")
    return lines, cells


def retention_start(low):
    """Initial conditions of the stored words and the supplies at the retention levels."""
    high = f"{RETENTION_VDDC:g}*vdd"
    lines, cells = stored_cells("xmacro.xarray", high, low)
    lines.append(".ic " + " ".join(f"v(xmacro.xarray.vddc{row})='{high}'" for row in range(ROWS)))
    lines.append(f".ic v(xmacro.vssc)='{low}' v(xmacro.vddp)=0")
    lines.append(".ic " + " ".join(f"v(xmacro.xarray.sl{row})='vdd'" for row in range(ROWS)) + " v(xmacro.sld)='vdd'")
    lines.append(".ic v(xmacro.hold)='vdd' v(xmacro.pre_n)='vdd' v(xmacro.xsleep.retb)='vdd'")
    # The header gates follow VDDC through XMHGP in retention, and their charge-share
    # capacitors would otherwise start empty and pull VDDC down at the start
    lines.append(".ic " + " ".join(f"v(xmacro.xarray.xrow{row}.hg)='{high}'" for row in range(ROWS)))
    return lines, cells


def retention_top(stimulus, pins):
    """Supplies, the branch copy of the macro top and the stimulus of a run that starts in
    retention."""
    # The run starts in retention at full supply, so no supply ramp
    lines = [line.replace(f"PWL(0 0 {seconds(POWER_UP)} {{vdd}})", "{vdd}") for line in drivers(pins)]
    return lines + macro_instance("passim_macro_branches") + stimulus_sources(stimulus, pins)


def lost_cells(cells, time):
    """Measures of every cell at time, and the count of cells that hold the wrong word."""
    lines, lost = [], []
    for row, bit, cell, level in cells:
        name = f"c{row}x{bit}"
        lines.append(f".meas tran {name}q find v({cell}q) at={seconds(time)}")
        lines.append(f".meas tran {name}b find v({cell}qb) at={seconds(time)}")
        lost.append(f"({name}q {'<' if level else '>'} {name}b ? 1 : 0)")
    lines.append(f".meas tran lost param='{' + '.join(lost)}'")
    return lines


def retention_bench(point=TYPICAL, cells=None, footer_gate=RETENTION_FOOTER_GATE):
    program = [("read", row, None) for row in RETENTION_READS]
    lines, _, period = whole_macro_start("* Passim whole macro: retention leakage, data kept, wake-up and read-back",
                                         point, cells, {})
    stimulus, pins, edges = program_stimulus(program, period, RETENTION_WAKE)
    start = edges[0]
    stop = edges[-1] + slots(program[-1][0]) * period
    window = RETENTION_SETTLE - RETENTION_WINDOW
    lines += ["", "* " + "-" * 60, "*  Bench copy of the macro top with supply branches", "* " + "-" * 60,
              retention_macro(footer_gate)]
    lines += retention_top(stimulus, pins)
    lines += ["", "* " + "-" * 60, "*  Start state: stored words, periphery collapsed", "* " + "-" * 60,
              "* A DC solve of the stored state lands on the metastable state of every cell, so the",
              "* cells, VDDC and VSSC start as initial conditions at the lowest cell supply that the",
              "* array settles to at any corner (ss). The hot corners settle from there within the run.",
              "* The cold ones take 0.1 s, which this bench cannot reach, because ngspice's least step",
              "* is 1e-11 of the step limit and a limit long enough for 0.1 s stops the first step."]
    state, cells = retention_start(f"{RETENTION_VSSC:g}" if footer_gate == "VGOOD" else "0")
    lines += state
    lines += ["", "* " + "-" * 60, "*  Analysis", "* " + "-" * 60,
              "* The default truncation-error bound stays: with trtol 20 the wake-up at ff stopped on a",
              "* timestep too small.",
              ".option method=gear reltol=1e-4",
              f".tran 100p {seconds(stop)} 0 {seconds(RETENTION_STEP)} uic",
              ".save v(clk) v(rdy) i(vvdd) v(xmacro.vddp) v(xmacro.vssc) "
              + " ".join(f"v(q{bit})" for bit in range(BITS)) + " "
              + " ".join(f"v(xmacro.xarray.vddc{row})" for row in range(ROWS)) + " "
              + " ".join(f"v(xmacro.wl{row})" for row in range(ROWS)) + " "
              + " ".join(f"i(v.xmacro.vbr_{tag})" for tag in ("row", "slrow", "dummy", "array", "replica", "sleepp", "sleep", "footer")) + " "
              + " ".join(f"v({cell}q) v({cell}qb)" for _, _, cell, _ in cells), ""]
    lines += ["* " + "-" * 60, "*  Leakage in retention, whole macro and by domain", "* " + "-" * 60,
              f".meas tran leak avg i(vvdd) from={seconds(window)} to={seconds(RETENTION_SETTLE)}",
              f".meas tran leak_per_bit_na param='-leak / {ROWS * BITS} * 1e9'"]
    for name, _, expression in RETENTION_DOMAINS:
        lines.append(f".meas tran {name}_a avg par('{expression}') from={seconds(window)} to={seconds(RETENTION_SETTLE)}")
        lines.append(f".meas tran {name} param='{name}_a * 1e9'")
    lines.append(".meas tran rest_na param='-leak * 1e9 - " + " - ".join(name for name, _, _ in RETENTION_DOMAINS) + "'")
    lines.append(f".meas tran footer_a avg i(v.xmacro.vbr_footer) from={seconds(window)} to={seconds(RETENTION_SETTLE)}")
    lines.append(".meas tran footer_na param='footer_a * 1e9'")
    lines += ["", "* " + "-" * 60, "*  Settled levels and drift over the window", "* " + "-" * 60]
    window_us = RETENTION_WINDOW * 1e6
    drift = []
    for row in range(ROWS):
        lines.append(f".meas tran vddc{row}_v find v(xmacro.xarray.vddc{row}) at={seconds(RETENTION_SETTLE)}")
        lines.append(f".meas tran vddcs{row} find v(xmacro.xarray.vddc{row}) at={seconds(window)}")
        drift.append(f"abs(vddc{row}_v - vddcs{row})")
    lines.append(f".meas tran vddc_min_v param='{_min([f'vddc{row}_v' for row in range(ROWS)])}'")
    lines.append(f".meas tran vddc_drift_mv_per_us param='{_max(drift)} * 1e3 / {window_us:g}'")
    for node, name in (("xmacro.vssc", "vssc"), ("xmacro.vddp", "vddp")):
        lines.append(f".meas tran {name}_ret_v find v({node}) at={seconds(RETENTION_SETTLE)}")
        lines.append(f".meas tran {name}s find v({node}) at={seconds(window)}")
        lines.append(f".meas tran {name}_drift_mv_per_us param='abs({name}_ret_v - {name}s) * 1e3 / {window_us:g}'")
    lines.append(".meas tran cell_supply_min_v param='vddc_min_v - vssc_ret_v'")
    lines += ["", "* " + "-" * 60, "*  Cells that lost their data in retention", "* " + "-" * 60]
    lines += lost_cells(cells, RETENTION_SETTLE)
    lines += ["", "* " + "-" * 60, "*  Wake-up and read-back", "* " + "-" * 60,
              *(f".meas tran wlw{row} max v(xmacro.wl{row}) from={seconds(RETENTION_WAKE)} to={seconds(start)}" for row in range(ROWS)),
              f".meas tran wl_wake_max_v param='{_max([f'wlw{row}' for row in range(ROWS)])}'"]
    body, terms, *_ = checks(program, edges, period, "w", {row: stored_word(row) for row in range(ROWS)})
    lines += body
    lines.append(f".meas tran errors param='lost + {' + '.join(f'({term})' for term in terms)}'")
    lines += ["", ".end", ""]
    figures = ["leak_per_bit_na", *(name for name, _, _ in RETENTION_DOMAINS), "rest_na", "footer_na",
               "vddc_min_v", "vddc_drift_mv_per_us", "vssc_ret_v", "vssc_drift_mv_per_us", "vddp_ret_v",
               "vddp_drift_mv_per_us", "cell_supply_min_v", "lost", "wl_wake_max_v", "errors"]
    return Deck("\n".join(lines), figures, period)


# ------------------------------------------------------------------------------
#  Wake-up from a forced sequencer state
# ------------------------------------------------------------------------------

WAKE_FORCED_ROW = 10            # address held by the forced state, not the reset value 0
WAKE_FORCED_RET_FALL = 0.2e-9   # RET falls almost at once, so the reset gets no head start
WAKE_FORCED_RELEASE = 0.25      # forcing lets go at this share of VDD on VDDP, where the flops latch
WAKE_FORCED_READS = [0, 5, WAKE_FORCED_ROW, 15]
SEQUENCER_NETLIST = ROOT / "build" / "rtl" / "passim_sequencer.sp"

# Every flop of the sequencer starts in a write with the reset already released
WAKE_FORCED_STATE = {"sync_first": 1, "reset_n": 1, "busy": 1, "taken": 1, "write_q": 1, "write_strobe": 1,
                     "ASSIST": 1, "read_strobe": 0, "TMQ": 0, "read_ended": 0, "write_ended": 0}
WAKE_FORCED_STATE.update({f"AQ{bit}": bus(WAKE_FORCED_ROW, bit) for bit in range(4)})
WAKE_FORCED_STATE.update({f"DQ{bit}": 1 - bus(stored_word(WAKE_FORCED_ROW), bit) for bit in range(BITS)})

# Storage nodes of the kit flop sg13g2_dfrbp_1 for Q = 1: master net6 and net4, slave net5 and
# net2, output stage net1 (0 stands for the complement)
FLOP_NODES = {"net6": 0, "net4": 1, "net5": 1, "net2": 0, "net1": 0}


def sequencer_flops(netlist=SEQUENCER_NETLIST):
    """Every flop of the synthesized sequencer as (instance, Q net, Q_N net), and the port names."""
    if not netlist.exists():
        raise SystemExit(f"gen_benches: {netlist.relative_to(ROOT)} is missing; run make sequencer")
    text = netlist.read_text().replace("\n+", " ")
    ports = []
    flops = []
    for line in text.split("\n"):
        words = line.split()
        if words[:2] == [".subckt", "passim_sequencer"]:
            ports = words[2:]
        elif words and words[-1] == "sg13g2_dfrbp_1":
            flops.append((words[0].lower(), words[1], words[2]))
    return flops, ports


def wake_forced_bench():
    program = [("read", row, None) for row in WAKE_FORCED_READS]
    period = SLOW_CLOCK
    stimulus, pins, edges = program_stimulus(program, period, WAKE_FORCED_RET_FALL)
    stop = edges[-1] + slots(program[-1][0]) * period
    stored = {row: stored_word(row) for row in range(ROWS)}
    macro = retention_macro()
    branches = re.findall(r"^VBR_\w+ VDDP (VDDP_\w+) 0$", macro, re.M)
    lines = header("* Passim whole macro: wake-up from retention with the sequencer forced into a write")
    lines += ["", "* " + "-" * 60, "*  Bench copy of the macro top with supply branches", "* " + "-" * 60, macro]
    lines += retention_top(stimulus, pins)

    lines += ["", "* " + "-" * 60, "*  Start state: stored words, retention levels", "* " + "-" * 60]
    state, cells = retention_start(f"{RETENTION_VSSC:g}")
    lines += state

    flops, ports = sequencer_flops()
    missing = sorted({q for _, q, _ in flops} ^ set(WAKE_FORCED_STATE))
    if missing:
        raise SystemExit(f"gen_benches: forced state and sequencer flops differ in {', '.join(missing)}")
    lines += ["", "* " + "-" * 60, f"*  Sequencer forced into a write to row {WAKE_FORCED_ROW}, reset released",
              "* " + "-" * 60,
              "* An .ic on the flops does not hold. With uic the first step shares their charge with",
              "* every periphery node that starts at zero, which pulled VDDP from 0.3 to 0.1 V and the",
              "* forced nodes down by 0.2 to 0.4 V at tt. Switches hold every storage node at VDDP or VSS",
              "* instead, and open once VDDP passes vddp_release, so the flops and the reset are on",
              "* their own for the rest of the ramp.",
              f".param vddp_release='{WAKE_FORCED_RELEASE:g}*vdd'",
              ".model forcing sw vt=0 vh=5m ron=1k roff=1e12",
              "VRELEASE RELEASE VSS {vddp_release}"]
    supply = "xmacro.vddp_seq"
    if "vddp_seq" not in [branch.lower() for branch in branches]:
        raise SystemExit("gen_benches: no VDDP_SEQ branch in the bench copy of the macro top")

    def net(name):
        return f"xmacro.{name.lower()}" if name in ports else f"xmacro.xseq.{name.lower()}"

    for instance, q, qn in flops:
        value = WAKE_FORCED_STATE[q]
        nodes = [("Q", net(q), value), ("QN", net(qn), 1 - value)]
        nodes += [(node.upper(), f"xmacro.xseq.{instance}.{node}", value if sense else 1 - value)
                  for node, sense in FLOP_NODES.items()]
        for tag, node, level in nodes:
            lines.append(f"SF{instance.upper()}{tag:<5s} {node} {supply if level else 'VSS'} RELEASE {supply} forcing")

    probes = ["v(xmacro.wr)", "v(xmacro.wrd)", "v(xmacro.assist)", "v(xmacro.rd)", "v(xmacro.vgood)",
              "v(xmacro.hold)", "v(xmacro.xseq.reset_n)", "v(xmacro.xseq.busy)",
              *(f"v(xmacro.aq{bit})" for bit in range(4))]
    lines += ["", "* " + "-" * 60, "*  Analysis", "* " + "-" * 60,
              "* The default truncation-error bound, as in the retention bench",
              ".option method=gear reltol=1e-4",
              f".tran 100p {seconds(stop)} 0 100p uic",
              ".save v(clk) v(rdy) v(xmacro.vddp) v(xmacro.vssc) " + " ".join(probes) + " "
              + " ".join(f"v(q{bit})" for bit in range(BITS)) + " "
              + " ".join(f"v(xmacro.wl{row}) v(xmacro.rl{row})" for row in range(ROWS)) + " "
              + " ".join(f"v({cell}q) v({cell}qb)" for _, _, cell, _ in cells), ""]

    start = edges[0]
    lines += ["* " + "-" * 60, "*  Word lines, read lines and write enable before the first access", "* " + "-" * 60]
    for row in range(ROWS):
        lines.append(f".meas tran wlw{row} max v(xmacro.wl{row}) from=0 to={seconds(start)}")
        lines.append(f".meas tran rlw{row} max v(xmacro.rl{row}) from=0 to={seconds(start)}")
    lines += [f".meas tran wl_wake_max_v param='{_max([f'wlw{row}' for row in range(ROWS)])}'",
              f".meas tran rl_wake_max_v param='{_max([f'rlw{row}' for row in range(ROWS)])}'",
              f".meas tran wr_wake_max_v max v(xmacro.wr) from=0 to={seconds(start)}",
              f".meas tran wrd_wake_max_v max v(xmacro.wrd) from=0 to={seconds(start)}",
              f".meas tran assist_wake_max_v max v(xmacro.assist) from=0 to={seconds(start)}"]

    lines += ["", "* " + "-" * 60, "*  Reset, clamps and supply", "* " + "-" * 60,
              ".meas tran twrclear when v(xmacro.wr)='0.1*vdd' fall=last",
              ".meas tran wr_clear_ns param='twrclear * 1e9'",
              ".meas tran vddp_at_wr_clear_v find v(xmacro.vddp) when v(xmacro.wr)='0.1*vdd' fall=last",
              ".meas tran tvddp when v(xmacro.vddp)='0.9*vdd' rise=1",
              ".meas tran vddp_90_ns param='tvddp * 1e9'",
              ".meas tran tvgood when v(xmacro.vgood)='vdd/2' rise=1",
              ".meas tran vgood_ns param='tvgood * 1e9'",
              ".meas tran treset when v(xmacro.xseq.reset_n)='vdd/2' rise=last",
              ".meas tran reset_release_ns param='treset * 1e9'"]

    lines += ["", "* " + "-" * 60, "*  Cells changed by the wake-up, at the first access edge", "* " + "-" * 60]
    lines += lost_cells(cells, start)

    lines += ["", "* " + "-" * 60, "*  Read-back", "* " + "-" * 60]
    body, terms, *_ = checks(program, edges, period, "w", stored)
    lines += body
    lines.append(f".meas tran errors param='lost + {' + '.join(f'({term})' for term in terms)}'")
    lines += ["", ".end", ""]
    return "\n".join(lines)


TM_STORED = {0: 0x5555, 1: 0xAAAA, 2: 0x5555, 3: 0xAAAA}
# Checkerboard down the shifted column (bit 0): rows 0 and 2 hold 1, rows 1 and 3 hold 0.
# The reference reads run unshifted and set the shift from their least split. Each follows
# the same read as its counted normal read does, so the two see the same split: the settling
# read of row 3 leads the reference read of row 0 as the last reference read leads the first
# counted one.
TM_SETTLE = [("read", 3, None)]
TM_REFERENCE = [("read", row, None) for row in TM_STORED]
TM_COUNTED = [("read", row, None) for row in TM_STORED] + [("read_tm", row, None) for row in TM_STORED]
TM_PROGRAM = TM_SETTLE + TM_REFERENCE + TM_COUNTED


def shifted_copies():
    """Bench-only copies of the array and the macro top, with passim_column_shifted as column 0."""
    import gen_netlists
    array = gen_netlists.array().replace("passim_array", "passim_array_shifted")
    array = array.replace("VDD VDDP VSS passim_column\nXCOL1", "VDD VDDP VSS passim_column_shifted\nXCOL1", 1)
    macro = gen_netlists.macro().replace("passim_macro", "passim_macro_shifted").replace(" passim_array", " passim_array_shifted")
    text = "\n".join(["* " + "-" * 60, "*  Bench-only copies: column 0 is the shifted column", "* " + "-" * 60,
                      strip(array), strip(macro)])
    if "passim_column_shifted\nXCOL1" not in text:
        raise SystemExit("gen_benches: column 0 of the array copy was not replaced")
    return text


def strip(text):
    """A netlist without its banner and comment lines."""
    return "\n".join(line for line in text.split("\n") if line.strip() and not line.startswith("*")) + "\n"


def extreme(name, values, least=True):
    """Control lines that set name to the least (or greatest) of the value expressions."""
    lines = [f"let {name} = {values[0]}"]
    for value in values[1:]:
        lines += [f"if {value} {'<' if least else '>'} {name}", f"  let {name} = {value}", "end"]
    return lines


def tm_proof_bench(share, point=TYPICAL):
    program = TM_PROGRAM
    period = bench_clock(point)
    stimulus, pins, edges = program_stimulus(program, period)
    stop = edges[-1] + slots(program[-1][0]) * period
    lines = banner("* Passim test-mode proof: a shifted sense amplifier passes normal reads and fails TM",
                   "scripts/gen_benches.py")
    lines.append(f"* Bench clock {period * 1e9:g} ns, set for {point.process}, {point.vdd:g} V, {point.temp:g} C")
    lines += ["* benches/tm_proof.py runs this deck. It includes the corner's models, the netlist of the",
              "* blocks with the extracted column, any kit gates that the netlist lacks and its copy of",
              "* the extracted column as passim_column_shifted, whose BL input devices take their gate",
              "* through VSHIFT, in place of the next line.",
              TM_CELLS, ".csparam vdd={vdd}", ""]
    lines += [shifted_copies()]
    lines += drivers(pins) + macro_instance("passim_macro_shifted") + stimulus_sources(stimulus, pins)

    lines += ["", "* " + "-" * 60, "*  Stored checkerboard", "* " + "-" * 60,
              "* The words start as initial conditions while the supply ramps with RET high, which",
              "* saves four writes."]
    lines += stored_cells("xmacro.xarray", f"{STORED_LEVEL:g}*vdd", "0*vdd", TM_STORED)[0]

    column = "xmacro.xarray"
    amplifier = f"{column}.xcol0"
    # Split of column 0 at SE in each read, and the read-back of the counted reads (bit 0).
    # The gain is how far the input gates separate beyond the split at SE, in the read's own
    # direction, by the time the isolation is half way off.
    first = len(TM_SETTLE)
    counted = first + len(TM_REFERENCE)
    splits, control, gains, normal_terms, tm_terms = {}, [], [], [], []
    for index, ((kind, row, _), edge) in enumerate(zip(program, edges)):
        if index < first:
            continue
        splits[index] = (f"split_r{index} find split when v(xmacro.se)=$&half rise=1 td={seconds(edge)}")
        if index < counted:
            continue
        end = edge + period - SAMPLE_AHEAD
        high = bus(TM_STORED[row], 0)
        control += [f"meas tran gate_r{index} find gate when v({amplifier}.{ISOLATION})=$&half rise=1 "
                    f"td={seconds(edge)}",
                    f"meas tran col0r{index} find v(q0) at={seconds(end)}"]
        gains.append(f"(gate_r{index} - split_r{index})" if high else f"(split_r{index} - gate_r{index})")
        term = f"(col0r{index} {'lt' if high else 'gt'} vdd/2)"
        (tm_terms if kind == "read_tm" else normal_terms).append(term)
    reference = [index for index in splits if index < counted]
    measured = [index for index in splits if index >= counted]
    normal = [index for index in measured if program[index][0] == "read"]
    pause = edges[counted] - SAMPLE_AHEAD
    lines += ["", "* " + "-" * 60, "*  Analysis: reference reads, the shift, then the counted reads", "* " + "-" * 60,
              *WHOLE_MACRO_OPTIONS,
              f".save v(clk) v(rdy) v(q0) v(xmacro.se) v({column}.bl0) v({column}.blb0) v({amplifier}.{GATE})"
              f" v({amplifier}.{BAR_GATE}) v({amplifier}.{ISOLATION})",
              ".control",
              "* The run pauses after the reference reads, whose least split at SE sets the shift; a",
              "* source altered in a paused run takes effect on resume, a model parameter does not.",
              f"stop when time = {seconds(pause)}",
              f"tran 100p {seconds(stop)} uic",
              f"let split = v({column}.bl0) - v({column}.blb0)",
              "let half = vdd / 2",
              *(f"meas tran {splits[index]}" for index in reference),
              *extreme("reference_split", [f"abs(split_r{index})" for index in reference]),
              f"let shift = {share} * reference_split",
              f"alter v.{column}.xcol0.vshift dc = $&shift",
              "resume",
              f"let split = v({column}.bl0) - v({column}.blb0)",
              f"let gate = v({amplifier}.{GATE}) - v({amplifier}.{BAR_GATE})",
              *(f"meas tran {splits[index]}" for index in measured),
              *extreme("counted_split", [f"abs(split_r{index})" for index in normal]),
              *control,
              *extreme("gate_gain", gains, least=False),
              f"let normal_errors = {' + '.join(normal_terms)}",
              f"let tm_errors = {' + '.join(tm_terms)}",
              "let split_mv = counted_split * 1e3",
              "let reference_split_mv = reference_split * 1e3",
              "let shift_mv = shift * 1e3",
              "let shift_share_pct = 100 * shift / counted_split",
              "let gate_gain_mv = gate_gain * 1e3",
              'echo "split_mv = $&split_mv"',
              'echo "reference_split_mv = $&reference_split_mv"',
              'echo "shift_mv = $&shift_mv"',
              'echo "shift_share_pct = $&shift_share_pct"',
              'echo "gate_gain_mv = $&gate_gain_mv"',
              'echo "normal_errors = $&normal_errors"',
              'echo "tm_errors = $&tm_errors"',
              "rusage totalcputime",
              ".endc", "", ".end", ""]
    return "\n".join(lines)


def _min(names):
    if len(names) == 1:
        return names[0]
    return f"min({names[0]}, {_min(names[1:])})"


def _max(names):
    if len(names) == 1:
        return names[0]
    return f"max({names[0]}, {_max(names[1:])})"


# Whole-macro decks that benches/whole_macro.py runs at the sign-off's point, by bench name
WHOLE_MACRO = {**{name: functools.partial(macro_bench, name) for name in MACRO_DECKS},
               **{name: functools.partial(handshake_bench, name) for name in HANDSHAKE_DECKS},
               "retention": retention_bench}


def main():
    decks = {f"{name}.sp": bench(TYPICAL).text for name, bench in WHOLE_MACRO.items()}
    decks["wake_forced.sp"] = wake_forced_bench()
    decks["tm_proof.sp"] = tm_proof_bench(TM_SHIFT_SHARE)
    for name, text in decks.items():
        path = ROOT / "benches" / name
        path.write_text(text)
        print(f"wrote {path.relative_to(ROOT)}", file=sys.stderr)


if __name__ == "__main__":
    main()
