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

    def place(self, pcell, x, y, **params):
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.devices:
            self.devices[key] = self.layout.create_cell(pcell, "SG13_dev", params)
        self.cell.insert(db.DCellInstArray(self.devices[key].cell_index(), db.DTrans(x, y)))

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
CAP_Y       = 3.8     # bottom of the Metal5 plates
ROW_ORDER   = ["dummy", 2, 1, 2, 0, 2, 1, 2, "dummy"]

# Switch columns
WIDTHS      = {0: 0.5, 1: 1.0, 2: 2.0}
COLUMNS     = [2, 1, 0]
COLUMN_STEP = 3.0
PAIR_Y      = 1.4     # bottom of the NMOS switch diffusions
INVERTER_X  = 1.6     # inverter from the left of its switch pair
NMOS_INV_Y  = 3.1
PMOS_INV_Y  = 4.65
GATE_BUS_Y  = 3.77    # TB route above the tallest pair
TRIM_PAD_Y  = 4.29    # inverter gate contact
LINE_Y      = {2: 0.3, 1: 1.2, 0: 2.1}   # bit lines on Metal4, above CAP_Y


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
    height = max(CAP_Y + 2 * PLATE + UNIT, 6.2)

    # Capacitor units from the kit's PCell
    for left in lefts:
        sketch.place("cmim", left, mim_bottom, w="1.2u", l="1.2u")

    # Top plate A over the active units
    active = [left for left, use in zip(lefts, ROW_ORDER) if use != "dummy"]
    box("TopMetal1", active[0] - 0.03, mim_bottom - TOP_OVER, active[-1] + UNIT + 0.03, mim_top + TOP_OVER)
    sketch.pin("TopMetal1", "A", active[3], mim_bottom, active[3] + UNIT, mim_top)

    # Dummy units, both plates on VSS through TopVia1 and a Metal5 strap to the rail
    for left, outward in ((lefts[0], -1), (lefts[-1], 1)):
        edge = left if outward < 0 else left + UNIT
        inner = left + UNIT + 0.03 if outward < 0 else left - 0.03
        via = edge + outward * 0.6
        box("TopMetal1", inner, mim_bottom - TOP_OVER, via + outward * (0.42 + 0.42), mim_top + TOP_OVER)
        box("TopVia1", via, mim_bottom + 0.39, via + outward * 0.42, mim_top - 0.39)
        box("Metal5", edge, CAP_Y, via + outward * 0.52, CAP_Y + 2 * PLATE + UNIT)
        strap = via + outward * 0.52
        box("Metal5", strap, 0.0, strap - outward * 0.68, CAP_Y)
        sketch.stack(strap - outward * 0.34, 0.25, "Metal1", "Metal5", 0.5)

    # Supply rails, substrate tie and well tie
    box("Metal1", 0.0, 0.0, width, 0.5)
    box("Activ", 0.2, 0.1, width - 0.2, 0.4)
    box("pSD", 0.17, 0.07, width - 0.17, 0.43)
    x = 0.4
    while x + 0.16 < width - 0.4:
        box("Cont", x, 0.17, x + 0.16, 0.33)
        x += 0.5
    sketch.pin("Metal1", "VSS", 0.0, 0.0, 1.0, 0.5)

    first = (width - (len(COLUMNS) - 1) * COLUMN_STEP - INVERTER_X - 0.81) / 2
    last = first + (len(COLUMNS) - 1) * COLUMN_STEP + INVERTER_X + 0.81
    box("Metal1", first - 0.6, 5.5, last + 0.6, 6.0)
    box("Activ", first - 0.4, 5.6, last + 0.4, 5.9)
    box("NWell", first - 0.7, 4.34, last + 0.7, 6.2)
    x = first - 0.3
    while x + 0.16 < last + 0.3:
        box("Cont", x, 5.67, x + 0.16, 5.83)
        x += 0.5
    sketch.pin("Metal1", "VDD", first - 0.6, 5.5, first + 0.4, 6.0)

    # RX bus on Metal3
    box("Metal3", first - 0.05, 0.1, first + (len(COLUMNS) - 1) * COLUMN_STEP + 0.3, 0.4)
    sketch.pin("Metal3", "RX", first - 0.05, 0.1, first + 0.45, 0.4)

    # Bit lines under the plates
    drops = {}
    for n, bit in enumerate(COLUMNS):
        drops[bit] = first + n * COLUMN_STEP + 0.66
    for bit, offset in LINE_Y.items():
        centres = [left + UNIT / 2 for left, use in zip(lefts, ROW_ORDER) if use == bit]
        y = CAP_Y + offset
        box("Metal4", min(centres + [drops[bit]]) - 0.15, y - 0.15, max(centres + [drops[bit]]) + 0.15, y + 0.15)
        for centre in centres:
            box("Via4", centre - 0.095, y - 0.095, centre + 0.095, y + 0.095)

    # Switch columns
    for n, bit in enumerate(COLUMNS):
        draw_switches(sketch, first + n * COLUMN_STEP, bit)
    return sketch.cell


def draw_switches(sketch, x, bit):
    """Switch pair XSR/XSG on one diffusion, and the inverter XIN/XIP, for one bit at x."""
    box, w = sketch.box, WIDTHS[bit]
    y, middle = PAIR_Y, PAIR_Y + w / 2
    size = f"{w:g}u"

    # Pair: RX, gate TRIM, T, gate TB, VSS
    sketch.place("nmos", x, y, w=size, l="0.13u", ng=1)
    sketch.place("nmos", x + 0.51, y, w=size, l="0.13u", ng=1)

    # RX down to the bus, T up to its bit line
    sketch.stack(x + 0.15, middle, "Metal1", "Metal3", min(w, 0.5))
    box("Metal3", x + 0.02, 0.1, x + 0.28, middle + 0.1)
    sketch.stack(x + 0.66, middle, "Metal1", "Metal3", min(w, 0.5))
    line = CAP_Y + LINE_Y[bit]
    box("Metal3", x + 0.53, middle - 0.1, x + 0.79, line + 0.145)
    box("Via3", x + 0.565, line - 0.095, x + 0.755, line + 0.095)
    box("Metal4", x + 0.51, line - 0.15, x + 0.81, line + 0.15)

    # VSS side of the pair to the rail
    box("Metal1", x + 1.09, 0.5, x + 1.25, y + 0.1)

    # TRIM gate below the pair, with the port stub to the lower edge
    box("GatPoly", x + 0.34, y - 0.57, x + 0.47, y)
    sketch.gate_contact(x + 0.405, y - 0.42)
    box("Via1", x + 0.31, y - 0.515, x + 0.5, y - 0.325)
    box("Metal2", x + 0.255, 0.0, x + 0.555, y - 0.25)
    sketch.pin("Metal2", f"TRIM{bit}", x + 0.255, 0.0, x + 0.555, 0.5)

    # TB gate above the pair
    box("GatPoly", x + 0.85, y + w, x + 0.98, GATE_BUS_Y)
    sketch.gate_contact(x + 0.915, GATE_BUS_Y)

    # Inverter XIN/XIP
    inverter = x + INVERTER_X
    sketch.place("nmos", inverter, NMOS_INV_Y, w="0.3u", l="0.13u", ng=1)
    sketch.place("pmos", inverter, PMOS_INV_Y, w="0.6u", l="0.13u", ng=1)
    box("GatPoly", inverter + 0.34, NMOS_INV_Y + 0.3, inverter + 0.47, PMOS_INV_Y)
    box("GatPoly", inverter + 0.10, TRIM_PAD_Y - 0.15, inverter + 0.47, TRIM_PAD_Y + 0.15)
    box("Cont", inverter + 0.17, TRIM_PAD_Y - 0.08, inverter + 0.33, TRIM_PAD_Y + 0.08)
    box("Metal1", inverter + 0.10, TRIM_PAD_Y - 0.17, inverter + 0.40, TRIM_PAD_Y + 0.17)
    box("Via1", inverter + 0.155, TRIM_PAD_Y - 0.095, inverter + 0.345, TRIM_PAD_Y + 0.095)
    box("Metal2", inverter + 0.10, y - 0.59, inverter + 0.40, TRIM_PAD_Y + 0.17)
    box("Metal2", x + 0.255, y - 0.59, inverter + 0.40, y - 0.25)

    # TB: inverter output to the XSG gate
    box("Metal1", inverter + 0.58, NMOS_INV_Y, inverter + 0.74, PMOS_INV_Y + 0.6)
    box("Metal1", x + 0.765, GATE_BUS_Y - 0.17, inverter + 0.74, GATE_BUS_Y + 0.17)

    # Inverter supplies
    box("Metal1", inverter + 0.07, 0.5, inverter + 0.23, NMOS_INV_Y + 0.3)
    box("Metal1", inverter + 0.07, PMOS_INV_Y, inverter + 0.23, 5.5)


# ----------------------------------------------------------------------------
# Cells and output
# ----------------------------------------------------------------------------
CELLS = {"trim_array": draw_trim_array}


def picture(gds, png, width=900):
    """A flat view of the cell with the kit's layer colours, at a height that keeps its shape."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KIT_PYTHON, "..", "tech", "sg13g2.lyp"))
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(0.5, 0.5))
    view.save_image(png, width, round(width * (box.height() + 1) / (box.width() + 1)))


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
