#!/usr/bin/env python3
"""Draw the sigil-watch core for the SG13G2 kit into build/gds/core.gds (make layout)."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_PYTHON = KIT / "libs.tech/klayout/python"
sys.path += [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

# layers and the rules that every hand-drawn shape keeps
LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "psd": (14, 0), "nwell": (31, 0),
         "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
         "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIAS = ["via1", "via2", "via3", "via4"]
VIA_UM = 0.19
PAD_UM = 0.4
VIA_PITCH_UM = 0.48
TEXT_DATATYPE = 25


class LayoutError(ValueError):
    pass


def read_sizes(path=ROOT / "design/sizes.spice"):
    """The .param values of make size, lengths in um."""
    sizes = {}
    for line in path.read_text().splitlines():
        if not line.startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)=(\S+)", line):
            sizes[name] = float(value[:-1]) if value.endswith("u") else float(value)
    return sizes


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.kit_cells = db.Layout()
        self.kit_cells.read(str(KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
        self.cache = {}

    def layer(self, name):
        return self.layout.layer(*LAYER[name])

    def cell(self, name):
        return self.layout.create_cell(name)

    def pcell(self, device, **params):
        """One of the kit's PCells; the kit's code wants lengths as strings such as '3.46u'."""
        key = (device, tuple(sorted(params.items())))
        if key not in self.cache:
            values = {name: (f"{value}u" if isinstance(value, float) else value) for name, value in params.items()}
            cell = self.layout.create_cell(device, "SG13_dev", values)
            if cell is None:
                raise LayoutError(f"the kit has no PCell {device}")
            self.cache[key] = cell
        return self.cache[key]

    def fixed(self, name):
        """A fixed cell of sg13g2_pr.gds, such as npn13G2, ptap1 or ntap1."""
        if name not in self.cache:
            cell = self.layout.create_cell(name)
            cell.copy_tree(self.kit_cells.cell(name))
            self.cache[name] = cell
        return self.cache[name]


def um(value):
    return int(round(value * 1000))


def box(cell, layer, x1, y1, x2, y2):
    drawing = cell.layout()
    shape = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    cell.shapes(drawing.layer(*LAYER[layer])).insert(shape)
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def wire(cell, layer, points, width):
    """A Manhattan path of the given width through points (x, y) in um, squared off half a width past each end."""
    path = db.DPath([db.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
    drawing = cell.layout()
    cell.shapes(drawing.layer(*LAYER[layer])).insert(path.to_itype(drawing.dbu).polygon())


def via_stack(cell, x, y, bottom, top, columns=1, rows=1):
    """Vias from metal bottom to metal top (names m1 to m5) at (x, y), with a pad on every metal between."""
    low, high = METALS.index(bottom), METALS.index(top)
    if low >= high:
        raise LayoutError(f"via_stack from {bottom} to {top}")
    half_x = (columns - 1) * VIA_PITCH_UM / 2 + PAD_UM / 2
    half_y = (rows - 1) * VIA_PITCH_UM / 2 + PAD_UM / 2
    for level in range(low, high + 1):
        box(cell, METALS[level], x - half_x, y - half_y, x + half_x, y + half_y)
    for level in range(low, high):
        for column in range(columns):
            for row in range(rows):
                cx = x + (column - (columns - 1) / 2) * VIA_PITCH_UM
                cy = y + (row - (rows - 1) / 2) * VIA_PITCH_UM
                box(cell, VIAS[level], cx - VIA_UM / 2, cy - VIA_UM / 2, cx + VIA_UM / 2, cy + VIA_UM / 2)


def place(parent, child, x, y, rotation=0, mirror=False):
    """An instance of child with its origin at (x, y) um, turned by a multiple of 90 degrees."""
    transform = db.DTrans(rotation // 90, mirror, x, y)
    parent.insert(db.DCellInstArray(child.cell_index(), transform))
    return transform


def label(cell, net, layer, x, y):
    """A port label on a metal's text layer, over drawn metal of the same net."""
    number = LAYER[layer][0]
    cell.shapes(cell.layout().layer(number, TEXT_DATATYPE)).insert(db.DText(net, db.DTrans(x, y)))


# blocks
# Each block draws on m1 to m3 only (a cap_cmim's own m5 and topmetal1 aside) and returns its cell and
# its pins: for each net, the m3 boxes (block coordinates) where the core lands a via3 from m4.

def _rectifier_vias(cell, layer, x1, y1, x2, y2, size=VIA_UM, space=0.29, margin=(0.07, 0.07)):
    """As many vias as fit in a box, centred on the 10 nm grid."""
    pitch = size + space
    columns = int((x2 - x1 - 2 * margin[0] - size) / pitch + 1e-6) + 1
    rows = int((y2 - y1 - 2 * margin[1] - size) / pitch + 1e-6) + 1
    cx, cy = round((x1 + x2) / 2, 2), round((y1 + y2) / 2, 2)
    for column in range(columns):
        for row in range(rows):
            x = cx + (column - (columns - 1) / 2) * pitch
            y = cy + (row - (rows - 1) / 2) * pitch
            box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def _rectifier_filter(drawing, cell, side, x, y, island, island_y):
    """A cap_cmim of side um with its MIM corner at (x, y), its top plate brought down to m3 on an island at its
    west side, and its bottom plate to m1 at its south-west corner."""
    place(cell, drawing.pcell("cmim", w=side, l=side), x, y)
    left, right = island
    bottom, top = island_y
    box(cell, "topmetal1", left, bottom, x + 1.0, top)
    for layer in ("m5", "m4", "m3"):
        box(cell, layer, left, bottom, right, top)
    _rectifier_vias(cell, "topvia1", left, bottom, right, top, size=0.42, space=0.44, margin=(0.43, 0.43))
    _rectifier_vias(cell, "via4", left, bottom, right, top)
    _rectifier_vias(cell, "via3", left, bottom, right, top)
    via_stack(cell, x + 1.2, y + 1.2, "m1", "m5", 2, 2)
    return x + 1.2, y + 1.2


def draw_rectifier(drawing, sizes):
    cell = drawing.cell("rectifier_block")
    npn, ptap = drawing.fixed("npn13G2"), drawing.fixed("ptap1")
    pins = {net: [] for net in ("vdd", "vss", "b1", "b2", "e1", "e2", "nsink")}

    # hbt array, unit (i, j) centred at (i px, j py), cells abutting on their pSD
    px, py = 6.7, 7.11
    last = 9
    edge_x, edge_y = last * px, last * py

    def gap(g):
        return (g - 0.5) * px

    def hbt(i, j):
        if i in (0, last) or j in (0, last):
            return "dummy"
        return "q1" if 3 <= i <= 6 and 3 <= j <= 6 else "q2"

    for i in range(last + 1):
        for j in range(last + 1):
            place(cell, npn, i * px, j * py)
            if hbt(i, j) == "dummy":
                box(cell, "m1", i * px - 0.35, j * py - 1.26, i * px + 0.35, j * py + 1.25)
            elif hbt(i, j) == "q1":
                via_stack(cell, i * px, j * py, "m2", "m3", 3, 3)

    # dummy ring and substrate ties
    wire(cell, "m1", [(0, 0), (edge_x, 0), (edge_x, edge_y), (0, edge_y), (0, 0)], 0.7)
    tie_left, tie_right, tie_bottom, tie_top = -4.24, edge_x + 4.24, -4.22, edge_y + 4.67
    wire(cell, "m1", [(tie_left, tie_bottom), (tie_right, tie_bottom), (tie_right, tie_top), (tie_left, tie_top),
                      (tie_left, tie_bottom)], 0.5)
    for k in range(last + 1):
        for x, y, end in ((tie_left, k * py, (0, k * py)), (tie_right, k * py, (edge_x, k * py)),
                          (k * px, tie_bottom, (k * px, 0)), (k * px, tie_top, (k * px, edge_y))):
            place(cell, ptap, x - 0.39, y - 0.39)
            wire(cell, "m1", [end, (x, y)], 0.5)

    # collector and base strips of each row
    strip = (-1.92, -1.02)
    for j in range(1, last):
        y = j * py
        box(cell, "m1", gap(1) - 2.12, y + 1.01, gap(9) + 2.12, y + 2.6)
        cuts = [gap(1) + 0.12, gap(9) - 0.12]
        if 3 <= j <= 6:
            cuts[1:1] = [gap(3) - 0.15, gap(3) + 0.15, gap(7) - 0.15, gap(7) + 0.15]
        for left, right in zip(cuts[::2], cuts[1::2]):
            box(cell, "m1", left, y + strip[0], right, y + strip[1])

    # vdd and b2 straps, pinned at the top edge
    pin_bottom = tie_top + 0.7
    straps = [("vdd", gap(1) - 2.12), ("b2", gap(1) + 0.12), ("b2", gap(9) - 2.12), ("vdd", gap(9) + 0.12)]
    for net, left in straps:
        right = left + 2.0
        box(cell, "m2", left, py + strip[0], right, pin_bottom + 2.0)
        pins[net].append(box(cell, "m3", left, pin_bottom, right, pin_bottom + 2.0))
        _rectifier_vias(cell, "via2", left, pin_bottom, right, pin_bottom + 2.0)
        for j in range(1, last):
            low, high = (1.01, 2.6) if net == "vdd" else strip
            _rectifier_vias(cell, "via1", left, j * py + low, right, j * py + high)

    # b1 straps between the q1 columns, pinned over the centre
    for g, first, final in ((4, 3, 6), (5, 4, 5), (6, 3, 6)):
        box(cell, "m2", gap(g) - 1.0, first * py + strip[0], gap(g) + 1.0, final * py + strip[1])
        for j in range(first, final + 1):
            _rectifier_vias(cell, "via1", gap(g) - 1.0, j * py + strip[0], gap(g) + 1.0, j * py + strip[1])
    centre_x, centre_y = gap(5), 4.5 * py
    pins["b1"].append(box(cell, "m3", centre_x - 0.8, centre_y - 0.8, centre_x + 0.8, centre_y + 0.8))
    _rectifier_vias(cell, "via2", centre_x - 0.8, centre_y - 0.8, centre_x + 0.8, centre_y + 0.8)

    # e2 columns and the buses above and below q1
    bus_low, bus_high = (py - 3.55, py - 2.0), (8 * py + 2.0, 8 * py + 3.55)
    for i in range(1, last):
        x = i * px
        spans = [(bus_low[0], bus_high[1])]
        if 3 <= i <= 6:
            spans = [(bus_low[0], 2 * py + 0.77), (7 * py - 0.785, bus_high[1])]
        for bottom, top in spans:
            box(cell, "m2", x - 0.925, bottom, x + 0.925, top)
        for bottom, top in (bus_low, bus_high):
            _rectifier_vias(cell, "via2", x - 0.925, bottom, x + 0.925, top)
    box(cell, "m3", px - 0.925, bus_high[0], 8 * px + 0.925, bus_high[1])

    # filters east of the array, filter_1 level with q1
    island = (edge_x + 5.0, edge_x + 7.6)
    filter_x = island[1] + 1.4
    side_1, side_2 = sizes["rectifier_filter_1_w"], sizes["rectifier_filter_2_w"]
    plane = (3 * px - 1.6, 3 * py + strip[1] + 0.15, island[1], 6 * py + 3.3)
    filter_1_y = round(centre_y - side_1 / 2, 2)
    filter_2_y = round(filter_1_y - 2.2 - side_2, 2)
    ground_1 = _rectifier_filter(drawing, cell, side_1, filter_x, filter_1_y, island,
                                 (filter_1_y + 0.5, filter_1_y + side_1 - 0.5))
    ground_2 = _rectifier_filter(drawing, cell, side_2, filter_x, filter_2_y, island,
                                 (filter_2_y + 0.5, filter_1_y - 1.8))
    wire(cell, "m1", [(tie_right, ground_1[1]), ground_1], 0.6)

    # e1 comb over q1 out to filter_1
    # Slots over the b1 base strips and around the b1 pin keep the base to emitter wiring capacitance down.
    openings = [(centre_x - 1.6, centre_y - 1.6, centre_x + 1.6, centre_y + 1.6)]
    for j in range(4, 7):
        openings.append((plane[0] - 0.1, j * py + strip[0] - 0.15, gap(7) + 0.1, j * py + strip[1] + 0.15))
    sheet = db.Region(db.DBox(*plane).to_itype(drawing.layout.dbu))
    for opening in openings:
        sheet -= db.Region(db.DBox(*opening).to_itype(drawing.layout.dbu))
    cell.shapes(drawing.layer("m3")).insert(sheet)
    pins["e1"].append(db.DBox(edge_x + 3.0, centre_y - 0.7, edge_x + 4.4, centre_y + 0.7))
    box(cell, "m3", px - 0.925, bus_low[0], island[1], bus_low[1])
    pins["e2"].append(db.DBox(edge_x + 3.1, bus_low[0] + 0.075, edge_x + 4.5, bus_low[1] - 0.075))

    # sink array, rows alternately flipped so that neighbours share gate and drain bands
    width, length = sizes["rectifier_sink_w"], sizes["rectifier_sink_l"]
    nmos = drawing.pcell("nmos", w=width, l=length, ng=1)
    pitch, columns, rows = length + 1.2, 19, 6
    drain_band, gate_band = 1.74, 0.7
    drain = length + 0.53
    left_x = gap(5) - (length / 2 + 0.34) - (columns // 2) * pitch
    right_x = left_x + (columns - 1) * pitch + length + 0.68
    drains = [left_x + column * pitch + drain for column in range(columns)]
    row_y = [tie_bottom - 1.62 - rows * width - 3 * drain_band - 2 * gate_band]
    for row in range(1, rows):
        row_y.append(row_y[-1] + width + (drain_band if row % 2 else gate_band))

    def sink(column, row):
        if column in (0, columns - 1) or row in (0, rows - 1):
            return "dummy"
        if column == columns // 2:
            return "diode"
        return "s1" if row in (2, 3) and 5 <= column <= 13 else "s2"

    def local(column, row, layer, x1, y1, x2, y2):
        """A box in a unit's own frame, gate side at y < 0 and drain side at y > w."""
        x0, y0 = left_x + column * pitch, row_y[row]
        flip = -1 if row % 2 else 1
        base = y0 + width if row % 2 else y0
        return box(cell, layer, x0 + x1, base + flip * y1, x0 + x2, base + flip * y2)

    contacts = int((length - 0.3) / 0.5) + 1
    for column in range(columns):
        for row in range(rows):
            kind, x0 = sink(column, row), left_x + column * pitch
            if row % 2:
                place(cell, nmos, x0, row_y[row] + width, mirror=True)
            else:
                place(cell, nmos, x0, row_y[row])
            if row not in (1, 3):
                local(column, row, "poly", 0.34, -0.6, 0.34 + length, -0.1)
                for k in range(contacts):
                    xc = 0.34 + length / 2 + (k - (contacts - 1) / 2) * 0.5
                    local(column, row, "cont", xc - 0.08, -0.43, xc + 0.08, -0.27)
            local(column, row, "m1", 0.07, width - 0.06, 0.23, width + 0.87)
            if kind == "dummy":
                if row not in (1, 3):
                    local(column, row, "m1", 0.07, -0.48, length + 0.61, -0.22)
                local(column, row, "m1", 0.07, -0.3, 0.23, 0.05)
                local(column, row, "m1", length + 0.45, -0.3, length + 0.61, 0.05)
                local(column, row, "m1", length + 0.45, width - 0.06, length + 0.61, width + 0.87)
            elif kind == "diode":
                local(column, row, "m1", length + 0.45, -0.3, length + 0.61, 0.05)
            else:
                local(column, row, "m1", drain - 0.15, width - 0.06, drain + 0.15, width + 0.45)
                local(column, row, "via1", drain - 0.095, width + 0.205, drain + 0.095, width + 0.395)
                local(column, row, "m2", drain - 0.15, width + 0.15, drain + 0.15, width + 1.02)
                local(column, row, "via2", drain - 0.095, width + 0.775, drain + 0.095, width + 0.965)

    # gate strips, nsink in the two inner gate bands
    for row in (0, rows - 1):
        local(0, row, "m1", 0.07, -0.48, right_x - left_x - 0.07, -0.22)
    for row in (2, 4):
        local(1, row, "m1", 0.41, -0.48, (columns - 3) * pitch + length + 0.27, -0.22)

    # nsink spines joining the gate bands, pinned between them
    spines = [left_x + column * pitch for column in (columns // 2 - 1, columns // 2 + 1)]
    for x in spines:
        box(cell, "m2", x + 0.3, row_y[2] - 1.0, x + 1.7, row_y[4] - 0.2)
        for row in (2, 4):
            _rectifier_vias(cell, "via1", x + 0.3, row_y[row] - 0.48, x + 1.7, row_y[row] - 0.22, margin=(0.07, 0.035))
    nsink_y = row_y[2] - 0.35
    pins["nsink"].append(box(cell, "m3", spines[0] + 0.3, nsink_y - 0.6, spines[1] + 1.7, nsink_y + 0.6))
    for x in spines:
        _rectifier_vias(cell, "via2", x + 0.3, nsink_y - 0.6, x + 1.7, nsink_y + 0.6)

    # source rails, drain tracks (e1 in the middle of the centre band, e2 elsewhere) and the end spines
    west_spine, east_spine = (left_x - 3.0, left_x - 1.6), (right_x + 1.6, right_x + 3.0)
    for row in (0, 2, 4):
        rail = row_y[row] + width + 0.87
        box(cell, "m1", left_x - 1.3, rail - 0.2, right_x + 1.3, rail + 0.2)
        tracks = [(west_spine[0], east_spine[1])]
        if row == 2:
            tracks = [(west_spine[0], drains[4] + 0.5), (drains[5] - 0.5, drains[13] + 0.5),
                      (drains[14] - 0.5, east_spine[1])]
        for start, end in tracks:
            box(cell, "m3", start, rail - 0.5, end, rail + 0.5)
        for spine in (west_spine, east_spine):
            _rectifier_vias(cell, "via2", spine[0], rail - 0.5, spine[1], rail + 0.5)
    track_low = row_y[0] + width + 0.87 - 0.5
    box(cell, "m2", west_spine[0], track_low, west_spine[1], row_y[4] + width + 1.37)
    box(cell, "m2", east_spine[0], track_low, east_spine[1], bus_low[1])
    _rectifier_vias(cell, "via2", east_spine[0], bus_low[0], east_spine[1], bus_low[1])

    # e1 link from the sinks up gap 5 into the plane
    link_bottom = row_y[2] + width + 0.37
    box(cell, "m2", gap(5) - 1.0, link_bottom, gap(5) + 1.0, 3 * py + 1.0)
    _rectifier_vias(cell, "via2", gap(5) - 1.0, link_bottom, gap(5) + 1.0, link_bottom + 1.0)
    _rectifier_vias(cell, "via2", gap(5) - 1.0, plane[1], gap(5) + 1.0, 3 * py + 1.0)

    # substrate ties of the sink array, joined to the hbt ring and to filter_2
    tie_low = row_y[0] - 1.98
    for x, corner in ((left_x - 1.3, 0), (right_x + 0.4, edge_x)):
        box(cell, "m1", x, tie_low, x + 0.9, tie_bottom)
        box(cell, "m1", min(x, corner - 0.25), tie_bottom - 0.3, max(x + 0.9, corner + 0.25), tie_bottom + 0.25)
        for row in range(rows):
            place(cell, ptap, x + 0.02 if x < left_x else x + 0.1, row_y[row] + width / 2 - 0.39)
    for column in range(columns):
        x = left_x + column * pitch + length / 2 + 0.34
        place(cell, ptap, x - 0.39, tie_low)
        box(cell, "m1", x - 0.25, tie_low + 0.5, x + 0.25, row_y[0] - 0.3)
    for i in range(1, last):
        box(cell, "m1", i * px - 0.25, row_y[-1] + width + 0.3, i * px + 0.25, tie_bottom)
    wire(cell, "m1", [(right_x + 0.85, ground_2[1]), ground_2], 0.6)

    # vss pins on the west ties and under the sinks
    for x, y in ((tie_left, centre_y), (gap(5), tie_low + 0.39)):
        via_stack(cell, x, y, "m1", "m3", 2, 2)
        pins["vss"].append(box(cell, "m3", x - 0.6, y - 0.6, x + 0.6, y + 0.6))

    # lower-left corner to the origin
    shift = cell.dbbox().p1
    dx, dy = -round(shift.x, 2), -round(shift.y, 2)
    cell.transform(db.Trans(um(dx), um(dy)))
    return cell, {net: [pin.moved(dx, dy) for pin in boxes] for net, boxes in pins.items()}


def draw_amplifier(drawing, sizes):
    raise LayoutError("the amplifier is not drawn yet")


def draw_network(drawing, sizes):
    raise LayoutError("the feedback network is not drawn yet")


BLOCKS = {"rectifier": draw_rectifier, "amplifier": draw_amplifier, "network": draw_network}


def write_block(drawing, name, out):
    """A block alone as its own top cell, with its pins labelled, to check it by itself."""
    cell, pins = BLOCKS[name](drawing, read_sizes())
    for net, boxes in pins.items():
        centre = boxes[0].center()
        label(cell, net, "m3", centre.x, centre.y)
    drawing.layout.write(str(out))


def draw_core(drawing):
    raise LayoutError("the core is not assembled yet")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/gds/core.gds"), help="the GDS to write")
    parser.add_argument("--block", choices=sorted(BLOCKS), help="write one block alone, labelled, instead of the core")
    args = parser.parse_args()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing = Drawing()
    try:
        if args.block:
            write_block(drawing, args.block, out)
        else:
            draw_core(drawing)
            drawing.layout.write(str(out))
    except (LayoutError, OSError, KeyError) as error:
        sys.exit(f"layout: {error}")
    print(f"{out} written")


if __name__ == "__main__":
    main()
