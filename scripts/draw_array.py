#!/usr/bin/env python3
"""Draw kalora_array, the folded rppd string with its tap and column switches.

Rows come in pairs around a switch channel, where one two-gate hv nMOS per
column serves both rows and its middle drain sits on the column bus. The odd
unit is the even unit turned by 180 degrees about that drain, so it is mirrored
about the vertical axis (the switch lands on its right-hand, lower end) and its
gate meets the upper row line. Substrate tie strips run between the pairs.
"""

import argparse
import os
import sys
from pathlib import Path

KLAYOUT_PATH = Path(os.environ.get(
    "KLAYOUT_PATH", os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")))
sys.path.append(str(KLAYOUT_PATH / "python"))
sys.path.append(str(KLAYOUT_PATH / "python/pycell4klayout-api/source/python"))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROWS = 32
COLUMNS = 32
PAIRS = ROWS // 2

UNIT_W = "7u"
UNIT_L = "3.93u"
TRIM_W = "1u"
TRIM_L = "1u"

# grid, um
PITCH_X = 5.2              # rppd heads 4.79 um apart plus 0.41 um of poly space
UNIT_HEIGHT = 7.0          # rppd width
CHANNEL = 2.4              # poly to poly across the switch channel
STRIP = 1.6                # poly to poly across a substrate tie strip
PITCH_PAIR = 2 * UNIT_HEIGHT + CHANNEL + STRIP
HEAD = 0.43                # rppd contact head beyond the body

# tap switch, origin at the shared drain
TAP_HALF = 0.98            # source end to drain centre: 0.34 + 0.45 + 0.19
TAP_WIDTH = 0.3
GATE_X = 0.415             # gate centre from the drain centre
GATE_L = 0.45
GATE_PAD_Y = 0.55          # gate contact below the active, under its row line
STRAP_X = 0.3              # source strap from the tap's cell boundary

# column switches, one two-gate device per pair of columns
COLUMN_Y = -11.0
COLUMN_WIDTH = 1.0

LEFT_EDGE = -11.0
SPINE_LEFT = (-7.0, -6.6)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "ThickGateOx": (44, 0), "EXTBlock": (111, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
}


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.layers = {name: self.layout.layer(*gds) for name, gds in LAYERS.items()}
        self.rppd_cells = {}

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layers[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, cell, layer, x, y, size):
        self.box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contact(self, cell, x, y):
        self.square(cell, "Cont", x, y, 0.16)

    def via1(self, cell, x, y):
        self.square(cell, "Via1", x, y, 0.19)

    def via2(self, cell, x, y):
        self.square(cell, "Via2", x, y, 0.19)

    def place(self, parent, child, x, y, rotation=0):
        parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(rotation, False, x, y)))

    def label(self, cell, metal, name, x1, y1, x2, y2):
        self.box(cell, metal + ".pin", x1, y1, x2, y2)
        cell.shapes(self.layers[metal + ".text"]).insert(
            db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    def rppd(self, width, length):
        """The kit's rppd, one variant per size."""
        key = (width, length)
        if key not in self.rppd_cells:
            self.rppd_cells[key] = self.layout.create_cell(
                "rppd", "SG13_dev", {"w": width, "l": length})
        return self.rppd_cells[key]

    def horizontal_rppd(self, parent, width, length, x_centre, y_bottom):
        """rppd turned so that its body runs along x, centred on x_centre.

        The PCell's body runs along y from 0 to l, so R90 puts it at x from -l to 0.
        """
        body = micron(length)
        self.place(parent, self.rppd(width, length), x_centre + body / 2, y_bottom, rotation=1)
        return x_centre - body / 2 - HEAD, x_centre + body / 2 + HEAD


def micron(value):
    return float(value.rstrip("u"))


def head_m1(x_edge, inward):
    """x range of the Metal1 of an rppd head whose poly ends at x_edge."""
    return (x_edge, x_edge + 0.3) if inward > 0 else (x_edge - 0.3, x_edge)


# Unit cell

def unit_cell(drawing, length=UNIT_L):
    """An even-row unit: the rppd below the channel and half of its tap switch.

    The origin is the shared drain on the column bus. The unit's lower end is its
    left head, and the switch source is strapped to it in Metal1.
    """
    cell = drawing.layout.create_cell(f"kalora_unit_{length.replace('.', 'p')}")
    y_top = -CHANNEL / 2
    left, right = drawing.horizontal_rppd(cell, UNIT_W, length, 0.0, y_top - UNIT_HEIGHT)
    boundary = -PITCH_X / 2

    # active from the source end to the drain centre
    drawing.box(cell, "Activ", -TAP_HALF, -TAP_WIDTH / 2, 0, TAP_WIDTH / 2)

    # gate, its pad and the via to the row line
    gate = -GATE_X
    drawing.box(cell, "GatPoly", gate - GATE_L / 2, -GATE_PAD_Y - 0.15,
                gate + GATE_L / 2, TAP_WIDTH / 2 + 0.18)
    drawing.contact(cell, gate, -GATE_PAD_Y)
    drawing.square(cell, "Metal1", gate, -GATE_PAD_Y, 0.31)
    drawing.via1(cell, gate, -GATE_PAD_Y)

    # drain stack up to the bus
    drawing.contact(cell, 0, 0)
    drawing.box(cell, "Metal1", -0.15, -0.2, 0.15, 0.2)
    drawing.via1(cell, 0, 0)
    drawing.box(cell, "Metal2", -0.31, -0.12, 0.31, 0.12)
    drawing.via2(cell, 0, 0)

    # source strapped to the lower end
    source = -TAP_HALF + 0.15
    drawing.contact(cell, source, 0)
    strap = boundary + STRAP_X
    drawing.box(cell, "Metal1", strap - 0.1, -0.15, source + 0.13, 0.15)
    drawing.box(cell, "Metal1", strap - 0.1, y_top - 0.3, strap + 0.1, 0.15)

    return cell


# Row pair

def pair_base(pair):
    """y of the tie strip below a pair of rows."""
    return pair * PITCH_PAIR


def row_bottom(row):
    base = pair_base(row // 2)
    return base + STRIP / 2 + (row % 2) * (UNIT_HEIGHT + CHANNEL)


def channel_y(pair):
    return pair_base(pair) + STRIP / 2 + UNIT_HEIGHT + CHANNEL / 2


def column_centre(column):
    return column * PITCH_X + PITCH_X / 2


def boundary_x(column):
    """x of the boundary on the left of a column."""
    return column * PITCH_X


def row_pair(drawing, top, pair, unit):
    y = channel_y(pair)
    for column in range(COLUMNS):
        x = column_centre(column)
        drawing.place(top, unit, x, y)
        drawing.place(top, unit, x, y, rotation=2)

    # thick oxide over the whole channel
    drawing.box(top, "ThickGateOx", column_centre(0) - TAP_HALF - 0.27, y - 0.75,
                column_centre(COLUMNS - 1) + TAP_HALF + 0.27, y + 0.75)

    # row lines, labelled at the left edge
    x_end = column_centre(COLUMNS - 1) + 1.0
    for row, side in ((2 * pair, -1), (2 * pair + 1, 1)):
        y_line = y + side * GATE_PAD_Y
        drawing.box(top, "Metal2", LEFT_EDGE, y_line - 0.13, x_end, y_line + 0.13)
        drawing.label(top, "Metal2", f"ROW{row}", LEFT_EDGE, y_line - 0.13,
                      LEFT_EDGE + 0.5, y_line + 0.13)

    # taps between neighbouring units of both rows
    for column in range(1, COLUMNS):
        x = boundary_x(column)
        for row in (2 * pair, 2 * pair + 1):
            bottom = row_bottom(row)
            drawing.box(top, "Metal1", x - 0.505, bottom + 0.02, x + 0.505, bottom + UNIT_HEIGHT - 0.02)

    for row in (2 * pair, 2 * pair + 1):
        merge_implants(drawing, top, row_bottom(row))

    # fold at the right end, through the channel
    x_fold = boundary_x(COLUMNS)
    drawing.box(top, "Metal1", x_fold - 0.505, y - CHANNEL / 2 - 0.3,
                x_fold - 0.205, y + CHANNEL / 2 + 0.3)

    # fold at the left end, across the tie strip below
    if pair > 0:
        x = boundary_x(0) + 0.355
        base = pair_base(pair)
        drawing.box(top, "Metal2", x - 0.13, base - 1.145, x + 0.13, base + 1.145)
        drawing.via1(top, x, base - 1.0)
        drawing.via1(top, x, base + 1.0)


# Substrate ties and dummies

def merge_implants(drawing, top, bottom):
    """Join the pSD and EXTBlock of a row of units, dummies included.

    The 0.41 um poly space between units leaves only 0.05 um between their
    implants, below pSD.b and EXTB.b, so the gaps are filled instead.
    """
    for column in range(0, COLUMNS + 1):
        x = boundary_x(column)
        for layer in ("pSD", "EXTBlock"):
            drawing.box(top, layer, x - 0.4, bottom - 0.18, x + 0.4, bottom + UNIT_HEIGHT + 0.18)


def tie_strip(drawing, top, y, x_left, x_right):
    drawing.box(top, "Activ", x_left, y - 0.15, x_right, y + 0.15)
    drawing.box(top, "pSD", x_left - 0.03, y - 0.18, x_right + 0.03, y + 0.18)
    for index in range(int((x_right - x_left - 0.3) / 1.3) + 1):
        drawing.contact(top, x_left + 0.15 + index * 1.3, y)
    drawing.box(top, "Metal1", SPINE_LEFT[0], y - 0.15, spine_right()[1], y + 0.15)


def spine_right():
    x = boundary_x(COLUMNS + 1) + 1.0
    return x, x + 0.4


def dummy(drawing, top, column, row):
    """A dummy unit at a grid place; row -1 is the bottom dummy row and ROWS the top one."""
    bottom = row_bottom(row) if row >= 0 else pair_base(0) - STRIP / 2 - UNIT_HEIGHT
    left, right = drawing.horizontal_rppd(top, UNIT_W, UNIT_L, column_centre(column), bottom)

    # heads to the nearest tie strip, below an even row and above an odd one
    if row % 2 == 0:
        strip, reach = pair_base(row // 2), bottom + 0.02
    else:
        strip, reach = pair_base((row + 1) // 2), bottom + UNIT_HEIGHT - 0.02
    for edge, inward in ((left, 1), (right, -1)):
        x1, x2 = head_m1(edge, inward)
        drawing.box(top, "Metal1", x1, bottom + 0.02, x2, bottom + UNIT_HEIGHT - 0.02)
        drawing.box(top, "Metal1", x1, reach, x2, strip)


def dummy_ring(drawing, top):
    for column in range(-1, COLUMNS + 1):
        dummy(drawing, top, column, -1)
        dummy(drawing, top, column, ROWS)
    merge_implants(drawing, top, pair_base(0) - STRIP / 2 - UNIT_HEIGHT)
    merge_implants(drawing, top, row_bottom(ROWS))
    for row in range(ROWS):
        dummy(drawing, top, -1, row)
        dummy(drawing, top, COLUMNS, row)


# Column switches

def column_switches(drawing, top):
    """Two-gate devices below the ring, pairs sharing the TAP_OUT drain."""
    y = COLUMN_Y
    half = COLUMN_WIDTH / 2
    tap_out_y = y + 1.83
    jog_y = y + 2.5
    bus_top = channel_y(PAIRS - 1) + 0.3

    for first in range(0, COLUMNS, 2):
        x = boundary_x(first + 1)
        drawing.box(top, "Activ", x - TAP_HALF, y - half, x + TAP_HALF, y + half)
        drawing.box(top, "ThickGateOx", x - TAP_HALF - 0.27, y - 1.1, x + TAP_HALF + 0.27, y + 1.1)

        # drain up to the TAP_OUT line
        for dy in (-0.17, 0.17):
            drawing.contact(top, x, y + dy)
        drawing.box(top, "Metal1", x - 0.12, y - 0.3, x + 0.12, tap_out_y + 0.145)
        drawing.via1(top, x, tap_out_y)

        for column, side in ((first, -1), (first + 1, 1)):
            # gate, pad and COL stub down to the bottom edge
            gate = x + side * GATE_X
            drawing.box(top, "GatPoly", gate - GATE_L / 2, y - 0.95, gate + GATE_L / 2, y + half + 0.18)
            drawing.contact(top, gate, y - 0.8)
            drawing.square(top, "Metal1", gate, y - 0.8, 0.31)
            drawing.via1(top, gate, y - 0.8)
            drawing.box(top, "Metal2", gate - 0.13, y - 3.5, gate + 0.13, y - 0.655)
            drawing.label(top, "Metal2", f"COL{column}", gate - 0.13, y - 3.5, gate + 0.13, y - 3.0)

            # source up to the bus
            source = x + side * (TAP_HALF - 0.15)
            for dy in (-0.17, 0.17):
                drawing.contact(top, source, y + dy)
            drawing.box(top, "Metal1", source - 0.12, y - 0.3, source + 0.12, y + 1.245)
            drawing.via1(top, source, y + 1.1)
            drawing.box(top, "Metal2", source - 0.13, y + 0.8, source + 0.13, y + 1.4)
            drawing.via2(top, source, y + 1.1)
            drawing.box(top, "Metal3", source - 0.15, y + 0.9, source + 0.15, jog_y + 0.15)
            bus = column_centre(column)
            drawing.box(top, "Metal3", min(bus, source) - 0.15, jog_y - 0.15,
                        max(bus, source) + 0.15, jog_y + 0.15)
            drawing.box(top, "Metal3", bus - 0.15, jog_y - 0.15, bus + 0.15, bus_top)

    x_right = spine_right()[1] + 4.0
    drawing.box(top, "Metal2", boundary_x(1) - 0.3, tap_out_y - 0.13, x_right, tap_out_y + 0.13)
    drawing.label(top, "Metal2", "TAP_OUT", x_right - 0.5, tap_out_y - 0.13, x_right, tap_out_y + 0.13)


# Reference ends and trim feeds

def references(drawing, top):
    # VREFL is tap 0, the lower end of row 0; TRIM_LO is fed from it
    x_head = boundary_x(0) + 0.355
    y = row_bottom(0) + UNIT_HEIGHT / 2
    left, right = drawing.horizontal_rppd(top, TRIM_W, TRIM_L, -8.9, y - 0.5)
    drawing.via1(top, x_head, y)
    drawing.box(top, "Metal2", right - 0.3, y - 0.13, x_head + 0.15, y + 0.13)
    drawing.via1(top, right - 0.15, y)
    drawing.label(top, "Metal2", "VREFL", SPINE_LEFT[0] - 0.7, y - 0.13, SPINE_LEFT[0] - 0.2, y + 0.13)
    drawing.via1(top, left + 0.15, y)
    drawing.box(top, "Metal2", LEFT_EDGE, y - 0.13, left + 0.3, y + 0.13)
    drawing.label(top, "Metal2", "TRIM_LO", LEFT_EDGE, y - 0.13, LEFT_EDGE + 0.5, y + 0.13)

    # VREFH is tap 1024, the upper end of row 31 at its left head
    y = row_bottom(ROWS - 1) + UNIT_HEIGHT / 2
    drawing.via1(top, x_head, y)
    drawing.box(top, "Metal2", LEFT_EDGE, y - 0.13, x_head + 0.15, y + 0.13)
    drawing.label(top, "Metal2", "VREFH", LEFT_EDGE, y - 0.13, LEFT_EDGE + 0.5, y + 0.13)

    # TRIM_HI is fed from tap 32, the fold at the right end of the first channel
    x_fold = boundary_x(COLUMNS) - 0.355
    y = channel_y(0)
    x_trim = spine_right()[1] + 2.0
    left, right = drawing.horizontal_rppd(top, TRIM_W, TRIM_L, x_trim, y - 0.5)
    drawing.via1(top, x_fold, y)
    drawing.box(top, "Metal2", x_fold - 0.15, y - 0.13, left + 0.3, y + 0.13)
    drawing.via1(top, left + 0.15, y)
    drawing.via1(top, right - 0.15, y)
    x_edge = x_trim + 4.0
    drawing.box(top, "Metal2", right - 0.3, y - 0.13, x_edge, y + 0.13)
    drawing.label(top, "Metal2", "TRIM_HI", x_edge - 0.5, y - 0.13, x_edge, y + 0.13)


# Top cell

def draw(path):
    drawing = Drawing()
    top = drawing.layout.create_cell("kalora_array")
    unit = unit_cell(drawing)

    for pair in range(PAIRS):
        row_pair(drawing, top, pair, unit)
    dummy_ring(drawing, top)
    column_switches(drawing, top)
    references(drawing, top)

    # tie strips between the pairs, above and below the ring and below the column switches
    x_left, x_right = boundary_x(-1) + 0.2, boundary_x(COLUMNS + 1) - 0.2
    strips = [pair_base(pair) for pair in range(PAIRS + 1)] + [COLUMN_Y - 2.2]
    for y in strips:
        tie_strip(drawing, top, y, x_left, x_right)
    for x1, x2 in (SPINE_LEFT, spine_right()):
        drawing.box(top, "Metal1", x1, min(strips) - 0.15, x2, max(strips) + 0.15)
    drawing.label(top, "Metal1", "VSS", SPINE_LEFT[0], -0.15, SPINE_LEFT[1], 0.15)

    path.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(path))
    return drawing.layout


# Datasheet picture

def picture(gds, png, width=800, height=1300):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KLAYOUT_PATH / "tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("--png", type=Path, help="also write a picture of the layout")
    args = parser.parse_args()
    draw(args.gds)
    if args.png:
        picture(args.gds, args.png)


if __name__ == "__main__":
    main()
