#!/usr/bin/env python3
# ==============================================================================
#  draw_column.py - gdstk layout of the passim_column cell
# ==============================================================================
"""Draw passim_column: 16 bit cells, precharge, write driver, sense amplifier and output latch."""

import argparse
import pathlib
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
ROWS = 16

# ------------------------------------------------------------------------------
#  Layers
# ------------------------------------------------------------------------------

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)

# ------------------------------------------------------------------------------
#  Pitches and sizes in nm
# ------------------------------------------------------------------------------

COLUMN = 560        # one contact or gate column; two 0.3 um Metal2 straps with 0.26 um between
CONTACT = 160
PAD = 300           # Activ or GatPoly around one contact
METAL = 310         # Metal1 around one contact or Via1
STRAP = 300         # Metal2 and Metal4 lines hold a via with 55 nm all round
VIA = 190
TRACK = 420         # Metal3 track pitch in a field
TRACK_WIDTH = 200   # a via at a crossing is enclosed 5 nm across the track
LINE = 600          # Metal4 line pitch
ROW_GAP = 700       # NMOS Activ to PMOS Activ, across the well edge
WELL_MARGIN = 350   # NWell beyond PMOS Activ
TIE_TRACK = 520     # tie centre to the nearest track
ROW_TRACK = 650     # row edge to the nearest track
WELL_GAP = 3000     # Activ to Activ across two wells of different nets
BLOCK_GAP = 400     # well edge to the substrate tie of the next block

# ------------------------------------------------------------------------------
#  Blocks
# ------------------------------------------------------------------------------

# A device is (name, drain, gate, source, finger width, length, fingers), in nm.
# A series stack names its gates and lengths in tuples, left to right. Rows
# list devices from left to right, a number for free columns. The PMOS row is
# split into wells, each with its body net. Fields list their Metal3 tracks
# from the row outwards, None for a free track. A PMOS named in align stands
# over its NMOS, terminal on terminal for the net named.


PRECHARGE = {
    "name": "precharge",
    "nmos": [],
    "pmos": [
        ("VDD", [
            ("MPRE1", "VDD", "PRE_N", "BL", 600, 300, 1),
            ("MEQ", "BLB", "PRE_N", "BL", 1000, 130, 1),
            ("MPRE2", "BLB", "PRE_N", "VDD", 600, 300, 1),
        ]),
    ],
    "nfield": [],
    "pfield": ["BL", "BLB", None, "PRE_N", "VDD"],
}

WRITEDRIVER = {
    "name": "writedriver",
    "nmos": [
        ("MWR1", "BL", "WR", "NBL", 1250, 130, 4),
        ("MWR2", "BLB", "WR", "NBLB", 1250, 130, 4),
        ("MDA1", "NBL", "DN", "VSS", 1250, 130, 4),
        ("MDA2", "NBLB", "D", "VSS", 1250, 130, 4),
        ("MDINVN", "DN", "D", "VSS", 740, 130, 1),
    ],
    "pmos": [
        ("VDDP", [
            ("MDINVP", "DN", "D", "VDDP", 1120, 130, 1),
        ]),
    ],
    "nfield": ["BL", "BLB", None, "NBL", "NBLB", "DN", "D", "WR", "VSS"],
    "pfield": ["DN", "D", "VDDP"],
    "align": {"MDINVP": ("MDINVN", "DN")},
}

# The input and latch pairs are split into two halves each and placed
# A B B A, so that each pair shares one centroid along the row.
SENSEAMP = {
    "name": "senseamp",
    "nmos": [
        ("MIN1A", "X1", "BLG", "TAIL", 2000, 500, 1),
        ("MIN2A", "X2", "BLBG", "TAIL", 2000, 500, 1),
        ("MIN2B", "X2", "BLBG", "TAIL", 2000, 500, 1),
        ("MIN1B", "X1", "BLG", "TAIL", 2000, 500, 1),
        4,
        ("MTAILI", "TAIL", "SE", "VSS", 300, 130, 1),
        ("MTAILR", "TAIL", "SEDLY", "VSS", 2000, 130, 1),
        ("MISN1", "SEISN", "SE", "VSS", 2000, 130, 1),
        ("MISN2", "SEISO", "SEISN", "VSS", 300, 130, 1),
        ("MDLYN1", "SEDN", "SE", "VSS", 150, 1500, 1),
        ("MDLYN2", "SEDLY", "SEDN", "VSS", 150, 130, 1),
        ("MLN1A", "OUTBL", "OUTBLB", "X1", 2000, 500, 1),
        ("MLN2A", "OUTBLB", "OUTBL", "X2", 2000, 500, 1),
        ("MLN2B", "OUTBLB", "OUTBL", "X2", 2000, 500, 1),
        ("MLN1B", "OUTBL", "OUTBLB", "X1", 2000, 500, 1),
    ],
    "pmos": [
        ("BL", [
            ("MISO1", "BLG", "SEISO", "BL", 500, 130, 1),
        ]),
        ("BLB", [
            ("MISO2", "BLB", "SEISO", "BLBG", 500, 130, 1),
        ]),
        ("VDDP", [
            ("MISP1", "SEISN", "SE", "VDDP", 300, 130, 1),
            ("MISP2", "SEISO", "SEISN", "VDDP", 1000, 130, 1),
            ("MDLYP1", "SEDN", "SE", "VDDP", 300, 130, 1),
            ("MDLYP2", "SEDLY", "SEDN", "VDDP", 300, 130, 1),
            ("MLP1A", "OUTBL", "OUTBLB", "VDDP", 500, 500, 1),
            ("MLP2A", "OUTBLB", "OUTBL", "VDDP", 500, 500, 1),
            ("MLP2B", "OUTBLB", "OUTBL", "VDDP", 500, 500, 1),
            ("MLP1B", "OUTBL", "OUTBLB", "VDDP", 500, 500, 1),
            ("MRO1", "OUTBL", "SE", "VDDP", 500, 130, 1),
            ("MRO2", "OUTBLB", "SE", "VDDP", 500, 130, 1),
            ("MRX1", "X1", "SE", "VDDP", 500, 130, 1),
            ("MRX2", "X2", "SE", "VDDP", 500, 130, 1),
        ]),
    ],
    "nfield": ["SEISN", "SEDN", "SEDLY", None, "OUTBL", "OUTBLB", None, "X1", None, "BLG", None, "BLBG", None, "X2",
               None, "TAIL", "SE", "VSS"],
    # SEISO runs between BLBG and BLG, so that its edge couples equally into
    # both floating gates once the isolation is off. The free track keeps
    # SE off VDDP.
    "pfield": ["OUTBLB", "OUTBL", None, "X2", None, "BLBG", "SEISO", "BLG", None, "X1", None, "SE", None, "VDDP", "BL",
               "BLB"],
    "align": {
        "MISP1": ("MISN1", "SEISN"), "MISP2": ("MISN2", "SEISO"),
        "MDLYP1": ("MDLYN1", "SEDN"), "MDLYP2": ("MDLYN2", "SEDLY"),
        "MLP1A": ("MLN1A", "OUTBL"), "MLP2A": ("MLN2A", "OUTBLB"),
        "MLP2B": ("MLN2B", "OUTBLB"), "MLP1B": ("MLN1B", "OUTBL"),
    },
}

# Inverters, NOR gates and the Q buffer are drawn at the sizes of inv_2, nor2_2 and buf_2
OUTLATCH = {
    "name": "outlatch",
    "nmos": [
        ("MINVSN", "SET", "OUTBL", "VSS", 740, 130, 2),
        ("MINVRN", "RESET", "OUTBLB", "VSS", 740, 130, 2),
        ("MSETN0", "QSET", "RESET", "VSS", 740, 130, 2),
        ("MSETN1", "QSET", "QRESET", "VSS", 740, 130, 2),
        ("MRESETN0", "QRESET", "SET", "VSS", 740, 130, 2),
        ("MRESETN1", "QRESET", "QSET", "VSS", 740, 130, 2),
        ("MBUFN0", "QBUF", "QSET", "VSS", 640, 130, 1),
        ("MBUFN1", "Q", "QBUF", "VSS", 740, 130, 2),
    ],
    "pmos": [
        ("VDDP", [
            ("MINVSP", "SET", "OUTBL", "VDDP", 1120, 130, 2),
            ("MINVRP", "RESET", "OUTBLB", "VDDP", 1120, 130, 2),
            ("MSETP0", "NSET", "RESET", "VDDP", 1120, 130, 2),
            ("MSETP1", "QSET", "QRESET", "NSET", 1120, 130, 2),
            ("MRESETP0", "NRESET", "SET", "VDDP", 1120, 130, 2),
            ("MRESETP1", "QRESET", "QSET", "NRESET", 1120, 130, 2),
            ("MBUFP0", "QBUF", "QSET", "VDDP", 1000, 130, 1),
            ("MBUFP1", "Q", "QBUF", "VDDP", 1120, 130, 2),
        ]),
    ],
    "nfield": ["OUTBL", "OUTBLB", None, "SET", "RESET", None, "QSET", "QRESET", None, "QBUF", "Q", "VSS"],
    "pfield": ["OUTBLB", "OUTBL", None, "RESET", "SET", None, "QRESET", "QSET", None, "QBUF", "Q", "NSET", "NRESET",
               "VDDP"],
    "align": {
        "MINVSP": ("MINVSN", "SET"), "MINVRP": ("MINVRN", "RESET"),
        "MSETP0": ("MSETN0", "RESET"), "MSETP1": ("MSETN1", "QSET"),
        "MRESETP0": ("MRESETN0", "SET"), "MRESETP1": ("MRESETN1", "QRESET"),
        "MBUFP0": ("MBUFN0", "QBUF"), "MBUFP1": ("MBUFN1", "Q"),
    },
}

# Metal4 lines between blocks. The bitlines run on Metal5, two dielectrics
# above the Metal3 lines that they cross in every cell.
SPINE = ["BL", "BLB", "VSSC", "VSS", "VDDP", "OUTBL", "OUTBLB"]
BITLINES = {"BL", "BLB"}
LEFT = 1200

# Nets of a pair get tracks of one length and like neighbours. With a shared
# neighbour on one side only, the outputs coupled unequally to SE, VDDP, X1
# and X2, and the drawn amplifier had a systematic offset of 23 mV.
PAIRS = {"OUTBL": "OUTBLB", "BLG": "BLBG", "X1": "X2", "SET": "RESET", "QSET": "QRESET"}
PAIRS.update({second: first for first, second in PAIRS.items()})

PORTS = (["BL", "BLB"] + [f"{name}{row}" for name in ("WL", "RL", "SL", "VDDC") for row in range(ROWS)]
         + ["PRE_N", "D", "WR", "SE", "Q", "VSSC", "VDD", "VDDP", "VSS"])



# ------------------------------------------------------------------------------
#  Shapes
# ------------------------------------------------------------------------------

class Drawing:
    """Shapes in nm on a gdstk cell; with no cell, a dry run that only places."""

    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        for value in (x0, y0, x1, y1):
            assert value % 5 == 0, f"off the 5 nm grid: {value}"
        if self.cell is None:
            return
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer[0], texttype=layer[1]))


def contacts_along(start, stop):
    """Contact centres on a column or row from start to stop, 0.34 um apart."""
    count = max(1, (stop - start - CONTACT) // (CONTACT + 180) + 1)
    first = (start + stop) // 2 - (count - 1) * (CONTACT + 180) // 2
    return [first + index * (CONTACT + 180) for index in range(count)]


def gate_step(length):
    return max(COLUMN, -(-(length // 2 + 300) // 5) * 5)


def gates_of(device):
    """(net, length, step) of each gate from left to right. A stack names its gates and lengths in tuples."""
    _, _, gate, _, _, length, fingers = device
    if isinstance(gate, tuple):
        return [(net, size, gate_step(size)) for net, size in zip(gate, length)]
    return [(gate, length, gate_step(length))] * fingers


def reach(device):
    """Activ beyond the row edge: the channel, or the contact landings of a narrow one."""
    width = device[4]
    return max(width, width // 2 + PAD // 2)


def device_span(device):
    return sum(2 * step for *_, step in gates_of(device))


def draw_device(drawing, device, x0, baseline, side):
    """One MOS or series stack with its row edge at baseline; side -1 puts the gates and the
    field below. Returns the terminals as (x, y of Via1, net)."""
    name, drain, gate, source, width, _, _ = device
    stack = isinstance(gate, tuple)
    columns, gates = [x0], []
    for net, length, step in gates_of(device):
        gates.append((columns[-1] + step, net, length))
        columns.append(columns[-1] + 2 * step)
    near, far = (baseline, baseline + width) if side < 0 else (baseline - width, baseline)
    centre = (near + far) // 2

    # Activ, with a contact landing on each end of a narrow channel
    drawing.box(ACTIV, columns[0] - PAD // 2, near, columns[-1] + PAD // 2, far)
    contacted = [columns[0], columns[-1]] if stack else columns
    if width < PAD:
        for x in contacted:
            drawing.box(ACTIV, x - PAD // 2, centre - PAD // 2, x + PAD // 2, centre + PAD // 2)

    # Source and drain columns; a stack's inner nodes stay uncontacted
    terminals = []
    low, high = (near, far) if width >= PAD else (centre - PAD // 2, centre + PAD // 2)
    for x in contacted:
        index = columns.index(x)
        spots = contacts_along(low + 70, high - 70)
        for y in spots:
            drawing.square(CONT, x, y, CONTACT)
        bottom, top = spots[0] - CONTACT // 2 - 75, spots[-1] + CONTACT // 2 + 75
        drawing.box(METAL1, x - METAL // 2, bottom, x + METAL - METAL // 2, top)
        via = bottom + 155 if side < 0 else top - 155
        drawing.square(VIA1, x, via, VIA)
        if stack:
            net = source if index == 0 else drain
        else:
            net = source if index % 2 == 0 else drain
        terminals.append((x, via, net))

    # Gates, each with its own contact on the field side
    for x, net, length in gates:
        half = max(length // 2, PAD // 2)
        if side < 0:
            drawing.box(GATPOLY, x - length // 2, near - 100, x + length - length // 2, far + 180)
            drawing.box(GATPOLY, x - half, near - 400, x + half, near - 100)
            pad = near - 250
        else:
            drawing.box(GATPOLY, x - length // 2, near - 180, x + length - length // 2, far + 100)
            drawing.box(GATPOLY, x - half, far + 100, x + half, far + 400)
            pad = far + 250
        drawing.square(CONT, x, pad, CONTACT)
        drawing.square(METAL1, x, pad, METAL)
        drawing.square(VIA1, x, pad, VIA)
        terminals.append((x, pad, net))
    return terminals


def draw_tie(drawing, x0, x1, y, well):
    """A tie strip from x0 to x1 with its lower edge at y: P+ to the substrate, or N+ in a well."""
    drawing.box(ACTIV, x0, y, x1, y + PAD)
    if not well:
        drawing.box(PSD, x0 - 100, y - 100, x1 + 100, y + PAD + 100)
    for x in contacts_along(x0 + 100, x1 - 100):
        drawing.square(CONT, x, y + PAD // 2, CONTACT)
    drawing.box(METAL1, x0, y + PAD // 2 - METAL // 2, x1, y + PAD // 2 + METAL - METAL // 2)


# ------------------------------------------------------------------------------
#  Block
# ------------------------------------------------------------------------------

class Block:
    """A block drawn from its bottom edge at y: substrate tie, NMOS field, NMOS row,
    PMOS row, PMOS field, well ties. Each terminal climbs a Metal2 strap to its track."""

    def __init__(self, drawing, spec, y, left):
        self.drawing, self.spec, self.left = drawing, spec, left
        self.tracks = {}          # (field, net): y
        self.loose = []           # terminals with no track in their field, joined across the rows
        self.reach = {}           # (field, net): [x, ...]
        self.right = left
        self.bottom = y
        nmos, pmos = spec["nmos"], spec["pmos"]

        # Vertical plan
        if nmos:
            self.ntie = y
            first = y + PAD // 2 + TIE_TRACK
            for index, net in enumerate(reversed(spec["nfield"])):
                if net:
                    self.tracks["n", net] = first + index * TRACK
            self.nbase = first + (len(spec["nfield"]) - 1) * TRACK + ROW_TRACK
            ntop = self.nbase + max(reach(device) for device in nmos if not isinstance(device, int))
            pbottom = ntop + ROW_GAP
        else:
            pbottom = y + WELL_MARGIN
        self.pbase = pbottom + max(reach(device) for _, devices in pmos for device in devices)
        first = self.pbase + ROW_TRACK
        for index, net in enumerate(spec["pfield"]):
            if net:
                self.tracks["p", net] = first + index * TRACK
        self.ptie = first + (len(spec["pfield"]) - 1) * TRACK + TIE_TRACK - PAD // 2
        self.top = self.ptie + PAD + 250

        # NMOS row and its substrate tie
        terminals = {}
        if nmos:
            x = left + COLUMN
            for device in nmos:
                if isinstance(device, int):
                    x += device * COLUMN
                    continue
                x += COLUMN
                terminals[device[0]] = draw_device(drawing, device, x, self.nbase, -1)
                for terminal in terminals[device[0]]:
                    self.strap("n", *terminal)
                x += device_span(device)
            draw_tie(drawing, left, x + COLUMN, self.ntie, well=False)
            if "VSS" in spec["nfield"]:
                drawing.square(VIA1, left + COLUMN // 2, self.ntie + PAD // 2, VIA)
                self.strap("n", left + COLUMN // 2, self.ntie + PAD // 2, "VSS")
            self.right = max(self.right, x + COLUMN)

        # PMOS row, one well for each body net
        align = spec.get("align", {})
        x = left
        for body, devices in pmos:
            start = x
            x += COLUMN
            for device in devices:
                x += COLUMN
                if device[0] in align:
                    partner, net = align[device[0]]
                    target = next(spot for spot, _, name in terminals[partner] if name == net)
                    offset = next(spot for spot, _, name in draw_device(Drawing(None), device, 0, 0, +1) if name == net)
                    assert target - offset >= x, f"{device[0]} cannot stand over {partner}"
                    x = target - offset
                terminals[device[0]] = draw_device(drawing, device, x, self.pbase, +1)
                for terminal in terminals[device[0]]:
                    self.strap("p", *terminal)
                x += device_span(device)
            draw_tie(drawing, start, x + COLUMN, self.ptie, well=True)
            drawing.square(VIA1, start + COLUMN // 2, self.ptie + PAD // 2, VIA)
            self.strap("p", start + COLUMN // 2, self.ptie + PAD // 2, body)
            drawing.box(PSD, start + 2 * COLUMN - PAD // 2 - 300, pbottom - 300, x + PAD // 2 + 300, self.pbase + 300)
            drawing.box(NWELL, start - WELL_MARGIN, pbottom - WELL_MARGIN, x + COLUMN + WELL_MARGIN, self.top)
            x += COLUMN + WELL_GAP
            self.right = max(self.right, x - WELL_GAP)

        # Aligned pairs join their common nets with a Metal2 strap across both rows
        self.through, joined = set(), set()
        for upper, (lower, _) in align.items():
            for spot, low, net in terminals[lower]:
                for other, high, name in terminals[upper]:
                    if (other, name) == (spot, net):
                        drawing.box(METAL2, spot - STRAP // 2, low - STRAP // 2, spot + STRAP // 2, high + STRAP // 2)
                        self.through.add(net)
                        joined.add((spot, net))
        for field, spot, net in self.loose:
            assert (spot, net) in joined, f"{spec['name']}: {net} at {spot} has no track in the {field} field"

    def strap(self, field, x, y, net):
        if (field, net) not in self.tracks:
            self.loose.append((field, x, net))
            return
        track = self.tracks[field, net]
        low, high = min(y, track), max(y, track)
        self.drawing.box(METAL2, x - STRAP // 2, low - STRAP // 2, x + STRAP // 2, high + STRAP // 2)
        self.drawing.square(VIA2, x, track, VIA)
        self.reach.setdefault((field, net), []).append(x)

    def nets(self):
        return {net for _, net in self.tracks}

    def fields_of(self, net):
        return [field for field, name in self.tracks if name == net]


# ------------------------------------------------------------------------------
#  Bit cell
# ------------------------------------------------------------------------------

# The cell is drawn by hand, in nm from its centre line and lower edge. Three
# rows run across it, the read stacks, the access and pull-down devices, and
# the pull-ups in the cell's own well. The word, read, source and supply lines
# cross it on Metal3, and BL, BLB, VSSC and VSS drop onto pads between them.
CELL_PITCH = 2800
READ_ROW, MAIN_ROW, PMOS_ROW = 550, 1390, 2310
SL_LINE, RL_LINE, PAD_ROW, VDDC_LINE, WL_LINE = -70, 350, 1390, 1880, 2310
RL_GATE = 170
BITLINE_PAD = 1240      # bitline pads between the read and supply lines
BITLINE = 2230          # BL and BLB contacts either side of the centre
WELL_TIE = 2900
SUBSTRATE_TIE = 3680
NWELL_TOP = 2770
ARRAY = 5780            # BL and BLB lines between the bitline terminals of the periphery
CELL_SPINE = {"BL": -BITLINE, "BLB": BITLINE, "VSSC": 0, "VSS": SUBSTRATE_TIE}
# Via3 of the cell supply from Metal3 to Metal4: 0.77 um left of the BL climb, whose Metal4
# took 0.07 fF from each supply at 0.27 um, and 0.26 um right of the VSS spine, so that the
# supply crosses BL and BLB alike on Metal3
VDDC_VIAS = (-3300, SUBSTRATE_TIE + 560)


class Cell:
    """One bit cell with its centre at x and lower edge at y."""

    def __init__(self, drawing, row, x, y):
        self.drawing, self.row, self.x, self.y = drawing, row, x, y
        self.lines = {f"RL{row}": y + RL_LINE, f"SL{row}": y + SL_LINE,
                      f"VDDC{row}": y + VDDC_LINE, f"WL{row}": y + WL_LINE}
        self.pads = {net: (x + offset, y + (BITLINE_PAD if net in BITLINES else PAD_ROW))
                     for net, offset in CELL_SPINE.items()}
        self.top = y + CELL_PITCH
        self.draw()

    def box(self, layer, x0, y0, x1, y1):
        self.drawing.box(layer, self.x + x0, self.y + y0, self.x + x1, self.y + y1)

    def both(self, layer, x0, y0, x1, y1):
        """A shape and its mirror image across the centre line."""
        self.box(layer, x0, y0, x1, y1)
        self.box(layer, -x1, y0, -x0, y1)

    def cut(self, layer, x, y):
        size = CONTACT if layer == CONT else VIA
        self.drawing.square(layer, self.x + x, self.y + y, size)

    def stack(self, x, y, top):
        """Via1 to Via2, or on to Via3 with a Metal3 pad; Metal1 below is drawn by the caller."""
        self.cut(VIA1, x, y)
        self.box(METAL2, x - 260, y - 140, x + 260, y + 140)
        self.cut(VIA2, x, y)
        if top:
            self.box(METAL3, x - 280, y - 130, x + 280, y + 130)
            self.cut(VIA3, x, y)

    def draw(self):
        # Read row: BL, RL, QB 1.4 um, SL, Q 1.4 um, RL, BLB
        self.box(ACTIV, -2380, READ_ROW - 75, 2380, READ_ROW + 75)
        for x in (-BITLINE, 0, BITLINE):
            self.box(ACTIV, x - 150, READ_ROW - 150, x + 150, READ_ROW + 150)
            self.cut(CONT, x, READ_ROW)
        self.both(GATPOLY, -2005, 170, -1875, 805)
        self.both(GATPOLY, -1625, 295, -225, 805)

        # Main row: BL, WL, Q, QB, VSSC, Q, QB, WL, BLB
        self.box(ACTIV, -2380, MAIN_ROW - 150, 2380, MAIN_ROW + 150)
        for x in (-BITLINE, -1720, 0, 1720, BITLINE):
            self.cut(CONT, x, MAIN_ROW)
        self.both(GATPOLY, -2040, 1060, -1910, 2160)
        self.both(GATPOLY, -1530, 700, -1400, 1980)

        # Pull-up row in the cell's own well, and its tie
        self.box(ACTIV, -1600, PMOS_ROW - 75, 1600, PMOS_ROW + 75)
        for x in (-1450, 0, 1450):
            self.box(ACTIV, x - 150, PMOS_ROW - 150, x + 150, PMOS_ROW + 150)
            self.cut(CONT, x, PMOS_ROW)
        self.box(GATPOLY, -1225, 1720, -225, 2870)
        self.box(GATPOLY, 225, 1720, 1225, 2565)
        self.both(GATPOLY, -1530, 1720, -225, 1980)
        self.box(PSD, -1780, 1935, 1780, 2685)
        self.box(ACTIV, WELL_TIE - 150, PMOS_ROW - 220, WELL_TIE + 150, PMOS_ROW + 220)
        self.cut(CONT, WELL_TIE, PMOS_ROW)
        self.box(NWELL, -1910, 1850, WELL_TIE + 390, NWELL_TOP)

        # Substrate tie beside the cell
        self.box(ACTIV, SUBSTRATE_TIE - 150, 400, SUBSTRATE_TIE + 150, 1540)
        self.box(PSD, SUBSTRATE_TIE - 250, 300, SUBSTRATE_TIE + 250, 1640)
        for y in contacts_along(470, 1470):
            self.cut(CONT, SUBSTRATE_TIE, y)
        self.box(METAL1, SUBSTRATE_TIE - 145, 400, SUBSTRATE_TIE + 145, 1540)
        self.stack(SUBSTRATE_TIE, PAD_ROW, True)

        # Gate contacts: RL below the read row, WL beside the pull-ups, Q between the
        # NMOS rows and QB above the pull-ups
        self.both(GATPOLY, -2140, 20, -1840, 320)
        self.both(GATPOLY, -2350, 2160, -1910, 2460)
        self.box(GATPOLY, 1325, 700, 1625, 1120)
        for x, y in ((-1990, RL_GATE), (1990, RL_GATE), (-2200, WL_LINE), (2200, WL_LINE), (1475, 970), (-725, 2720)):
            self.cut(CONT, x, y)

        # Word and read lines
        self.both(METAL1, -2135, -45, -1845, 275)
        self.both(METAL1, -2345, 2150, -2055, 2470)
        self.both(METAL2, -2095, RL_GATE - 145, -1700, RL_LINE + 145)
        for x in (-1990, 1990):
            self.cut(VIA1, x, RL_GATE)
            self.cut(VIA2, x, RL_LINE)
        for x in (-2200, 2200):
            self.stack(x, WL_LINE, False)

        # Bitlines, both rows joined on Metal1
        self.both(METAL1, -2360, 470, -2100, 630)
        self.both(METAL1, -2310, 470, -2150, 1520)
        self.both(METAL1, -2375, BITLINE_PAD - 105, -2085, BITLINE_PAD + 105)
        for x in (-BITLINE, BITLINE):
            self.stack(x, BITLINE_PAD, True)

        # Source line, cell ground and cell supply
        self.box(METAL1, -145, 390, 145, 710)
        self.cut(VIA1, 0, READ_ROW)
        self.box(METAL2, -100, SL_LINE - 145, 100, READ_ROW + 145)
        self.cut(VIA2, 0, SL_LINE)
        self.box(METAL1, -145, 1230, 145, 1550)
        self.stack(0, PAD_ROW, True)
        self.box(METAL1, -145, 1775, 145, 2440)
        self.stack(0, VDDC_LINE, False)
        self.box(METAL1, WELL_TIE - 145, 1775, WELL_TIE + 145, 2440)
        self.stack(WELL_TIE, VDDC_LINE, False)

        # Storage nodes. Q runs between the NMOS rows to the read gate, QB over the
        # pull-ups to their gate, so that the two never cross.
        self.box(METAL1, -1800, 890, -1640, 2390)
        self.box(METAL1, -1800, 2230, -1320, 2390)
        self.box(METAL1, -1800, 890, 1605, 1050)
        self.box(METAL1, 1640, 1260, 1800, 2390)
        self.box(METAL1, 1320, 2230, 1800, 2390)
        self.box(METAL1, 1370, 2230, 1530, 2800)
        self.box(METAL1, -855, 2640, 1530, 2800)


# ------------------------------------------------------------------------------
#  Column
# ------------------------------------------------------------------------------

def middle(block, net):
    """A block's own line for a net stands over the middle of its terminals, on the 5 nm grid."""
    xs = sorted(x for field in block.fields_of(net) for x in block.reach[field, net])
    return xs[len(xs) // 2] // 5 * 5


def draw(library_name="passim_column"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(library_name)
    drawing = Drawing(cell)

    # Blocks from the bottom: output latch, sense amplifier, write driver, cells, precharge
    blocks, y = [], 0
    for spec in (OUTLATCH, SENSEAMP, WRITEDRIVER):
        block = Block(drawing, spec, y, LEFT)
        blocks.append(block)
        y = block.top + BLOCK_GAP
    cells = []
    for row in range(ROWS):
        cells.append(Cell(drawing, row, ARRAY, y))
        y = cells[-1].top
    y = cells[-1].y + NWELL_TOP + 1900   # PWell of 1.8 um between wells of different nets
    blocks.append(Block(drawing, PRECHARGE, y, LEFT))
    devices_right = max(block.right for block in blocks)

    # Spine lines. BL and BLB stand over the cells' bitline contacts, the cell
    # ground over their pull-down sources and VSS over their substrate ties.
    spine_x = {net: ARRAY + offset for net, offset in CELL_SPINE.items()}
    spine_x["VDDP"] = devices_right + LINE

    # The amplifier outputs run side by side over the middle of their terminals
    # in both blocks, so that their loads stay small and alike.
    outputs = sorted(x for block in blocks for (field, net), xs in block.reach.items()
                     if net in ("OUTBL", "OUTBLB") for x in xs)
    x = outputs[len(outputs) // 2] // 5 * 5 - LINE // 2
    while any(abs(x + shift - other) < LINE for shift in (0, LINE) for other in spine_x.values()):
        x += 5
    spine_x["OUTBL"], spine_x["OUTBLB"] = x, x + LINE

    # Height of each spine line, so that a block's own lines keep clear only of
    # the spine lines beside them
    heights = {}
    for net in SPINE:
        ys = [y for block in blocks for (_, name), y in block.tracks.items() if name == net]
        ys += [cell.pads[net][1] for cell in cells if net in cell.pads]
        heights[net] = (min(ys), max(ys))

    def free(x, low, high, taken, least):
        return not any(abs(x - other) < max(clear, least) and low < top + LINE and high > bottom - LINE
                       for other, clear, bottom, top in taken)

    # Each block's own nets that join its two fields, each line over the middle
    # of its terminals with a free line to the next
    lines = {net: [] for net in SPINE}
    local = []
    for block in blocks:
        own = [net for net in block.nets() if net not in SPINE and net not in block.through and len(block.fields_of(net)) > 1]
        taken = [(spine_x[net], LINE, *heights[net]) for net in SPINE]

        # Pairs first, with two free lines on either side. The amplifier inputs
        # keep one free line between them, as each loads its bitline.
        for first, second, pitch in (("X1", "X2", LINE), ("BLBG", "BLG", 2 * LINE)):
            if first in own and second in own:
                xs = sorted(x for net in (first, second) for field in block.fields_of(net) for x in block.reach[field, net])
                ys = [block.tracks[field, net] for net in (first, second) for field in block.fields_of(net)]
                x = xs[len(xs) // 2] // 5 * 5 - pitch // 2
                while not all(free(x + shift, min(ys), max(ys), taken, 3 * LINE) for shift in (0, pitch)):
                    x += 5
                for shift, net in enumerate((first, second)):
                    taken.append((x + shift * pitch, 3 * LINE, min(ys), max(ys)))
                    local.append((block, net, x + shift * pitch))
                    own.remove(net)

        for wanted, net in sorted((middle(block, net), net) for net in own):
            ys = [block.tracks[field, net] for field in block.fields_of(net)]
            x = wanted
            while not free(x, min(ys), max(ys), taken, 2 * LINE):
                x += 5
            taken.append((x, 2 * LINE, min(ys), max(ys)))
            local.append((block, net, x))
    width = max([max(spine_x.values()) + LINE] + [x + LINE for *_, x in local])

    def join(block, net, x, field):
        y = block.tracks[field, net]
        drawing.square(VIA3, x, y, VIA)
        if net in BITLINES:
            climb(x, y)
        block.reach.setdefault((field, net), []).append(x)
        return y

    def climb(x, y):
        drawing.box(METAL4, x - STRAP // 2, y - 245, x + STRAP // 2, y + 245)
        drawing.square(VIA4, x, y, VIA)

    for block in blocks:
        for field, net in block.tracks:
            if net in SPINE:
                lines[net].append(join(block, net, spine_x[net], field))

    for cell in cells:
        for net, (x, y) in cell.pads.items():
            if net in BITLINES:
                climb(x, y)
            lines[net].append(y)

    for net, ys in lines.items():
        if ys:
            layer, half = (METAL5, 100) if net in BITLINES else (METAL4, STRAP // 2)
            drawing.box(layer, spine_x[net] - half, min(ys) - STRAP // 2, spine_x[net] + half, max(ys) + STRAP // 2)
    for block, net, x in local:
        ys = [join(block, net, x, field) for field in block.fields_of(net)]
        drawing.box(METAL4, x - STRAP // 2, min(ys) - STRAP // 2, x + STRAP // 2, max(ys) + STRAP // 2)

    # Metal3 tracks from the first to the last via. The two tracks of a pair
    # span the same length, so that they load alike.
    labelled = set()
    for block in blocks:
        for (field, net), y in block.tracks.items():
            xs = block.reach.get((field, net), [])
            assert xs, f"{block.spec['name']}: track {net} in the {field} field reaches nothing"
            twin = PAIRS.get(net)
            xs = xs + block.reach.get((field, twin), [])
            x0, x1 = min(xs) - STRAP, max(max(xs) + STRAP, min(xs) + 450)
            drawing.box(METAL3, x0, y - TRACK_WIDTH // 2, x1, y + TRACK_WIDTH // 2)
            if net in PORTS and net not in labelled:
                drawing.label(METAL3, net, min(xs), y)
                labelled.add(net)
    # Word, read and source lines run the full width on Metal3, to abut the next column. The
    # cell supply takes Metal3 only across the cell and Metal4 at the height of the pad row on
    # either side, away from WL: run beside WL the full width, it took 7.5 fF from WL, three
    # quarters of its wiring, and a rising word line lifted it above VDD in every write.
    for cell in cells:
        for net, y in cell.lines.items():
            if net.startswith("VDDC"):
                x0, x1 = ARRAY + VDDC_VIAS[0], ARRAY + VDDC_VIAS[1]
                low = cell.y + PAD_ROW
                drawing.box(METAL3, x0 - STRAP // 2, y - TRACK_WIDTH // 2, x1 + STRAP // 2, y + TRACK_WIDTH // 2)
                for x in (x0, x1):
                    drawing.square(VIA3, x, y, VIA)
                    drawing.box(METAL4, x - STRAP // 2, low - STRAP // 2, x + STRAP // 2, y + STRAP // 2)
                drawing.box(METAL4, 0, low - STRAP // 2, x0 + STRAP // 2, low + STRAP // 2)
                drawing.box(METAL4, x1 - STRAP // 2, low - STRAP // 2, width, low + STRAP // 2)
                drawing.label(METAL4, net, STRAP // 2, low)
            else:
                drawing.box(METAL3, 0, y - TRACK_WIDTH // 2, width, y + TRACK_WIDTH // 2)
                drawing.label(METAL3, net, STRAP // 2, y)
            labelled.add(net)
    drawing.label(METAL3, "VSSC", *cells[0].pads["VSSC"])
    labelled.add("VSSC")
    missing = set(PORTS) - labelled
    assert not missing, f"ports with no track: {sorted(missing)}"
    return library


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=str(ROOT / "build" / "gds" / "passim_column.gds"))
    arguments = parser.parse_args()
    library = draw()
    output = pathlib.Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
