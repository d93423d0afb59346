#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "sendal_taps_array.gds"
PNG = ROOT / "doc" / "sendal_taps_array.png"

TAPS = 32
HALF_UNITS = 30

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "met1_label": (68, 5),
    "via1": (68, 44), "met2": (69, 20), "met2_label": (69, 5), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "rpm": (86, 20), "npc": (95, 20),
}

# UNIT AND COLUMN
PITCH = 1.1             # column pitch, half a driver
UNIT_LENGTH = 11.23     # poly of one unit, two 2.08 um heads and the 7.07 um body
HEAD = 2.08
ROW = UNIT_LENGTH + 0.21
ROWS = HALF_UNITS + 2   # a dummy unit caps each column top and bottom

# VERTICAL PLAN
Y_JOG = 10.25
Y_SUMP = 11.05
Y_SUMN = 12.25
BUS_HEIGHT = 0.7
Y_LINE_END = 10.75      # every column line reaches below both buses
Y_BLOCK = 14.05
Y_TOP = Y_BLOCK + ROWS * ROW - 0.21
TRACK_PITCH = 0.5
TRACK_HEIGHT = 0.32
Y_TRACK = Y_TOP + 1.2

# SUPPLY STRAPS
X_STRAP = 73.5
STRAP_WIDTH = 1.0

# DECOUPLING
MIM_SIDE = 50.0
MIM_GAP = 4.0
MIM_STRAPS = (-27.0, 27.0)


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def via1(self, x, y):
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.box("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def via2(self, x, y):
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def mcon(self, x, y):
        self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    def licon(self, x, y):
        self.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def column_x(u):
    return round(u * PITCH, 4)


# FLOORPLAN
# Each element is two columns of 30 units at equal distances either side of the centre line,
# so all 64 elements share one centroid. A tap's n and p columns sit side by side, and the
# pairs alternate n p, p n going outward. A column runs bottom to top, so an element enters at
# the bottom of one half, crosses over at the top and leaves at the bottom of the other half.
# The summing lines therefore run along the bottom edge. Odd taps enter on the left and even
# taps on the right, which leaves every driver half a column from its own column.
def plan():
    elements = []
    for tap in range(1, TAPS + 1):
        sides = ("n", "p") if tap % 2 else ("p", "n")
        start = -1 if tap % 2 else 1
        for order, side in enumerate(sides):
            position = 2 * (tap - 1) + order
            driver = start * (2 * (tap - 1) + 2 * order)
            elements.append({"tap": tap, "side": side, "position": position,
                             "start": start * (position + 0.5), "end": -start * (position + 0.5),
                             "driver": driver})
    return elements


# RESISTOR COLUMNS
def unit(drawing, x, y, tied):
    drawing.box("poly", x - 0.175, y, x + 0.175, y + UNIT_LENGTH)
    drawing.box("polyres", x - 0.175, y + HEAD, x + 0.175, y + UNIT_LENGTH - HEAD)
    drawing.box("licon", x - 0.095, y + 0.08, x + 0.095, y + HEAD)
    drawing.box("licon", x - 0.095, y + UNIT_LENGTH - HEAD, x + 0.095, y + UNIT_LENGTH - 0.08)
    if tied:
        drawing.box("li1", x - 0.175, y, x + 0.175, y + UNIT_LENGTH)
    else:
        drawing.box("li1", x - 0.175, y, x + 0.175, y + HEAD + 0.08)
        drawing.box("li1", x - 0.175, y + UNIT_LENGTH - HEAD - 0.08, x + 0.175, y + UNIT_LENGTH)


def head_contacts(drawing, x, low, high):
    first = (low + high) / 2 - 2.5 * 0.36
    for k in range(6):
        drawing.mcon(x, first + 0.36 * k)
    drawing.box("met1", x - 0.125, first - 0.145, x + 0.125, first + 5 * 0.36 + 0.145)


def column(drawing, u, dummy):
    x = column_x(u)
    for row in range(ROWS):
        y = Y_BLOCK + row * ROW
        tied = dummy or row in (0, ROWS - 1)
        unit(drawing, x, y, tied)
        if row < ROWS - 1 and (dummy or 0 < row < ROWS - 2):
            drawing.box("li1", x - 0.175, y + UNIT_LENGTH, x + 0.175, y + ROW)
    drawing.box("li1", x - 0.175, Y_BLOCK - 0.65, x + 0.175, Y_BLOCK)
    drawing.box("li1", x - 0.175, Y_TOP, x + 0.175, Y_TOP + 0.65)


def element_wiring(drawing, element):
    position = element["position"]
    track = Y_TRACK + position * TRACK_PITCH + TRACK_HEIGHT / 2
    bottom_head = Y_BLOCK + ROW
    top_head = Y_BLOCK + (ROWS - 2) * ROW + UNIT_LENGTH - HEAD
    for u in (element["start"], element["end"]):
        x = column_x(u)
        head_contacts(drawing, x, bottom_head, bottom_head + HEAD + 0.08)
        head_contacts(drawing, x, top_head - 0.08, top_head + HEAD)
        drawing.box("met1", x - 0.125, top_head, x + 0.125, track)
        drawing.via1(x, track)
        low = Y_JOG if u == element["start"] else Y_LINE_END
        drawing.box("met1", x - 0.125, low, x + 0.125, bottom_head + 0.5)

    # crossing at the element's midpoint
    left, right = sorted(column_x(u) for u in (element["start"], element["end"]))
    drawing.box("met2", left - 0.2, track - TRACK_HEIGHT / 2, right + 0.2, track + TRACK_HEIGHT / 2)

    # end column onto its summing line
    bus = Y_SUMN if element["side"] == "n" else Y_SUMP
    drawing.via1(column_x(element["end"]), bus + BUS_HEIGHT / 2)

    # jog from the driver's output to the start column
    driver, start = column_x(element["driver"]), column_x(element["start"])
    drawing.box("met1", min(driver, start) - 0.125, Y_JOG, max(driver, start) + 0.125, Y_JOG + 0.3)


# DRIVERS
# Each driver is an inverter on VREF with two gate fingers shared by the PMOS (2 x 6 um) and the
# NMOS (2 x 1.5 um), the drain between them. Substrate taps stand between neighbouring NMOS,
# and the gate contact is on the bottom edge.
FINGERS = (-0.24, 0.24)
CONTACTS = (-0.48, 0.0, 0.48)
NMOS = (1.0, 2.5)
PMOS = (3.05, 9.05)
NTAP = (9.4, 9.9)

# RAILS, with the kit's sheet resistances of 125 mohm/sq (met1, met2) and 47 mohm/sq (met3)
# from Magic's technology file; the extraction is capacitance only, so benches see 0 ohm.
# VSS: met2, 0.55 um wide and 149 um long, 34 ohm end to end. Its pin is at the left end, and
# each end is tied through the 1 um met1 strap (about 1.6 ohm) to the met3 sheet on VSS, so
# the middle of the rail is about 8.5 ohm from the ends, its two halves in parallel.
# VREF: met2 and met3 stacked, 0.6 um wide and 141 um long (34 mohm/sq together), 8.0 ohm end
# to end, fed only at its pin on the left end; the MIM plates join it at x = +-27 um.
VSS_RAIL = (1.1, 1.65)
VREF_RAIL = (9.35, 9.95)


def contact_strip(drawing, x, y0, y1, metal):
    count = int((y1 - y0 - 0.12 - 0.17) / 0.34) + 1
    first = (y0 + y1) / 2 - (count - 1) * 0.17
    for k in range(count):
        drawing.licon(x, first + 0.34 * k)
    if metal:
        vias = int(0.34 * (count - 1) / 0.36) + 1
        for k in range(vias):
            drawing.mcon(x, (y0 + y1) / 2 + 0.36 * (k - (vias - 1) / 2))
    drawing.box("li1", x - 0.085, first - 0.165, x + 0.085, first + 0.34 * (count - 1) + 0.165)
    if metal:
        drawing.box("met1", x - 0.115, first - 0.145, x + 0.115, first + 0.34 * (count - 1) + 0.145)


def driver(drawing, u, gate):
    x = column_x(u)

    # gate fingers and contact
    for finger in FINGERS:
        drawing.box("poly", x + finger - 0.075, 0.42, x + finger + 0.075, PMOS[1] + 0.13)
    drawing.box("poly", x - 0.315, 0.42, x + 0.315, 0.75)
    drawing.licon(x, 0.585)
    drawing.box("npc", x - 0.185, 0.4, x + 0.185, 0.77)
    drawing.box("li1", x - 0.17, 0.42, x + 0.17, 0.75)
    drawing.mcon(x, 0.585)
    drawing.box("met1", x - 0.2, 0.0, x + 0.2, 0.75)
    drawing.label("met1_label", gate, x, 0.3)

    # NMOS
    drawing.box("diff", x - 0.625, NMOS[0], x + 0.625, NMOS[1])
    drawing.box("nsdm", x - 0.76, NMOS[0] - 0.125, x + 0.76, NMOS[1] + 0.125)
    for offset in CONTACTS:
        contact_strip(drawing, x + offset, *NMOS, metal=offset == 0.0)

    # PMOS
    drawing.box("diff", x - 0.625, PMOS[0], x + 0.625, PMOS[1])
    for offset in CONTACTS:
        contact_strip(drawing, x + offset, *PMOS, metal=True)
    for offset in (-0.48, 0.48):
        drawing.box("li1", x + offset - 0.085, PMOS[1] - 0.3, x + offset + 0.085, NTAP[1])
        drawing.box("met1", x + offset - 0.115, PMOS[0] + 0.04, x + offset + 0.115, VREF_RAIL[1])
        drawing.via1(x + offset, sum(VREF_RAIL) / 2)

    # output, drain to the jog
    drawing.box("li1", x - 0.085, NMOS[1] - 0.3, x + 0.085, PMOS[0] + 0.3)
    drawing.box("met1", x - 0.115, NMOS[0] + 0.06, x + 0.115, Y_JOG + 0.3)


def substrate_tap(drawing, x):
    drawing.box("tap", x - 0.205, NMOS[0] - 0.1, x + 0.205, NMOS[1] + 0.1)
    drawing.box("psdm", x - 0.34, 0.775, x + 0.34, PMOS[0] - 0.125)
    contact_strip(drawing, x, *NMOS, metal=False)
    drawing.box("li1", x - 0.705, NMOS[0] + 0.04, x + 0.705, NMOS[1] - 0.04)
    drawing.mcon(x, 1.375)
    drawing.box("met1", x - 0.16, 1.12, x + 0.16, 1.63)
    drawing.box("via1", x - 0.075, 1.3, x + 0.075, 1.45)


def driver_row(drawing, elements):
    for element in elements:
        name = f"D{element['tap']}" if element["side"] == "n" else f"DB{element['tap']}"
        driver(drawing, element["driver"], name)
    drivers = sorted(element["driver"] for element in elements)
    left, right = column_x(drivers[0] - 1), column_x(drivers[-1] + 1)
    for u in range(drivers[0] - 1, drivers[-1] + 2, 2):
        substrate_tap(drawing, column_x(u))

    # wells, taps and rails
    drawing.box("nwell", left - 0.4, PMOS[0] - 0.2, right + 0.4, NTAP[1] + 0.25)
    drawing.box("psdm", left - 0.3, PMOS[0] - 0.125, right + 0.3, PMOS[1] + 0.2)
    # the n-tap runs 0.2 um past the end columns; its nsdm reaches at least 0.125 um past the
    # tap on every side, the kit's least enclosure of tap by nsdm
    tap_left, tap_right = left - 0.2, right + 0.2
    drawing.box("nsdm", tap_left - 0.125, PMOS[1] + 0.2, tap_right + 0.125, NTAP[1] + 0.15)
    drawing.box("tap", tap_left, NTAP[0], tap_right, NTAP[1])
    drawing.box("li1", tap_left, NTAP[0], tap_right, NTAP[1])
    x = left
    while x < right:
        drawing.licon(x, sum(NTAP) / 2)
        x += 0.55
    drawing.box("met2", -X_STRAP - STRAP_WIDTH, VSS_RAIL[0], X_STRAP + STRAP_WIDTH, VSS_RAIL[1])
    drawing.box("met2", left - 0.2, VREF_RAIL[0], right + 0.2, VREF_RAIL[1])
    drawing.box("met3", left - 0.2, VREF_RAIL[0], right + 0.2, VREF_RAIL[1])
    x = left + 0.5
    while x < right - 0.3:
        drawing.box("via2", x - 0.1, VREF_RAIL[0] + 0.2, x + 0.1, VREF_RAIL[1] - 0.2)
        x += 1.1
    drawing.label("met2_label", "VSS", -X_STRAP + 1.0, sum(VSS_RAIL) / 2)
    drawing.label("met2_label", "VREF", left + 0.2, sum(VREF_RAIL) / 2)


# SUMMING LINES, DUMMY TIES AND SUPPLY STRAPS
def buses(drawing):
    edge = column_x(TAPS * 2 - 0.5) + 0.3
    for name, y in (("SUMP", Y_SUMP), ("SUMN", Y_SUMN)):
        drawing.box("met2", -edge, y, edge, y + BUS_HEIGHT)
        drawing.label("met2_label", name, edge - 0.3, y + BUS_HEIGHT / 2)


def ties(drawing):
    for y0, y1 in ((Y_BLOCK - 0.65, Y_BLOCK - 0.3), (Y_TOP + 0.3, Y_TOP + 0.65)):
        drawing.box("li1", -X_STRAP - STRAP_WIDTH, y0, X_STRAP + STRAP_WIDTH, y1)
        for side in (-1, 1):
            drawing.mcon(side * (X_STRAP + STRAP_WIDTH / 2), (y0 + y1) / 2)
    for side in (-1, 1):
        inner, outer = side * X_STRAP, side * (X_STRAP + STRAP_WIDTH)
        drawing.box("met1", inner, VSS_RAIL[0], outer, Y_TRACK + TRACK_PITCH * TAPS * 2)
        drawing.via1(side * (X_STRAP + STRAP_WIDTH / 2), sum(VSS_RAIL) / 2)
        y = Y_BLOCK
        while y < Y_TRACK + TRACK_PITCH * TAPS * 2:
            drawing.via1(side * (X_STRAP + STRAP_WIDTH / 2), y)
            drawing.via2(side * (X_STRAP + STRAP_WIDTH / 2), y)
            y += 20.0


# VREF DECOUPLING
# Four 50 um MIM squares over the columns. The bottom plate is one met3 sheet on VSS over the
# whole array, so every column sees the same metal above it.
def decoupling(drawing):
    top = Y_TRACK + TRACK_PITCH * TAPS * 2
    drawing.box("met3", -X_STRAP - STRAP_WIDTH, Y_BLOCK - 0.7, X_STRAP + STRAP_WIDTH, top)
    middle = (Y_BLOCK + Y_TOP) / 2
    corners = [(x, y) for x in (-MIM_GAP / 2 - MIM_SIDE, MIM_GAP / 2)
               for y in (middle - MIM_GAP / 2 - MIM_SIDE, middle + MIM_GAP / 2)]
    for x0, y0 in corners:
        drawing.box("capm", x0, y0, x0 + MIM_SIDE, y0 + MIM_SIDE)
        drawing.box("met4", x0 + 0.2, y0 + 0.2, x0 + MIM_SIDE - 0.2, y0 + MIM_SIDE - 0.2)
        for i in range(int(MIM_SIDE) - 1):
            for j in range(int(MIM_SIDE) - 1):
                x, y = x0 + 1.0 + i, y0 + 1.0 + j
                drawing.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    for x in MIM_STRAPS:
        drawing.box("met4", x - 2.0, VREF_RAIL[0], x + 2.0, middle + MIM_GAP / 2 + 1.0)
        for k in range(8):
            xv = x - 1.75 + 0.5 * k
            drawing.box("via3", xv - 0.1, VREF_RAIL[0] + 0.2, xv + 0.1, VREF_RAIL[1] - 0.2)


def draw():
    drawing = Drawing("sendal_taps_array")
    elements = plan()
    for element in elements:
        for u in (element["start"], element["end"]):
            column(drawing, u, dummy=False)
        element_wiring(drawing, element)
    for u in (-TAPS * 2 - 1.5, -TAPS * 2 - 0.5, TAPS * 2 + 0.5, TAPS * 2 + 1.5):
        column(drawing, u, dummy=True)

    # resistor implants, one region for the whole block
    edge = column_x(TAPS * 2 + 1.5)
    drawing.box("rpm", -edge - 0.635, Y_BLOCK - 0.2, edge + 0.635, Y_TOP + 0.2)
    drawing.box("psdm", -edge - 0.285, Y_BLOCK - 0.11, edge + 0.285, Y_TOP + 0.11)
    drawing.box("npc", -edge - 0.27, Y_BLOCK - 0.095, edge + 0.27, Y_TOP + 0.095)

    driver_row(drawing, elements)
    buses(drawing)
    ties(drawing)
    decoupling(drawing)
    return drawing


def save_png(drawing, path):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.show_layout(drawing.layout, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), 360, 960)


def main():
    drawing = draw()
    GDS.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(GDS))
    if "--no-png" not in sys.argv:
        PNG.parent.mkdir(parents=True, exist_ok=True)
        save_png(drawing, PNG)


if __name__ == "__main__":
    main()
