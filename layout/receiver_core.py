# ----------------------------------------------------------------------------
# receiver_core.py  --  drawn cells of the pyrecv receiver core
# ----------------------------------------------------------------------------
import argparse
import os
import sys

import klayout.db as db

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "MIM":       (36, 0),
    "PolyRes":   (128, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
}
PIN, LABEL = 2, 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

# ----------------------------------------------------------------------------
# Drawing helpers, all in um
# ----------------------------------------------------------------------------
class Sketch:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.devices = {}

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pin(self, layer, text, x1, y1, x2, y2):
        number = LAYERS[layer][0]
        self.cell.shapes(self.layout.layer(number, PIN)).insert(db.DBox(x1, y1, x2, y2))
        self.cell.shapes(self.layout.layer(number, LABEL)).insert(db.DText(text, (x1 + x2) / 2, (y1 + y2) / 2))

    def place(self, pcell, x, y, rotation=0, **params):
        """Kit PCell at (x, y), turned by rotation quarter turns. Returns its transformed shapes by layer."""
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.devices:
            self.devices[key] = self.layout.create_cell(pcell, "SG13_dev", params)
        device = self.devices[key]
        where = db.DTrans(rotation, False, x, y)
        self.cell.insert(db.DCellInstArray(device.cell_index(), where))
        return lambda layer: sorted({
            (box.left, box.bottom, box.right, box.top)
            for box in (found.shape().dbbox().transformed(db.DCplxTrans(where) * found.dtrans())
                        for found in device.begin_shapes_rec(self.layout.layer(*LAYERS[layer])))})

    def stack(self, x, y, bottom, top, height=0.5):
        """Vias from metal bottom to metal top at (x, y), on pads 0.29 wide and height tall."""
        first, last = METALS.index(bottom), METALS.index(top)
        for metal in METALS[first:last + 1]:
            self.box(metal, x - 0.145, y - height / 2, x + 0.145, y + height / 2)
        for cut in CUTS[first:last]:
            self.box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def gate_contact(self, x, y):
        """Poly pad, contact and Metal1 pad centred on (x, y)."""
        self.box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box("Metal1", x - 0.15, y - 0.17, x + 0.15, y + 0.17)


# ----------------------------------------------------------------------------
# Trim array
# ----------------------------------------------------------------------------
# Capacitor row
UNIT        = 1.2     # MIM side
PLATE       = 0.6     # Metal5 margin round each MIM (MIM.c)
UNIT_GAP    = 1.44    # MIM to MIM where the top plates are joined
DUMMY_GAP   = 1.72    # MIM to MIM across a TopMetal1 gap (TM1.b)
TOP_OVER    = 0.22    # TopMetal1 beyond the MIM, for a 1.64 um strip (TM1.a)
ROW_ORDER   = ["dummy", 2, 1, 2, 0, 2, 1, 2, "dummy"]
LINE_Y      = {2: 0.3, 1: 1.2, 0: 2.1}   # Metal4 bit lines above the plate edge

# Switches, one column a bit
COLUMNS     = [2, 1, 0]
FINGERS     = {0: (1, 0.5), 1: (1, 1.0), 2: (2, 1.0)}   # fingers, width of each
COLUMN_GAP  = 0.4     # NWell to the next pair (NW.d)
NMOS_GAP    = 0.35    # pair to XIN
PMOS_STEP   = 1.43    # XIN to XIP, with the well edge between (NW.c, NW.d)
PAIR_Y      = 1.3     # bottom of every diffusion
TRIM_Y      = 0.88    # gate contacts below the diffusions
GATE_BUS_Y  = 2.66    # TB route above the tallest pair, its 0.34 um Metal1 0.22 um below the VDD rail (M1.e)
VDD_Y       = 3.05
HEIGHT      = 3.75
CAP_Y       = HEIGHT - 2 * PLATE - UNIT


def draw_trim_array(layout):
    sketch = Sketch(layout, "trim_array")
    box = sketch.box

    # Unit positions along the row
    lefts, x = [], 1.44
    for n, use in enumerate(ROW_ORDER):
        lefts.append(x)
        following = ROW_ORDER[n + 1] if n + 1 < len(ROW_ORDER) else None
        x += UNIT + (DUMMY_GAP if "dummy" in (use, following) else UNIT_GAP)
    width = lefts[-1] + UNIT + 1.44
    mim_bottom, mim_top = CAP_Y + PLATE, CAP_Y + PLATE + UNIT

    # Capacitor units from the kit's PCell
    for left in lefts:
        sketch.place("cmim", left, mim_bottom, w="1.2u", l="1.2u")

    # Top plate A over the active units
    active = [left for left, use in zip(lefts, ROW_ORDER) if use != "dummy"]
    box("TopMetal1", active[0] - 0.03, mim_bottom - TOP_OVER, active[-1] + UNIT + 0.03, mim_top + TOP_OVER)
    sketch.pin("TopMetal1", "A", active[3], mim_bottom, active[3] + UNIT, mim_top)

    # Dummy units tied to VSS
    for left, outward in ((lefts[0], -1), (lefts[-1], 1)):
        edge = left if outward < 0 else left + UNIT
        inner = left + UNIT + 0.03 if outward < 0 else left - 0.03
        via = edge + outward * 0.6
        box("TopMetal1", inner, mim_bottom - TOP_OVER, via + outward * (0.42 + 0.42), mim_top + TOP_OVER)
        box("TopVia1", via, mim_bottom + 0.39, via + outward * 0.42, mim_top - 0.39)
        box("Metal5", edge, CAP_Y, via + outward * 0.52, HEIGHT)
        strap = via + outward * 0.52
        box("Metal5", strap, 0.0, strap - outward * 0.68, CAP_Y)
        sketch.stack(strap - outward * 0.34, 0.25, "Metal1", "Metal5", 0.5)

    # Rails and substrate tie
    box("Metal1", 0.0, 0.0, width, 0.5)
    box("Activ", 0.2, 0.1, width - 0.2, 0.4)
    box("pSD", 0.17, 0.07, width - 0.17, 0.43)
    contacts(sketch, 0.4, width - 0.4, 0.17)
    box("Metal1", 0.0, VDD_Y, width, VDD_Y + 0.5)
    sketch.pin("Metal1", "VSS", 0.0, 0.0, 1.0, 0.5)
    sketch.pin("Metal1", "VDD", 0.0, VDD_Y, 1.0, VDD_Y + 0.5)

    # Switch columns, centred under the row
    spans, x = [], 0.0
    for bit in COLUMNS:
        spans.append(x)
        x += column_width(bit) + COLUMN_GAP
    start = (width - (x - COLUMN_GAP)) / 2
    drops, rx = {}, []
    for bit, offset in zip(COLUMNS, spans):
        drops[bit], taps = draw_switches(sketch, start + offset, bit)
        rx += taps

    # RX bus on Metal3
    box("Metal3", min(rx) - 0.13, 0.1, max(rx) + 0.13, 0.4)
    sketch.pin("Metal3", "RX", min(rx) - 0.13, 0.1, min(rx) + 0.37, 0.4)

    # Bit lines under the plates
    for bit, offset in LINE_Y.items():
        centres = [left + UNIT / 2 for left, use in zip(lefts, ROW_ORDER) if use == bit]
        y = CAP_Y + offset
        ends = centres + drops[bit]
        box("Metal4", min(ends) - 0.15, y - 0.15, max(ends) + 0.15, y + 0.15)
        for centre in centres:
            box("Via4", centre - 0.095, y - 0.095, centre + 0.095, y + 0.095)
    return sketch.cell


def pair_width(bit):
    return 0.81 + 0.51 * (2 * FINGERS[bit][0] - 1)


def column_width(bit):
    return pair_width(bit) + NMOS_GAP + PMOS_STEP + 1.12


def draw_switches(sketch, x, bit):
    """Switch pair XSR/XSG on one diffusion, folded for bit 2, and the inverter XIN/XIP beside it.
    Returns the x of the T and RX strips."""
    box = sketch.box
    fingers, w = FINGERS[bit]
    y, middle, size = PAIR_Y, PAIR_Y + w / 2, f"{w:g}u"
    gates = 2 * fingers
    strips = [x + 0.15 + 0.51 * n for n in range(gates + 1)]

    # Switch pair, folded for bit 2
    for n in range(gates):
        sketch.place("nmos", x + 0.51 * n, y, w=size, l="0.13u", ng=1)
    nets = ["RX", "T", "VSS", "T", "RX"][:gates + 1]
    line = CAP_Y + LINE_Y[bit]
    for strip, net in zip(strips, nets):
        if net == "VSS":
            box("Metal1", strip - 0.08, 0.5, strip + 0.08, y + 0.1)
            continue
        sketch.stack(strip, middle, "Metal1", "Metal3", min(w, 0.5))
    drops = [strip for strip, net in zip(strips, nets) if net == "T"]
    taps = [strip for strip, net in zip(strips, nets) if net == "RX"]

    # RX down to the bus, T up to its bit line
    for tap in taps:
        box("Metal3", tap - 0.13, 0.1, tap + 0.13, middle + 0.1)
    for drop in drops:
        box("Metal3", drop - 0.13, min(middle, line) - 0.145, drop + 0.13, max(middle, line) + 0.145)
        box("Via3", drop - 0.095, line - 0.095, drop + 0.095, line + 0.095)
        box("Metal4", drop - 0.15, line - 0.15, drop + 0.15, line + 0.15)

    # TRIM and TB gates, below and above the pair
    trim_gates = [x + 0.405 + 0.51 * n for n in range(gates) if n % 4 in (0, 3)]
    tb_gates = [x + 0.405 + 0.51 * n for n in range(gates) if n % 4 in (1, 2)]
    for gate in trim_gates:
        box("GatPoly", gate - 0.065, TRIM_Y, gate + 0.065, y)
        sketch.gate_contact(gate, TRIM_Y)
        box("Via1", gate - 0.095, TRIM_Y - 0.095, gate + 0.095, TRIM_Y + 0.095)
    for gate in tb_gates:
        box("GatPoly", gate - 0.065, y + w, gate + 0.065, GATE_BUS_Y)
        sketch.gate_contact(gate, GATE_BUS_Y)
    box("Metal2", trim_gates[0] - 0.15, 0.0, trim_gates[0] + 0.15, TRIM_Y + 0.17)
    sketch.pin("Metal2", f"TRIM{bit}", trim_gates[0] - 0.15, 0.0, trim_gates[0] + 0.15, 0.5)

    # Inverter beside the pair
    # XIP is mirrored, with its output facing XIN, and the TB route ends before its VDD strip.
    nmos = x + pair_width(bit) + NMOS_GAP
    pmos = nmos + PMOS_STEP
    sketch.place("nmos", nmos, y, w="0.3u", l="0.13u", ng=1)
    sketch.place("pmos", pmos, y, w="0.6u", l="0.13u", ng=1)

    # The XIN gate contact is set to the right, clear of the source strip that runs down to VSS.
    side_gate(sketch, nmos, y, TRIM_Y)
    box("Via1", nmos + 0.475, TRIM_Y - 0.095, nmos + 0.665, TRIM_Y + 0.095)
    box("GatPoly", pmos + 0.34, TRIM_Y, pmos + 0.47, y)
    sketch.gate_contact(pmos + 0.405, TRIM_Y)
    box("Via1", pmos + 0.31, TRIM_Y - 0.095, pmos + 0.5, TRIM_Y + 0.095)
    box("Metal2", trim_gates[0] - 0.15, TRIM_Y - 0.17, pmos + 0.555, TRIM_Y + 0.17)

    # TB from the inverter outputs to the XSG gates
    box("Metal1", nmos + 0.58, y, nmos + 0.74, GATE_BUS_Y)
    box("Metal1", pmos + 0.07, y, pmos + 0.23, GATE_BUS_Y)
    box("Metal1", tb_gates[0] - 0.15, GATE_BUS_Y - 0.17, pmos + 0.23, GATE_BUS_Y + 0.17)

    # Inverter supplies and well tie
    box("Metal1", nmos + 0.07, 0.5, nmos + 0.23, y + 0.3)
    box("Metal1", pmos + 0.58, y, pmos + 0.74, VDD_Y)
    box("NWell", pmos - 0.31, y - 0.31, pmos + 1.12, HEIGHT)
    box("Activ", pmos - 0.05, VDD_Y + 0.1, pmos + 0.86, VDD_Y + 0.4)
    for n in range(2):
        box("Cont", pmos + 0.1 + 0.45 * n, VDD_Y + 0.17, pmos + 0.26 + 0.45 * n, VDD_Y + 0.33)
    return drops, taps


# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------
# Rows, bottom up. Each device is (finger width, length, strip nets, gate net),
# None marking the inner node of a series stack. A row's gates go to the
# channel on the side named, its sources and drains to the other one, so that
# facing rows share their output tracks.
BIAS_ROWS = [
    # MN2X
    ("nmos", "up", [(2, 1, ["NRX", "DX"] * 8 + ["NRX"], "NGX")]),
    # MNDX1 and MNDX2, half of each per row
    ("nmos", "down", [(1, 1, ["VSS", "NDX", "VBNX", "NDX"] * 4 + ["VSS"], "VBNX")]),
    ("nmos", "up", [(1, 1, ["VSS", "NDX", "VBNX", "NDX"] * 4 + ["VSS"], "VBNX")]),
    # Boost copy switches
    # MOD, MS1X, MSP and MSN are drawn as fingers of 1 um, which LVS merges into one device each.
    ("nmos", "down", [(1, 0.13, ["VSS", "NGX"] * 8 + ["VSS"], "NGX"),      # MN1X
                      (1, 0.13, ["DX", "VBPX"] * 2 + ["DX"], "OFFB"),      # MOD
                      (1, 0.5, ["VBPX", "VSS", "VBPX"], "X"),              # MS1X
                      (1, 0.13, ["VBPX", "VBP"] * 2, "BOOST"),             # MSP
                      (1, 0.13, ["VBN", "VBNX"] * 2, "BOOST")]),           # MSN
    # Reference pair, VBN stack and kick
    ("nmos", "up", [(1, 0.13, ["NG", "VSS"], "NG"),                        # MN1
                    (2, 1, ["VBP", "NR"], "NG"),                           # MN2
                    (1, 1, ["VBN", None, "VSS"], "VBN"),                   # MND1, MND2
                    (1, 0.5, ["VBP", "VSS"], "X"),                         # MS1
                    (2, 1, ["X", "VSS"], "NG"),                            # MS2
                    (0.3, 2, ["T", "VSS"], "VBN"),                         # MT
                    (0.15, 2, ["NGX", "VSS"], "OFF"),                      # MOG
                    (0.15, 2, ["VBNX", "VSS"], "OFF")]),                   # MON
    # Timer inverters
    # MI5N and MI7N are drawn as two fingers of 0.5 um, which LVS merges. The
    # devices on VBN sit between the slow gates BOOST and BOOSTB, because A3
    # beside MI4S coupled a 13 mV step onto VBN.
    ("nmos", "down", [(0.3, 0.13, ["A1", "VSS"], "T"),                     # MI1N
                      (0.3, 0.13, ["A2", "VSS"], "A1"),                    # MI2N
                      (0.3, 0.13, ["A3", "VSS"], "A2"),                    # MI3N
                      (0.3, 0.13, ["BOOST", "BS"], "A3"),                  # MI4N
                      (0.5, 0.13, ["BOOSTB", "VSS", "BOOSTB"], "BOOST"),   # MI5N
                      (0.15, 1, ["VSS", "BS"], "VBN"),                     # MI4S
                      (0.15, 1, ["OS", "VSS"], "VBN"),                     # MI6S
                      (0.3, 0.13, ["OS", "OFFB"], "BOOSTB"),               # MI6N
                      (0.5, 0.13, ["OFF", "VSS", "OFF"], "OFFB")]),        # MI7N
    ("pmos", "up", [(0.3, 0.13, ["A1", "VDD"], "T"),                       # MI1P
                    (0.3, 0.13, ["A2", "VDD"], "A1"),                      # MI2P
                    (0.3, 0.13, ["A3", "VDD"], "A2"),                      # MI3P
                    (0.3, 0.13, ["BOOST", "VDD"], "A3"),                   # MI4P
                    (0.15, 6, ["BOOSTB", "VDD"], "BOOST"),                 # MI5P
                    (0.3, 0.13, ["OFFB", "VDD"], "BOOSTB"),                # MI6P
                    (0.15, 2, ["OFF", "VDD"], "OFFB"),                     # MI7P
                    (0.3, 0.13, ["VBPX", "VDD"], "OFFB")]),                # MOP
    # PMOS mirror stacks and MPCX
    ("pmos", "down", [(1, 1, ["NG", None, "VDD", None, "VBP"], "VBP"),     # MPA1, MPA2, MPB2, MPB1
                      (1, 1, ["VDD", None, "VBN"], "VBP"),                 # MPC2, MPC1
                      (1, 1, ["VDD", "VBNX"] * 4 + ["VDD"], "VBPX")]),     # MPCX
    # MPAX and MPBX
    ("pmos", "up", [(1, 1, ["VDD", "NGX"] * 4 + ["VDD", "VBPX"] * 4 + ["VDD"], "VBPX")]),
    # MS3
    ("pmos", "down", [(0.15, 20, ["X", "VDD"], "VSS")]),
]

# Reference resistors, straight segments in series from the left end
#                 width  length  count  indent  ends
RESISTORS = [    (2.0,   13.25,  2,     0.6,    ("NRX", "VSS")),
                 (0.5,   22.0,   5,     1.6,    ("NR", "VSS"))]
SEGMENT_PITCH = 0.2     # poly to poly, salicide blocks merged
RESISTOR_GAP  = 0.65    # added between RREFX and RREF (Sal.d, pSD.b)

# Rows and channels
MATCHED_ROWS = {5, 8}   # MN1 and MN2, the PMOS mirror stacks
TRACK        = 0.47     # Metal3 track pitch
DEVICE_GAP   = 0.4
TAP_WIDTH    = 1.0
TAP_GAP      = 0.6
GATE_OFFSET  = 0.65     # gate contacts beyond the diffusion
GATE_SIDE    = 1.3      # diffusion to the nearest track on the gate side
STRIP_SIDE   = 0.5      # diffusion to the nearest track on the other side

# Tracks of a channel. The lines take the lowest tracks, and no net with a
# fast edge after power-up may run beside them. A timer or copy net beside a
# line coupled up to 3.6 fF onto it, and the charge decays only with the
# 13 ns time constant of the line diodes. BOOST falls over 15 to 50 ns.
LINES     = {"VBP", "VBN"}
QUIET     = {"VSS", "VDD", "NG", "NR", "PA", "PB", "PC", "ND", "X", "BOOST"}
NEIGHBOUR = 1.0     # overlap margin between a line and a switching net one track apart


def track_free(used, number, left, end, net):
    """Whether the net's span fits on the track, clear of switching nets beside a line."""
    def overlaps(offset, margin, nets):
        track = number + offset
        return 0 <= track < len(used) and any(
            other in nets and left - margin < other_end and other_left < end + margin
            for other_left, other_end, other in used[track])
    placed = {other for track in used for _, _, other in track}
    if overlaps(0, 0.29 + 0.21, placed):
        return False
    if net in LINES:
        beside = placed - LINES - QUIET
    elif net not in QUIET:
        beside = LINES
    else:
        return True
    return not (overlaps(-1, NEIGHBOUR, beside) or overlaps(1, NEIGHBOUR, beside))

# Metal5 columns over the rows, for nets in more than one channel
COLUMN_STEP  = 0.25     # grid of column positions
COLUMN_SPACE = 0.5      # centre to centre, columns and Metal4 landings
PORTS        = ["VBN", "VBP", "VDD", "VSS"]

# Timer and kick capacitors side by side over the resistors, top plates on VDD
CAPACITORS   = [("X", 3.5), ("T", 6.0)]     # bottom plate net, side


def draw_bias(layout):
    sketch = Sketch(layout, "bias")
    box = sketch.box

    # Resistors, tall enough for the plates above them
    channels = [[] for _ in range(len(BIAS_ROWS) + 1)]     # landings (x, y, net, layer, row)
    top = max(draw_resistors(sketch, channels[0]), max(side for _, side in CAPACITORS) + 1.3)

    # Rows, each in a cell of its own
    # The short rows are spread to the length of the longest, which leaves room for columns.
    # The rows of the reference pair and the mirrors keep their devices close.
    scratch = db.Layout()
    scratch.dbu = layout.dbu
    natural = [draw_row(Sketch(scratch, f"row{k}"), kind, side, devices, DEVICE_GAP)["right"]
               for k, (kind, side, devices) in enumerate(BIAS_ROWS)]
    rows = []
    for k, (kind, side, devices) in enumerate(BIAS_ROWS, start=1):
        gap = DEVICE_GAP + int((max(natural) - natural[k - 1]) / max(len(devices) - 1, 1) * 100) / 100
        gap = DEVICE_GAP if k in MATCHED_ROWS else gap
        row = draw_row(Sketch(layout, f"bias_row{k}"), kind, side, devices, gap)
        strips, gates = (k, k - 1) if side == "down" else (k - 1, k)
        channels[strips] += [landing + (k,) for landing in row["strips"]]
        channels[gates] += [landing + (k,) for landing in row["gates"]]
        rows.append(row)
    right = max([row["right"] for row in rows] + [landing[0] + 0.5 for landing in channels[0]])

    # Columns, one between each pair of channels a net uses, near the middle of its
    # landings there and clear of the Metal4 landings of other nets. A plate is
    # centred on the column of its net, and VDD keeps clear of the plates.
    spread = {}
    for k, channel in enumerate(channels):
        for landing in channel:
            spread.setdefault(landing[2], set()).add(k)
    sides = dict(CAPACITORS)
    for net in list(sides) + ["VDD"]:
        spread[net] |= {0}
    segments = [(net, low, high) for net, used in spread.items()
                for low, high in zip(sorted(used), sorted(used)[1:])]
    segments.sort(key=lambda segment: (-sides.get(segment[0], 0) if segment[1] == 0 else 0,
                                       segment[0] != "VDD" or segment[1] != 0, segment[1] - segment[2]))
    columns, plates = [], {}
    for net, low, high in segments:
        landings = sorted(landing[0] for k in (low, high) for landing in channels[k] if landing[2] == net)
        blocked = [landing[:3:2] for k in (low, high) for landing in channels[k] if landing[3] == "Metal4"]
        blocked += [(x, other) for other, x, start, stop in columns if start <= high and low <= stop]
        slots = [n * COLUMN_STEP for n in range(-8, int(right / COLUMN_STEP) + 8)]
        half = sides.get(net, 0) / 2 + 0.6
        if net in sides and low == 0:
            slots = [x for x in slots if half <= x <= right - half and
                     all(x + half + 0.5 <= left or x - half - 0.5 >= end for left, end in plates.values())]
        elif net == "VDD" and low == 0:
            slots = [x for x in slots if all(x < left - 0.52 or x > end + 0.52 for left, end in plates.values())]
        free = [x for x in slots if all(abs(x - other) >= COLUMN_SPACE or abs(x - other) < 1e-6 and owner == net
                                        for other, owner in blocked)]
        x = min(free, key=lambda x: abs(x - landings[len(landings) // 2]))
        columns.append((net, x, low, high))
        if net in sides and low == 0:
            plates[net] = (x - half, x + half)

    # Tracks, packed left to right so that nets which do not overlap share one
    tracks = []
    for k, channel in enumerate(channels):
        spans = []
        for net in sorted({landing[2] for landing in channel}):
            xs = [landing[0] for landing in channel if landing[2] == net]
            xs += [x for other, x, low, high in columns if other == net and k in (low, high)]
            middle = (min(xs) + max(xs)) / 2
            spans.append((min(min(xs), middle - 0.15), max(max(xs), middle + 0.15), net))
        used, track_of = [], {}
        for left, end, net in sorted(spans, key=lambda span: (span[2] not in LINES, span[0])):
            number = 0
            while not track_free(used, number, left, end, net):
                number += 1
            used += [[] for _ in range(number + 1 - len(used))]
            used[number].append((left, end, net))
            track_of[net] = (number, left, end)
        tracks.append((len(used), track_of))

    # Heights, bottom up
    base = top + STRIP_SIDE
    for k, row in enumerate(rows, start=1):
        count = tracks[k - 1][0]
        below, above = (GATE_SIDE, STRIP_SIDE) if row["side"] == "down" else (STRIP_SIDE, GATE_SIDE)
        row["y"] = base + TRACK * (count - 1) + below if count else base - STRIP_SIDE + below
        row["base"] = base
        base = row["y"] + row["height"] + above
        sketch.cell.insert(db.DCellInstArray(row["cell"].cell_index(), db.DTrans(0, row["y"])))
    bases = [top + STRIP_SIDE] + [row["base"] for row in rows[1:]] + [base]
    wells = [row for row in rows if row["kind"] == "pmos"]
    box("NWell", -0.31, wells[0]["y"] - 0.31, max(row["right"] for row in rows) + 0.31,
        wells[-1]["y"] + wells[-1]["height"] + 0.31)

    # Tracks, landings and vias, with a Metal4 pad where a column meets its track
    reach = {}
    for k, channel in enumerate(channels):
        for net, (number, left, end) in tracks[k][1].items():
            track = bases[k] + TRACK * number
            box("Metal3", left - 0.145, track - 0.13, end + 0.145, track + 0.13)
            for x, y, owner, layer, *row in channel:
                if owner != net:
                    continue
                y += rows[row[0] - 1]["y"] if row else 0.0
                box(layer, x - 0.145, min(y, track - 0.145), x + 0.145, max(y, track + 0.145))
                cut = "Via2" if layer == "Metal2" else "Via3"
                box(cut, x - 0.095, track - 0.095, x + 0.095, track + 0.095)
            for x in {x for other, x, low, high in columns if other == net and k in (low, high)}:
                box("Metal4", x - 0.145, track - 0.25, x + 0.145, track + 0.25)
                box("Via3", x - 0.095, track - 0.095, x + 0.095, track + 0.095)
                box("Via4", x - 0.095, track - 0.095, x + 0.095, track + 0.095)
            reach[net, k] = track

    # Capacitors at the bottom
    for net, side in CAPACITORS:
        sketch.place("cmim", plates[net][0] + 0.6, 0.6, w=f"{side:g}u", l=f"{side:g}u")
        reach[net, 0] = 0.6 + side / 2

    # Top plates to the VDD column
    via = 0.6 + min(side for _, side in CAPACITORS) / 2
    vdd = [x for net, x, low, high in columns if net == "VDD" and low == 0][0]
    box("Metal5", vdd - 0.31, via - 0.31, vdd + 0.31, via + 0.31)
    box("TopVia1", vdd - 0.21, via - 0.21, vdd + 0.21, via + 0.21)
    ends = [sum(plates[net]) / 2 for net, _ in CAPACITORS] + [vdd - 0.63, vdd + 0.63]
    box("TopMetal1", min(ends), via - 0.82, max(ends), via + 0.82)
    reach["VDD", 0] = via

    # Columns, and ports at the top of the highest
    for net, x, low, high in columns:
        bottom, top = reach[net, low] - 0.145, reach[net, high] + 0.145
        box("Metal5", x - 0.145, bottom, x + 0.145, top)
        if net in PORTS and high == max(spread[net]):
            sketch.pin("Metal5", net, x - 0.145, top - 0.6, x + 0.145, top)

    # IDLE has no connection inside the bias, so its pin is a stub in a free corner.
    box("Metal3", 0.0, 0.0, 0.26, 0.6)
    sketch.pin("Metal3", "IDLE", 0.0, 0.0, 0.26, 0.6)
    return sketch.cell


def draw_resistors(sketch, landings):
    """RREFX and RREF at the bottom, terminals up. Returns the top of the last segment."""
    y = 0.0
    for width, length, count, indent, ends in RESISTORS:
        heads = []
        for n in range(count):
            shapes = sketch.place("rppd", indent + length + 0.61, y, rotation=1,
                                  w=f"{width:g}u", l=f"{length:g}u", b=0)
            heads.append(shapes("Metal1"))
            y += width + SEGMENT_PITCH
        y += RESISTOR_GAP
        for n in range(count - 1):
            side = 1 - n % 2
            lower, upper = heads[n][side], heads[n + 1][side]
            sketch.box("Metal1", lower[0], lower[1], upper[2], upper[3])
        # With an even count both ends are on the left, so the first is taken out further left.
        for head, net in ((heads[0][0], ends[0]), (heads[-1][1 - (count - 1) % 2], ends[1])):
            x, middle = (head[0] + head[2]) / 2, (head[1] + head[3]) / 2
            if count % 2 == 0 and net == ends[0]:
                sketch.box("Metal1", x - 0.6 - 0.145, head[1], head[2], head[3])
                x -= 0.6
            sketch.stack(x, middle, "Metal1", "Metal2")
            landings.append((x, middle, net, "Metal2"))
    return y - SEGMENT_PITCH - RESISTOR_GAP + 0.2


def draw_row(sketch, kind, side, devices, gap):
    """One row at y = 0 with a tie at each end. Returns its cell, size and landings."""
    box = sketch.box
    height = max(max(device[0], 0.3) for device in devices)
    gate_y = -GATE_OFFSET if side == "down" else height + GATE_OFFSET
    strip_layer, gate_layer = ("Metal2", "Metal4") if side == "down" else ("Metal4", "Metal2")
    supply = "VDD" if kind == "pmos" else "VSS"
    strips, gates = [], []

    x = draw_tap(sketch, 0.0, kind, strips, supply, strip_layer) + TAP_GAP
    first = x
    for finger, length, nets, gate in devices:
        count = len(nets) - 1
        shapes = sketch.place(kind, x, 0.0, w=f"{finger * count:g}u", l=f"{length:g}u", ng=count)
        for strip, net in zip(shapes("Metal1"), nets):
            if net:
                centre, middle = (strip[0] + strip[2]) / 2, (strip[1] + strip[3]) / 2
                sketch.stack(centre, middle, "Metal1", strip_layer)
                strips.append((centre, middle, net, strip_layer))
        fingers = shapes("GatPoly")
        for poly in fingers:
            if side == "down":
                box("GatPoly", poly[0], gate_y - 0.15, poly[2], poly[1])
            else:
                box("GatPoly", poly[0], poly[3], poly[2], gate_y + 0.15)
        box("GatPoly", fingers[0][0], gate_y - 0.15, fingers[-1][2], gate_y + 0.15)
        middle = fingers[len(fingers) // 2]
        contact = (middle[0] + middle[2]) / 2
        sketch.gate_contact(contact, gate_y)
        sketch.stack(contact, gate_y, "Metal1", gate_layer)
        gates.append((contact, gate_y, gate, gate_layer))
        x = max(item[2] for item in shapes("Activ")) + gap
    if kind == "pmos":
        box("pSD", first - 0.3, -0.3, x - gap + 0.3, height + 0.3)
    right = draw_tap(sketch, x - gap + TAP_GAP, kind, strips, supply, strip_layer)
    return {"cell": sketch.cell, "kind": kind, "side": side, "height": height, "right": right,
            "strips": strips, "gates": gates}


def draw_tap(sketch, x, kind, landings, net, layer):
    """Substrate tie (nmos rows) or well tie (pmos rows) at x. Returns its right edge."""
    box = sketch.box
    box("Activ", x, 0.0, x + TAP_WIDTH, 0.36)
    if kind == "nmos":
        box("pSD", x - 0.03, -0.03, x + TAP_WIDTH + 0.03, 0.39)
    for offset in (0.2, TAP_WIDTH - 0.36):
        box("Cont", x + offset, 0.1, x + offset + 0.16, 0.26)
    box("Metal1", x + 0.1, 0.03, x + TAP_WIDTH - 0.1, 0.33)
    sketch.stack(x + TAP_WIDTH / 2, 0.18, "Metal1", layer)
    landings.append((x + TAP_WIDTH / 2, 0.18, net, layer))
    return x + TAP_WIDTH


# ----------------------------------------------------------------------------
# Charge pump
# ----------------------------------------------------------------------------
# Capacitors, MIM origin and side. C_CL and C_CH share one RX plate. C_KA and
# C_KC sit in a row under C_CH, and the devices lie beneath all four plates,
# screened from A and C by the Metal5 bottom plates.
#               x       y       side
PUMP_CAPS = {
    "CL":      (0.6,    0.6,    7.7),
    "CH":      (10.06,  4.5,    5.5),
    "KA":      (10.54,  0.6,    2.4),
    "KC":      (14.86,  0.6,    1.25),
}
LANDING_A    = (9.42, 2.4)      # Metal5 landing of A, between C_CL and C_KA
LANDING_C    = (15.29, 3.1)     # Metal5 landing of C, over the C strip of MNC
KC_OVER      = 0.2              # TopMetal1 beyond C_KC, for a 1.64 um strip (TM1.a)

# Devices, bottom left corner of the diffusion
NMOS_Y       = 1.3
PMOS_Y       = 3.42
GATE_LOW     = 0.88     # gate contacts under the NMOS row
GATE_HIGH    = 4.84     # gate contacts over the logic PMOS
MNZ_X        = 7.1
LOGIC_X      = [10.4, 11.42, 12.44]      # OUTB, P1S and CZB columns
SWITCH_X     = 14.61    # MNC under MPC
WELL_TIE_Y   = 5.7
WELL         = (10.09, 3.11, SWITCH_X + 1.63, 6.31)

# Metal2 tracks, Metal3 columns
A_TRACK      = 2.4
B_TRACK      = 1.7
CZB_TRACK    = 1.45
CZQ_TRACK    = 3.9
CZ_TRACK     = 2.6
CZ_COLUMN    = SWITCH_X - 0.15
VCL_TRACK    = 4.2
MPC_GATE     = 5.34


def draw_charge_pump(layout):
    sketch = Sketch(layout, "charge_pump")
    box = sketch.box

    # Capacitors from the kit's PCell
    for x, y, side in PUMP_CAPS.values():
        sketch.place("cmim", x, y, w=f"{side:g}u", l=f"{side:g}u")

    # RX plate joining C_CL and C_CH
    cl, ch = PUMP_CAPS["CL"], PUMP_CAPS["CH"]
    cl_top = cl[1] + cl[2] + 0.6
    box("Metal5", cl[0] + cl[2] + 0.6, ch[1] - 0.6, ch[0] - 0.6, cl_top)
    sketch.pin("Metal5", "RX", cl[0], cl_top - 0.6, cl[0] + 1.0, cl_top)

    # Kick plates
    ka, kc = PUMP_CAPS["KA"], PUMP_CAPS["KC"]
    sketch.pin("Metal5", "KAB", ka[0] - 0.6, ka[1] - 0.6, ka[0] + ka[2] + 0.6, ka[1] - 0.1)
    sketch.pin("Metal5", "KC", kc[0] - 0.6, kc[1] - 0.6, kc[0] + kc[2] + 0.6, kc[1] - 0.1)

    # Top plates and landings
    # A joins C_KA to C_CL across its landing, no higher than the top of C_KA,
    # so that A keeps 1.64 um of TopMetal1 space (TM1.b) from C_CH above. The
    # PCell draws the top plate of a large MIM inside its edge, so the joins run
    # onto the large plates. The C strip runs 1.64 um up C_CH because it stands
    # out beyond the plate's right edge, where a shorter step is a TM1.a neck.
    ax, ay = LANDING_A
    cx, cy = LANDING_C
    box("TopMetal1", cl[0] + cl[2] - 0.5, ka[1] - 0.06, ka[0] + 0.5, ka[1] + ka[2] + 0.06)
    box("TopMetal1", kc[0] - KC_OVER, kc[1] - KC_OVER, kc[0] + kc[2] + KC_OVER, ch[1] + 0.23 + 1.64)
    for x, y in (LANDING_A, LANDING_C):
        box("Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
        box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        box("TopMetal1", x - 0.63, y - 0.63, x + 0.63, y + 0.63)
    sketch.pin("TopMetal1", "A", ka[0], ka[1], ka[0] + 1.64, ka[1] + 1.64)
    sketch.pin("TopMetal1", "C", kc[0] - KC_OVER, kc[1] - KC_OVER, kc[0] + kc[2] + KC_OVER, kc[1] + kc[2])

    # Rails and ties
    right = max(ch[0] + ch[2], kc[0] + kc[2]) + 0.6
    box("Metal1", MNZ_X - 0.4, 0.0, WELL[2], 0.5)
    box("Activ", MNZ_X - 0.2, 0.1, WELL[2] - 0.2, 0.4)
    box("pSD", MNZ_X - 0.23, 0.07, WELL[2] - 0.17, 0.43)
    contacts(sketch, MNZ_X, WELL[2] - 0.4, 0.17)
    box("NWell", *WELL)
    box("Metal1", WELL[0], WELL_TIE_Y, WELL[2], WELL_TIE_Y + 0.3)
    box("Activ", LOGIC_X[0], WELL_TIE_Y, WELL[2] - 0.31, WELL_TIE_Y + 0.3)
    contacts(sketch, LOGIC_X[0] + 0.1, WELL[2] - 0.41, WELL_TIE_Y + 0.07)
    sketch.pin("Metal1", "VSS", MNZ_X - 0.4, 0.0, MNZ_X + 0.6, 0.5)
    sketch.pin("Metal1", "VDD", WELL[2] - 1.0, WELL_TIE_Y, WELL[2], WELL_TIE_Y + 0.3)

    # P4S stays a port but drives nothing, because the A precharge to VSS was removed.
    box("Metal2", MNZ_X - 1.0, 0.0, MNZ_X - 0.7, 0.7)
    sketch.pin("Metal2", "P4S", MNZ_X - 1.0, 0.0, MNZ_X - 0.7, 0.5)

    # MNZ, strips B A B
    mnz = sketch.place("nmos", MNZ_X, NMOS_Y, w="5u", l="0.4u", ng=2)
    b_left, a_mnz, b_right = strip_centres(mnz)
    gate_bar(sketch, mnz, a_mnz, GATE_LOW)
    gate_pin(sketch, "P2S", a_mnz, GATE_LOW)
    for strip in (b_left, b_right):
        sketch.stack(strip, B_TRACK, "Metal1", "Metal2", 0.3)
    box("Metal2", b_left - 0.145, B_TRACK - 0.15, b_right + 0.145, B_TRACK + 0.15)
    box("Metal2", b_left - 0.145, 0.0, b_left + 0.145, B_TRACK)
    sketch.pin("Metal2", "B", b_left - 0.145, 0.0, b_left + 0.145, 0.5)

    # A from its landing to MNZ
    sketch.stack(ax, ay, "Metal2", "Metal5", 0.62)
    sketch.stack(a_mnz, A_TRACK, "Metal1", "Metal2")
    box("Metal2", a_mnz - 0.145, A_TRACK - 0.15, ax + 0.145, A_TRACK + 0.15)

    # CZ logic, one device a column with its gate contact to the right
    #           NMOS width  NMOS strips      PMOS strips
    columns = [(0.3,        ("VSS", "CZB"),  ("CZQ", "CZB")),     # OUTB
               (0.3,        ("VSS", "CZB"),  ("VDD", "CZQ")),     # P1S
               (0.5,        ("VSS", "CZ"),   ("VDD", "CZ"))]      # CZB
    for x, (width, lower, upper) in zip(LOGIC_X, columns):
        sketch.place("nmos", x, NMOS_Y, w=f"{width:g}u", l="0.13u", ng=1)
        sketch.place("pmos", x, PMOS_Y, w="1u", l="0.13u", ng=1)
        side_gate(sketch, x, NMOS_Y, GATE_LOW)
        side_gate(sketch, x, PMOS_Y + 1.0, GATE_HIGH)
        if lower[0] == "VSS":
            box("Metal1", x + 0.07, 0.5, x + 0.23, NMOS_Y + 0.1)
        if upper[0] == "VDD":
            box("Metal1", x + 0.07, PMOS_Y + 0.9, x + 0.23, WELL_TIE_Y + 0.1)
        if lower[1] == upper[1]:
            box("Metal1", x + 0.58, NMOS_Y + width - 0.1, x + 0.74, PMOS_Y + 0.1)
    box("pSD", LOGIC_X[0] - 0.18, PMOS_Y - 0.3, SWITCH_X + 1.5, PMOS_Y + 1.8)
    outb, p1s, czb = (x + 0.57 for x in LOGIC_X)

    # Inputs on Metal3 columns down to the pins
    for x, net in ((outb, "OUTB"), (p1s, "P1S")):
        for y, reach in ((GATE_LOW, -0.33), (GATE_HIGH, 0.33)):
            sketch.stack(x, y, "Metal1", "Metal3", 0.34)
            box("Metal2", x - 0.145, y, x + 0.145, y + reach)
        box("Metal3", x - 0.145, 0.0, x + 0.145, GATE_HIGH)
        sketch.pin("Metal3", net, x - 0.145, 0.0, x + 0.145, 0.5)

    # CZB, the NOR output, to the inverter and MPC
    for x in LOGIC_X[:2]:
        sketch.stack(x + 0.66, CZB_TRACK, "Metal1", "Metal2", 0.34)
    box("Metal2", LOGIC_X[0] + 0.66 - 0.145, CZB_TRACK - 0.15, czb + 0.145, CZB_TRACK + 0.15)
    sketch.stack(czb, GATE_LOW, "Metal1", "Metal2", 0.34)
    box("Metal2", czb - 0.145, GATE_LOW, czb + 0.145, CZB_TRACK)
    sketch.stack(czb, CZB_TRACK, "Metal2", "Metal3", 0.3)
    sketch.stack(czb, GATE_HIGH, "Metal1", "Metal3", 0.34)
    box("Metal3", czb - 0.145, CZB_TRACK, czb + 0.145, GATE_HIGH)
    box("Metal2", czb - 0.145, GATE_HIGH, czb + 0.145, MPC_GATE + 0.15)

    # CZQ between the series PMOS
    for x in (LOGIC_X[0] + 0.15, LOGIC_X[1] + 0.66):
        sketch.stack(x, CZQ_TRACK, "Metal1", "Metal2")
    box("Metal2", LOGIC_X[0] + 0.005, CZQ_TRACK - 0.15, LOGIC_X[1] + 0.805, CZQ_TRACK + 0.15)

    # Transmission gate, MNC under MPC, strips VCL C VCL joined on Metal1
    mnc = sketch.place("nmos", SWITCH_X, NMOS_Y, w="3u", l="0.13u", ng=2)
    mpc = sketch.place("pmos", SWITCH_X, PMOS_Y, w="3u", l="0.13u", ng=2)
    strips = strip_centres(mnc)
    for strip in strips:
        box("Metal1", strip - 0.08, NMOS_Y + 1.4, strip + 0.08, PMOS_Y + 0.1)
    gate_bar(sketch, mnc, strips[1], GATE_LOW)
    gate_bar(sketch, mpc, strips[1], MPC_GATE)
    sketch.stack(strips[1], GATE_LOW, "Metal1", "Metal2", 0.34)
    sketch.stack(strips[1], MPC_GATE, "Metal1", "Metal2", 0.34)
    box("Metal2", czb - 0.145, MPC_GATE - 0.15, strips[1] + 0.145, MPC_GATE + 0.15)

    # CZ from the inverter to MNC, clear of the C strip
    inverter = LOGIC_X[2] + 0.66
    sketch.stack(inverter, CZ_TRACK, "Metal1", "Metal2", 0.3)
    box("Metal2", inverter - 0.145, CZ_TRACK - 0.15, CZ_COLUMN + 0.145, CZ_TRACK + 0.15)
    box("Metal2", CZ_COLUMN - 0.145, GATE_LOW - 0.17, CZ_COLUMN + 0.145, CZ_TRACK + 0.15)
    box("Metal2", CZ_COLUMN - 0.145, GATE_LOW - 0.17, strips[1] + 0.145, GATE_LOW + 0.17)

    # C down from its landing, VCL out to the right edge over MPC
    sketch.stack(cx, cy, "Metal1", "Metal5", 0.62)
    for strip in (strips[0], strips[2]):
        sketch.stack(strip, VCL_TRACK, "Metal1", "Metal2", 0.3)
    box("Metal2", strips[0] - 0.145, VCL_TRACK - 0.15, right, VCL_TRACK + 0.15)
    sketch.pin("Metal2", "VCL", right - 0.5, VCL_TRACK - 0.15, right, VCL_TRACK + 0.15)
    return sketch.cell


def strip_centres(shapes):
    return [(strip[0] + strip[2]) / 2 for strip in shapes("Metal1")]


def contacts(sketch, left, end, y):
    """Contacts at a 0.5 um pitch along a tie."""
    x = left
    while x + 0.16 <= end:
        sketch.box("Cont", x, y, x + 0.16, y + 0.16)
        x += 0.5


def gate_bar(sketch, shapes, x, y):
    """Poly bar at y joining every finger, with a contact at x."""
    fingers = shapes("GatPoly")
    for poly in fingers:
        sketch.box("GatPoly", poly[0], y, poly[2], poly[1] if y < poly[1] else poly[3])
    sketch.box("GatPoly", fingers[0][0], y - 0.15, fingers[-1][2], y + 0.15)
    sketch.gate_contact(x, y)


def gate_pin(sketch, net, x, y):
    sketch.stack(x, y, "Metal1", "Metal2", 0.34)
    sketch.box("Metal2", x - 0.145, 0.0, x + 0.145, y)
    sketch.pin("Metal2", net, x - 0.145, 0.0, x + 0.145, 0.5)


def side_gate(sketch, x, edge, y):
    """Gate contact of a single finger at x, set to its right at y beyond the diffusion edge."""
    box = sketch.box
    box("GatPoly", x + 0.34, min(edge, y - 0.15), x + 0.47, max(edge, y + 0.15))
    box("GatPoly", x + 0.34, y - 0.15, x + 0.72, y + 0.15)
    box("Cont", x + 0.49, y - 0.08, x + 0.65, y + 0.08)
    box("Metal1", x + 0.42, y - 0.17, x + 0.72, y + 0.17)


# ----------------------------------------------------------------------------
# Cells and output
# ----------------------------------------------------------------------------
CELLS    = {"trim_array": draw_trim_array, "bias": draw_bias, "charge_pump": draw_charge_pump}
PICTURED = ["Activ", "GatPoly", "PolyRes", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "MIM", "TopMetal1",
            "NWell"]


def picture(gds, png, width=1200, height=640):
    """The drawing layers of the cell in the kit's colours, at most width by height pixels, in shape."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KIT_PYTHON, "..", "tech", "sg13g2.lyp"))
    shown = {LAYERS[name] for name in PICTURED}
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        properties.visible = (properties.source_layer, properties.source_datatype) in shown
        view.set_layer_properties(layers, properties)
        layers.next()
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(0.3, 0.3)
    view.zoom_box(box)
    scale = min(width / box.width(), height / box.height())
    view.save_image(png, round(scale * box.width()), round(scale * box.height()))


def main():
    parser = argparse.ArgumentParser(description="Draw the receiver core cells.")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("--image", metavar="FOLDER", help="also write FOLDER/CELL_layout.png")
    arguments = parser.parse_args()
    os.makedirs(arguments.out, exist_ok=True)

    for name in arguments.cells:
        layout = db.Layout()
        layout.dbu = 0.001
        cell = CELLS[name](layout)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        path = os.path.join(arguments.out, f"{name}.gds")
        layout.write(path, options)
        box = cell.dbbox()
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.1f} um2, {path}")
        if arguments.image:
            picture(path, os.path.join(arguments.image, f"{name}_layout.png"))


if __name__ == "__main__":
    main()
