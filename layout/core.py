#!/usr/bin/env python3
"""Draw the sigil-watch core for the SG13G2 kit into build/gds/core.gds (make layout)."""

import argparse
import atexit
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
if not KIT.is_dir():
    sys.exit(f"layout: there is no ihp-sg13g2 kit under PDK_ROOT={os.environ.get('PDK_ROOT', '/opt/pdk')!r}; "
             "set PDK_ROOT to the folder that holds ihp-sg13g2")
KIT_PYTHON = KIT / "libs.tech/klayout/python"
sys.path += [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]

# The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder and deletes
# them, so two runs at once (planted faults build in parallel) race; each run takes a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="kit-pcells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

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


def _grid(start, end, pitch):
    """Via centres at pitch from start to end, centred and on the 10 nm grid."""
    count = int((end - start - VIA_UM) / pitch + 1e-6) + 1
    middle = round((start + end) / 2, 2)
    return [round(middle + (k - (count - 1) / 2) * pitch, 3) for k in range(count)]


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
    # The east straps join the west ones over metal3 bars along the top edge, so that only the west pair drops to
    # the channel and no drop crosses the q1 loop's return plane.
    pin_bottom = tie_top + 0.7
    straps = [("vdd", gap(1) - 2.12), ("b2", gap(1) + 0.12), ("b2", gap(9) - 2.12), ("vdd", gap(9) + 0.12)]
    bars = {"b2": (pin_bottom + 2.2, pin_bottom + 3.2), "vdd": (pin_bottom + 3.7, pin_bottom + 4.7)}
    for index, (net, left) in enumerate(straps):
        right = left + 2.0
        box(cell, "m2", left, py + strip[0], right, pin_bottom + 2.0)
        pin = box(cell, "m3", left, pin_bottom, right, bars[net][1])
        if index < 2:
            pins[net].append(pin)
        _rectifier_vias(cell, "via2", left, pin_bottom, right, pin_bottom + 2.0)
        for j in range(1, last):
            low, high = (1.01, 2.6) if net == "vdd" else strip
            _rectifier_vias(cell, "via1", left, j * py + low, right, j * py + high)
    for net, (bottom, top) in bars.items():
        ends = [left for name, left in straps if name == net]
        box(cell, "m3", min(ends), bottom, max(ends) + 2.0, top)

    # b1 straps between the q1 columns, pinned over the centre
    for g, first, final in ((4, 3, 6), (5, 4, 5), (6, 3, 6)):
        box(cell, "m2", gap(g) - 1.0, first * py + strip[0], gap(g) + 1.0, final * py + strip[1])
        for j in range(first, final + 1):
            _rectifier_vias(cell, "via1", gap(g) - 1.0, j * py + strip[0], gap(g) + 1.0, j * py + strip[1])
    # The rf current reaches the bases through a pin on each strap, where one pin over the centre put 3 ohm of
    # vias into the q1 loop; each pin runs 4 um along its strap, the most that stays clear of the emitter stacks,
    # for 24 vias a level, and the landing above covers all three.
    centre_x, centre_y = gap(5), 4.5 * py
    b1_pins = [(gap(g), centre_y, 2.0) for g in (5, 4, 6)]
    b1_pins += [(gap(g), centre_y + side * (py - 0.3), 1.2) for g in (4, 6) for side in (-1, 1)]
    pin_half = (1.2, 2.0)
    for x, y, half in b1_pins:
        pins["b1"].append(box(cell, "m3", x - pin_half[0], y - half, x + pin_half[0], y + half))
        _rectifier_vias(cell, "via2", x - 1.0, y - half, x + 1.0, y + half)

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
    island = (edge_x + 5.0, edge_x + 9.0)
    filter_x = island[1] + 1.4
    side_1, side_2 = sizes["rectifier_filter_1_w"], sizes["rectifier_filter_2_w"]
    plane = (3 * px - 1.6, 3 * py + strip[1] + 0.15, island[1], 6 * py + 3.3)
    filter_1_y = round(centre_y - side_1 / 2, 2)
    filter_2_y = round(filter_1_y - 2.2 - side_2, 2)
    # filter_1's island is cut short of the plate's edges so that the return plane passes round both its ends
    island_1 = (filter_1_y + 4.0, filter_1_y + side_1 - 4.0)
    ground_1 = _rectifier_filter(drawing, cell, side_1, filter_x, filter_1_y, island, island_1)
    ground_2 = _rectifier_filter(drawing, cell, side_2, filter_x, filter_2_y, island,
                                 (filter_2_y + 0.5, filter_1_y - 1.8))
    wire(cell, "m1", [(tie_right, ground_1[1]), ground_1], 0.6)

    # e1 comb over q1 out to filter_1
    # Slots over the b1 base strips and around the b1 pin keep the base to emitter wiring capacitance down.
    openings = [(x - pin_half[0] - 0.8, y - half - 0.8, x + pin_half[0] + 0.8, y + half + 0.8)
                for x, y, half in b1_pins]
    for j in range(4, 7):
        openings.append((plane[0] - 0.1, j * py + strip[0] - 0.15, gap(7) + 0.1, j * py + strip[1] + 0.15))
    sheet = db.Region(db.DBox(*plane).to_itype(drawing.layout.dbu))
    for opening in openings:
        sheet -= db.Region(db.DBox(*opening).to_itype(drawing.layout.dbu))
    cell.shapes(drawing.layer("m3")).insert(sheet)

    # q1 loop's return plane
    # A metal4 vss plane under the e1 sheet carries the loop's return from filter_1's bottom plate, over a via4
    # array, back under the forward path to the rf port at the landing's east edge. It stops at that edge: under
    # the landing it put 22 fF from b1 to vss, across Q1's junction at 77 GHz. It clears the islands by 0.6 um,
    # the wide-metal space, and stays under 35 um tall to need no slits.
    landing_east = centre_x + sizes["top_coupling_w"] / 2 + 0.6
    plate = (filter_x - 0.6, filter_1_y - 0.6, filter_x + side_1 + 0.6, filter_1_y + side_1 + 0.6)
    return_plane = (landing_east, filter_1_y - 1.15, plate[2], plane[3] + 0.45)
    metal4 = db.Region(db.DBox(*return_plane).to_itype(drawing.layout.dbu))
    holes = [(island[0] - 0.6, island_1[0] - 0.6, island[1] + 0.6, island_1[1] + 0.6)]
    for hole in holes:
        metal4 -= db.Region(db.DBox(*hole).to_itype(drawing.layout.dbu))
    cell.shapes(drawing.layer("m4")).insert(metal4)
    for x in _grid(plate[0] + 0.3, plate[2] - 0.3, VIA_PITCH_UM):
        for y in _grid(plate[1] + 0.3, plate[3] - 0.3, VIA_PITCH_UM):
            if max(abs(x - ground_1[0]), abs(y - ground_1[1])) > 1.2:
                box(cell, "via4", x - VIA_UM / 2, y - VIA_UM / 2, x + VIA_UM / 2, y + VIA_UM / 2)

    # e1 pin on a tab below the plane, clear of it for the drop
    tab_bottom = return_plane[1] - 2.7
    box(cell, "m3", edge_x + 3.0, tab_bottom, edge_x + 4.4, plane[1] + 0.5)
    pins["e1"].append(db.DBox(edge_x + 3.0, tab_bottom, edge_x + 4.4, tab_bottom + 1.4))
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
    # sinks longer than the array's pitch allows put the east spine past the e2 bus, which is carried on to it
    if east_spine[1] > island[1]:
        box(cell, "m3", island[1] - 1.0, bus_low[0], east_spine[1], bus_low[1])

    # e1 link from the sinks up gap 5 into the plane
    link_bottom = row_y[2] + width + 0.37
    box(cell, "m2", gap(5) - 1.0, link_bottom, gap(5) + 1.0, 3 * py + 1.0)
    _rectifier_vias(cell, "via2", gap(5) - 1.0, link_bottom, gap(5) + 1.0, link_bottom + 1.0)
    _rectifier_vias(cell, "via2", gap(5) - 1.0, plane[1], gap(5) + 1.0, 3 * py + 1.0)

    # substrate ties of the sink array, joined to the hbt ring and to filter_2
    tie_low = row_y[0] - 1.98
    # narrow sinks bring the rows closer than two ties and their pSD space, so such rows share a tie
    tie_rows = [0]
    for row in range(1, rows):
        if row_y[row] - row_y[tie_rows[-1]] >= 0.84 + 0.31:
            tie_rows.append(row)
    for x, corner in ((left_x - 1.3, 0), (right_x + 0.4, edge_x)):
        box(cell, "m1", x, tie_low, x + 0.9, tie_bottom)
        box(cell, "m1", min(x, corner - 0.25), tie_bottom - 0.3, max(x + 0.9, corner + 0.25), tie_bottom + 0.25)
        for row in tie_rows:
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


MOS_HEAD_UM = 0.45
MOS_LANE_UM = 0.8
MOS_ROW_SPACE_UM = 0.6
MOS_PART_GAP_UM = 3.0


class _MosUnit:
    """One MOS PCell whose fingers are each width um wide, with a net for every gate and every diffusion."""

    def __init__(self, kind, width, length, gates, diffusions):
        self.kind, self.width, self.length = kind, round(width, 3), length
        self.gates, self.diffusions = gates, diffusions
        self.pitch = length + 0.38

    def size(self):
        return self.pitch * len(self.gates) + 0.3


class _MosRow:
    """Units on one active baseline. Gates meet on Metal2 lanes above the row, or below it as sides says.
    Diffusions meet on Metal2 tracks over the active area if tracks is set, else on lanes below the row.
    A None among the units leaves room for a well edge between an nmos and a pmos part."""

    def __init__(self, name, level, units, x, gap, tracks=False, sides=None):
        self.name, self.level, self.units, self.tracks = name, level, units, tracks
        self.sides = sides or {}
        self.offsets, position = [], x
        for unit in units:
            if unit is None:
                position += MOS_PART_GAP_UM - gap
                continue
            self.offsets.append(position)
            position += unit.size() + gap
        self.units = [unit for unit in units if unit is not None]
        self.x0, self.x1 = x, position - gap
        self.top = max(unit.width for unit in self.units)
        self.points, self.columns = {}, {}
        for offset, unit in zip(self.offsets, self.units):
            for index, net in enumerate(unit.gates):
                centre = offset + 0.34 + index * unit.pitch + unit.length / 2
                self.points.setdefault((self.sides.get(net, "top"), net), []).append(centre)
            for index, net in enumerate(unit.diffusions):
                place = "track" if tracks else "bottom"
                self.points.setdefault((place, net), []).append(offset + 0.15 + index * unit.pitch)

    def places(self, net):
        return [place for place, other in self.points if other == net]

    def assign(self):
        self.lanes, self.count = {}, {}
        for place in ("top", "bottom", "track"):
            reach = {net: xs + self.columns.get((p, net), []) for (p, net), xs in self.points.items() if p == place}
            spans = sorted((min(xs), max(xs), net) for net, xs in reach.items())
            ends = []
            for start, end, net in spans:
                lane = next((index for index, last in enumerate(ends) if start - last >= 1.0), len(ends))
                ends[lane:lane + 1] = [end]
                self.lanes[place, net] = (lane, start, end)
            self.count[place] = len(ends)
        tracks = self.count["track"]
        if tracks and self.lane_y("track", tracks - 1) + 0.2 > min(unit.width for unit in self.units):
            raise LayoutError(f"row {self.name} has too many tracks")

    def lane_y(self, place, lane):
        return {"top": self.top + MOS_HEAD_UM + lane * MOS_LANE_UM, "bottom": -MOS_HEAD_UM - lane * MOS_LANE_UM,
                "track": 0.5 + lane * MOS_LANE_UM}[place]

    def extent(self):
        top = self.lane_y("top", self.count["top"] - 1) + 0.2 if self.count["top"] else self.top + 0.4
        bottom = self.lane_y("bottom", self.count["bottom"] - 1) - 0.2 if self.count["bottom"] else -0.4
        return bottom, top

    def landings(self, net):
        return [self.y + self.lane_y(place, self.lanes[place, net][0]) for place in self.places(net)]

    def draw(self, drawing, cell):
        y = self.y
        for offset, unit in zip(self.offsets, self.units):
            ng = len(unit.gates)
            place(cell, drawing.pcell(unit.kind, w=round(unit.width * ng, 3), l=unit.length, ng=ng), offset, y)

            # gate heads
            count = max(1, min(4, int((unit.length + 0.04) / 0.34)))
            for index, net in enumerate(unit.gates):
                left = offset + 0.34 + index * unit.pitch
                centre = left + unit.length / 2
                side = self.sides.get(net, "top")
                if side == "top":
                    head = y + self.top + MOS_HEAD_UM
                    box(cell, "poly", left, y + unit.width, left + unit.length, head + 0.15)
                else:
                    head = y - MOS_HEAD_UM
                    box(cell, "poly", left, head - 0.15, left + unit.length, y)
                xs = [centre + (k - (count - 1) / 2) * 0.34 for k in range(count)]
                for x in xs:
                    box(cell, "cont", x - 0.08, head - 0.08, x + 0.08, head + 0.08)
                box(cell, "m1", xs[0] - 0.13, head - 0.13, xs[-1] + 0.13, head + 0.13)
                self.stub(cell, side, net, centre, head)

            # diffusions
            for index, net in enumerate(unit.diffusions):
                x = offset + 0.15 + index * unit.pitch
                self.stub(cell, "track" if self.tracks else "bottom", net, x, y + 0.1)

        for (place_name, net), (lane, start, end) in self.lanes.items():
            lane_y = y + self.lane_y(place_name, lane)
            wire(cell, "m2", [(start, lane_y), (end, lane_y)], 0.4)
            for x in self.columns.get((place_name, net), []):
                via_stack(cell, x, lane_y, "m2", "m3")

    def stub(self, cell, place_name, net, x, y):
        lane_y = self.y + self.lane_y(place_name, self.lanes[place_name, net][0])
        if place_name != "track" and abs(lane_y - y) > 0.01:
            wire(cell, "m1", [(x, y), (x, lane_y)], 0.2)
        via_stack(cell, x, lane_y, "m1", "m2")


class _TapRow(_MosRow):
    """A row of ptap1 or ntap1 cells under one Metal1 and Metal2 bar."""

    def __init__(self, name, level, tap, net, x0, x1, pitch):
        self.name, self.level, self.tap, self.net = name, level, tap, net
        self.count = int((x1 - x0 - 0.78) / pitch) + 1
        self.x0, self.x1, self.pitch = x0, x0 + (self.count - 1) * pitch + 0.78, pitch
        self.points, self.columns = {("bar", net): [self.x0 + 0.39, self.x1 - 0.39]}, {}

    def assign(self):
        pass

    def extent(self):
        return (-1.2, 2.0) if self.tap == "ntap1" else (-0.3, 1.1)

    def landings(self, net):
        return [self.y + 0.39]

    def draw(self, drawing, cell):
        last = self.x1 - 0.78
        for index in range(self.count):
            x = self.x0 + index * self.pitch
            place(cell, drawing.fixed(self.tap), x, self.y)
            via_stack(cell, x + 0.39, self.y + 0.39, "m1", "m2")
        box(cell, "m1", self.x0 + 0.14, self.y + 0.09, last + 0.64, self.y + 0.69)
        box(cell, "m2", self.x0 + 0.19, self.y + 0.19, last + 0.59, self.y + 0.59)
        for x in self.columns.get(("bar", self.net), []):
            via_stack(cell, x, self.y + 0.39, "m2", "m3")


def _metal3_columns(requests, rows):
    """Metal3 columns on a 0.8 um grid, each as near its preferred x as the columns before it allow."""
    placed = []
    for net, names, preferred, pin in requests:
        levels = [rows[name].level for name in names] + {"bottom": [-1], "top": [99]}.get(pin, [])
        span = (min(levels), max(levels))
        if isinstance(preferred, float):
            low, high, candidates = preferred, preferred, [preferred]
        else:
            first = rows[names[0]]
            xs = [x for place in first.places(net) for x in first.points[place, net]]
            centre = sum(xs) / len(xs) if preferred is None else preferred(first)
            low = max(rows[name].x0 for name in names) + 0.3
            high = min(rows[name].x1 for name in names) - 0.3
            candidates = [round(centre + sign * step * MOS_LANE_UM, 2) for step in range(400) for sign in (1, -1)]
        for x in candidates:
            clear = all(abs(x - other) >= (1.3 if pin or other_pin else MOS_LANE_UM) - 0.001
                        for other, other_span, other_pin in placed
                        if other_span[0] <= span[1] and span[0] <= other_span[1])
            if low - 0.001 <= x <= high + 0.001 and clear:
                break
        else:
            raise LayoutError(f"no room for a column of {net}")
        placed.append((x, span, pin))
        for name in names:
            row = rows[name]
            if not row.places(net):
                raise LayoutError(f"{net} is not in row {name}")
            for place_name in row.places(net):
                row.columns.setdefault((place_name, net), []).append(x)
        yield net, x, names, pin


def draw_amplifier(drawing, sizes):
    cell = drawing.cell("amplifier_block")

    def device(kind, name, gates, diffusions):
        return _MosUnit(kind, sizes[name + "_w"] / len(gates), sizes[name + "_l"], gates, diffusions)

    drawn = {}

    def alternate(source, drains):
        return [net for drain in drains for net in (source, drain)] + [source]

    def array(name, level, kind, x, drains, gate, rail, side, names, source):
        """An interdigitated strip with a dummy at each end; names maps each drain net to its size."""
        first = names[drains[1] if drains[0] == source else drains[0]]
        width, length = sizes[first + "_w"] / sizes[first + "_ng"], sizes[first + "_l"]
        for drain, size in names.items():
            fingers = sum((left == drain) + (right == drain) for left, right in zip(drains, drains[1:]))
            drawn[size, drain] = drawn.get((size, drain), 0.0) + fingers * width
        gates = [gate(right if left == source else left) for left, right in zip(drains, drains[1:])]
        dummy = _MosUnit(kind, width, length, [rail], [rail, rail])
        sides = {net: side.get(net, side.get("gate")) for net in set(gates) | {rail}}
        gap = 0.6 if kind == "nmos" else 0.8
        return _MosRow(name, level, [dummy, _MosUnit(kind, width, length, gates, drains), dummy], x, gap, True, sides)

    # fold sinks, bias references and the cmfb tail on iref
    sinks = {"fold_n": "ota_fold_sink", "fold_p": "ota_fold_sink", "iref": "bias_reference",
             "pmos_feed": "bias_pmos_feed", "cmfb_tail": "cmfb_error_tail", "vcp": "bias_pcascode_sink"}
    iref_rows = [
        ("N1", 1, alternate("vss", ["fold_n", "fold_p", "fold_p", "fold_n"]), "bottom"),
        ("N2", 2, alternate("vss", ["fold_p", "fold_n", "fold_n", "fold_p"]), "top"),
        ("N3", 4, ["fold_n", "vss", "iref", "vss", "pmos_feed", "vss", "cmfb_tail", "vss", "fold_p"], "bottom"),
        ("N4", 5, alternate("vss", ["iref", "pmos_feed", "cmfb_tail", "vcp"]), "top"),
    ]
    rows = [array(name, level, "nmos", 1.0, drains, lambda drain: "iref", "vss", {"gate": side}, sinks, "vss")
            for name, level, drains, side in iref_rows]
    right = rows[0].x1

    # tail, top sources and pmos references on vbp
    sources = {"top_n": "ota_top_source", "top_p": "ota_top_source", "ota_tail": "ota_tail",
               "vbp": "bias_pmos_reference", "sink_top": "bias_sink_source"}
    tail = alternate("vdd", ["ota_tail"] * 7)
    vbp_rows = [
        ("PA", 9, ["top_n", "vdd", "top_p", "vdd"] * 3 + ["top_n", "vdd", "top_p"], "bottom"),
        ("PB", 10, tail, "top"),
        ("PC", 12, alternate("vdd", ["ota_tail", "vbp", "vbp", "sink_top", "vbp", "vbp", "ota_tail"]), "bottom"),
        ("PD", 13, tail, "top"),
    ]
    rows += [array(name, level, "pmos", 1.0, drains, lambda drain: "vbp", "vdd", {"gate": side}, sources, "vdd")
             for name, level, drains, side in vbp_rows]
    left_end = rows[-1].x1
    middle = left_end + 4.0

    # input pair, ABBA in one strip and BAAB in the other
    # The pair's well is its own and sits on ota_tail, as the schematic ties the pair's body to its source.
    pair = {"fold_n": "ota_input_pair", "fold_p": "ota_input_pair"}
    inputs = {"fold_n": "x1", "fold_p": "x2"}
    for name, level, order in (("IP1", 9, ["fold_n", "fold_p", "fold_p", "fold_n"]),
                               ("IP2", 11, ["fold_p", "fold_n", "fold_n", "fold_p"])):
        rows.append(array(name, level, "pmos", middle, alternate("ota_tail", order * 2), inputs.get, "ota_tail",
                          {"x1": "top", "x2": "bottom", "ota_tail": "top"}, pair, "ota_tail"))
    pair_end = rows[-1].x1

    for (size, drain), width in drawn.items():
        if abs(width - sizes[size + "_w"]) > 0.005:
            raise LayoutError(f"{size} on {drain} drawn {width:.2f} um wide")

    # cascodes, cmfb error amplifier and bias diodes
    rows.append(_MosRow("S", 7, [
        device("nmos", "bias_ncascode_diode", ["vcn"], ["vss", "vcn"]),
        device("nmos", "bias_pmos_feed_cascode", ["vcn"], ["pmos_feed", "vbp"]),
        device("nmos", "ota_fold_cascode", ["vcn"], ["amp_n", "fold_n"]),
        device("nmos", "ota_control_sink", ["cmc"], ["fold_n", "vss"]),
        device("nmos", "cmfb_control_diode", ["cmc"], ["vss", "cmc"]),
        device("nmos", "ota_control_sink", ["cmc"], ["vss", "fold_p"]),
        device("nmos", "ota_fold_cascode", ["vcn"], ["fold_p", "amp_p"]),
        device("nmos", "cmfb_error_pair", ["sense"] * 4, ["cmfb_tail", "load_sense"] * 2 + ["cmfb_tail"]),
        device("nmos", "cmfb_error_pair", ["vref"] * 4, ["cmfb_tail", "load_reference"] * 2 + ["cmfb_tail"]),
        None,
        device("pmos", "cmfb_error_load", ["load_sense"], ["vdd", "load_sense"]),
        device("pmos", "cmfb_control_mirror", ["load_sense"], ["vdd", "cmc"]),
        device("pmos", "cmfb_error_load", ["load_reference"], ["load_reference", "vdd"]),
        device("pmos", "bias_pcascode_diode", ["vcp"], ["vdd", "vcn"]),
        device("pmos", "bias_pcascode_diode", ["vcp"], ["vcp", "vdd"]),
        device("pmos", "ota_top_cascode", ["vcp"] * 4, ["top_n", "amp_n"] * 2 + ["top_n"]),
        device("pmos", "ota_top_cascode", ["vcp"] * 4, ["top_p", "amp_p"] * 2 + ["top_p"]),
        device("pmos", "bias_sink_cascode", ["vcp"], ["sink_top", "nsink"]),
    ], 1.0, 0.8))
    cascodes = rows[-1]
    pmos_start = next(offset for offset, unit in zip(cascodes.offsets, cascodes.units) if unit.kind == "pmos")

    # substrate and well ties
    rows += [_TapRow(name, level, "ptap1", "vss", 1.0, right, 2.0) for name, level in (("T0", 0), ("T1", 3), ("T2", 6))]
    # The kit derives nBuLay from every NWell, 1 um inside its edge. Each ntap1 brings its own nBuLay square,
    # which must lie wholly within the derived one, so ntap rows keep 1.5 um from every well edge.
    rows += [_TapRow(name, level, "ntap1", "vdd", 2.0, left_end - 1.0, 3.0)
             for name, level in (("Tn1", 8), ("Tn2L", 11), ("Tn3L", 14))]
    rows += [_TapRow(name, level, "ntap1", "ota_tail", middle + 1.0, pair_end - 1.0, 3.0)
             for name, level in (("TnR1", 9), ("TnR2", 11), ("TnR3", 13))]
    rows = {row.name: row for row in rows}

    # columns
    iref_stack = ["T0", "N1", "N2", "T1", "N3", "N4", "T2"]
    vbp_stack = ["Tn1", "PA", "PB", "Tn2L", "PC", "PD", "Tn3L"]
    pair_stack = ["TnR1", "IP1", "TnR2", "IP2", "TnR3"]
    folds = ["N1", "N2", "N3"]
    requests = [
        ("ota_tail", ["PB", "PC", "PD", "IP1", "IP2"], round((left_end + middle) / 2, 2), None),
        ("vss", ["S"] + iref_stack, None, "bottom"),
        ("vss", iref_stack, right - 12.0, "bottom"),
        ("iref", ["N1", "N2", "N3", "N4"], None, "bottom"),
        ("ota_tail", pair_stack, None, None),
        ("vdd", ["S"] + vbp_stack, None, "top"),
        ("vdd", vbp_stack, 12.0, "top"),
        ("x1", ["IP1", "IP2"], None, "top"),
        ("x2", ["IP1", "IP2"], None, "top"),
        ("fold_n", ["IP1", "IP2"] + folds, None, None),
        ("fold_p", ["IP1", "IP2"] + folds, None, None),
        ("amp_n", ["S"], None, "over"),
        ("amp_p", ["S"], None, "over"),
        ("sense", ["S"], None, "over"),
        ("vref", ["S"], None, "over"),
        ("nsink", ["S"], None, "over"),
        ("fold_n", ["S"] + folds, None, None),
        ("fold_p", ["S"] + folds, None, None),
        ("pmos_feed", ["S", "N3", "N4"], None, None),
        ("cmfb_tail", ["S", "N3", "N4"], None, None),
        ("vcp", ["S", "N4"], lambda row: min(row.points["bottom", "vcp"]), None),
        ("vbp", ["S", "PA", "PB", "PC", "PD"], lambda row: min(row.points["bottom", "vbp"]), None),
        ("vbp", ["S", "PA", "PB", "PC", "PD"], lambda row: max(row.points["bottom", "vbp"]), None),
        ("top_n", ["S", "PA"], None, None),
        ("top_p", ["S", "PA"], None, None),
        ("sink_top", ["S", "PC"], None, None),
        ("vcn", ["S"], None, None),
        ("cmc", ["S"], None, None),
        ("load_sense", ["S"], None, None),
        ("load_reference", ["S"], None, None),
    ]
    columns = list(_metal3_columns(requests, rows))

    # stacking
    def stack(names, y):
        for name in names:
            bottom, top = rows[name].extent()
            rows[name].y = y - bottom
            y = rows[name].y + top + MOS_ROW_SPACE_UM
        return y

    for row in rows.values():
        row.assign()
    base = stack(iref_stack + ["S", "Tn1"], 1.0)
    left_top, pair_top = stack(vbp_stack[1:], base), stack(pair_stack, base)
    height = max(left_top, pair_top)
    for row in rows.values():
        row.draw(drawing, cell)

    # wells
    box(cell, "nwell", pmos_start - 1.0, cascodes.y - 1.0, cascodes.x1 + 1.0, rows["Tn1"].y - 1.8)
    box(cell, "nwell", 0.26, rows["Tn1"].y - 1.8, left_end + 0.74, left_top)
    box(cell, "nwell", middle - 0.74, rows["TnR1"].y - 1.8, pair_end + 0.74, pair_top)

    # column wires and pins
    pins = {}
    for net, x, names, pin in columns:
        edge = {"bottom": [0.7], "top": [height - 0.7]}.get(pin, [])
        ys = [y for name in names for y in rows[name].landings(net)] + edge
        if max(ys) > min(ys):
            wire(cell, "m3", [(x, min(ys)), (x, max(ys))], 0.4)
        if pin:
            centre = edge[0] if edge else max(ys)
            pins.setdefault(net, []).append(box(cell, "m3", x - 0.5, centre - 0.5, x + 0.5, centre + 0.5))
    return cell, pins


def _network_terminals(drawing, device, transform):
    """The Metal1 pin boxes of a placed device, left to right."""
    pins = db.Region(device.begin_shapes_rec(drawing.layout.layer(8, 2))).merged()
    boxes = [transform * polygon.bbox().to_dtype(drawing.layout.dbu) for polygon in pins.each()]
    return sorted(boxes, key=lambda terminal: (terminal.left, terminal.bottom))


def _network_snap(value):
    return round(value / 0.005) * 0.005


def draw_network(drawing, sizes):
    cell = drawing.cell("network_block")
    margin, track_pitch, track_width, stub_width = 2.0, 1.25, 0.6, 0.3
    # the outputs' tracks flank sense, and each feedback node sits next to its own capacitor's other plate
    tracks = ["vss", "e1", "x1", "outn", "sense", "outp", "x2", "e2", "balance_p"]
    internal = ["balance_p", "balance_n"]

    def resistor(device, name, bends=True):
        lengths = {"w": sizes[name + "_w"], "l": sizes[name + "_l"]}
        return drawing.pcell(device, **lengths, **({"b": int(sizes[name + "_b"])} if bends else {}))

    # resistor row with terminals up: device, rotation, mirror, space before, nets left to right
    row = [(resistor("rppd", "core_reference_bottom"), 180, False, 0.0, ("vss", "vref")),
           (resistor("rppd", "core_reference_top"), 0, True, 0.62, ("vref", "vdd"))]

    # feedback and balance array, matched pairs side by side, a shorted dummy at each end
    array = [("core_r1", "vss", "vss"), ("core_r1", "e1", "x1"), ("core_r1", "e2", "x2"),
             ("core_r2", "outn", "x1"), ("core_r2", "outp", "x2"), ("core_r1", "e2", "balance_p"),
             ("core_r1", "e2", "balance_n"), ("core_r2", "balance_n", "outn"), ("core_r2", "balance_p", "outp"),
             ("core_r1", "vss", "vss")]
    units = [resistor("rppd", name) for name, _, _ in array]
    pitch = max(unit.dbbox().width() for unit in units) + 0.62
    for index, (unit, (_, left, right)) in enumerate(zip(units, array)):
        row.append((unit, 0, True, 1.0 if index == 0 else pitch - unit.dbbox().width(), (left, right)))

    sense = resistor("rhigh", "cmfb_sense")
    isolation = resistor("rppd", "core_isolation", bends=False)
    row += [(sense, 0, True, 1.0, ("outn", "sense")), (sense, 0, True, 0.62, ("sense", "outp")),
            (isolation, 90, False, 1.5, ("amp_n", "outn")), (isolation, 90, False, 2.0, ("outp", "amp_p"))]

    # capacitor row, mirrored about its centre: device, top plate, bottom plate
    def capacitor(name):
        return drawing.pcell("cmim", w=sizes[name + "_w"], l=sizes[name + "_l"])

    capacitors = [(capacitor("cmfb_sense_cap"), "sense", "outn"), (capacitor("core_cf"), "x1", "outn"),
                  (capacitor("core_c1"), "e1", "x1"), (capacitor("core_c1"), "e2", "x2"),
                  (capacitor("core_cf"), "x2", "outp"), (capacitor("cmfb_sense_cap"), "sense", "outp")]
    capacitor_space = 2.0

    # outline
    extents = [db.DTrans(rotation // 90, mirror, 0, 0) * device.dbbox() for device, rotation, mirror, _, _ in row]
    row_width = sum(space + extent.width() for (_, _, _, space, _), extent in zip(row, extents))
    caps_width = sum(device.dbbox().width() for device, _, _ in capacitors) + capacitor_space * (len(capacitors) - 1)
    width = _network_snap(max(row_width, caps_width) + 2 * margin)
    rail_y = 0.42
    top_y = _network_snap(rail_y + 2.0 - min(extent.bottom for extent in extents))
    track_y = {net: top_y + 2.0 + index * track_pitch for index, net in enumerate(tracks)}
    stack_y = top_y + 2.0 + len(tracks) * track_pitch + 1.5
    plate_y = stack_y + 2.2
    pins, taps = {}, {}

    # resistors
    cursor = _network_snap((width - row_width) / 2)
    ends = []
    for owner, ((device, rotation, mirror, space, nets), extent) in enumerate(zip(row, extents)):
        cursor += space
        transform = place(cell, device, _network_snap(cursor - extent.left), top_y, rotation, mirror)
        ends += [(net, terminal, owner) for net, terminal in zip(nets, _network_terminals(drawing, device, transform))]
        cursor += extent.width()

    # jumpers between neighbouring devices
    upper = sorted((end for end in ends if end[1].center().y > top_y - 3), key=lambda end: end[1].left)
    for (net, left, owner), (next_net, right, next_owner) in zip(upper, upper[1:]):
        if net == next_net and owner != next_owner:
            box(cell, "m1", left.center().x, max(left.bottom, right.bottom), right.center().x, min(left.top, right.top))

    # stubs to the tracks, the rail and local pins
    local = {}
    for net, terminal, _ in ends:
        x, y = _network_snap(terminal.center().x), _network_snap(terminal.center().y)
        if net in tracks and y > top_y - 3:
            wire(cell, "m1", [(x, y), (x, track_y[net])], stub_width)
            via_stack(cell, x, track_y[net], "m1", "m2")
            taps.setdefault(net, []).append(x)
        elif net == "vss":
            wire(cell, "m1", [(x, y), (x, rail_y)], stub_width)
        elif net not in tracks + internal:
            local.setdefault(net, []).append((x, y))
    for net, points in local.items():
        x, y = _network_snap(sum(x for x, _ in points) / len(points)), points[0][1]
        via_stack(cell, x, y, "m1", "m3")
        pins[net] = [box(cell, "m3", x - 0.5, y - 0.5, x + 0.5, y + 0.5)]

    # capacitors, both plates brought down to metal3 below the row
    cursor = _network_snap((width - caps_width) / 2)
    for index, (device, top_net, bottom_net) in enumerate(capacitors):
        plate = device.dbbox()
        x0 = _network_snap(cursor - plate.left)
        place(cell, device, x0, plate_y)
        size = plate.width() + 2 * plate.left
        inner, outer = _network_snap(x0 + 0.3 * size), _network_snap(x0 + 0.7 * size)
        top_x, bottom_x = (inner, outer) if index < len(capacitors) / 2 else (outer, inner)
        box(cell, "topmetal1", top_x - 0.9, stack_y - 0.9, top_x + 0.9, plate_y + 2.0)
        box(cell, "topvia1", top_x - 0.21, stack_y - 0.21, top_x + 0.21, stack_y + 0.21)
        box(cell, "m5", top_x - 0.5, stack_y - 0.5, top_x + 0.5, stack_y + 0.5)
        box(cell, "m5", bottom_x - 0.5, stack_y - 0.5, bottom_x + 0.5, plate_y + plate.bottom + 0.5)
        for x, net in ((top_x, top_net), (bottom_x, bottom_net)):
            via_stack(cell, x, stack_y, "m3", "m5")
            wire(cell, "m3", [(x, stack_y), (x, track_y[net])], 0.4)
            via_stack(cell, x, track_y[net], "m2", "m3")
            taps.setdefault(net, []).append(x)
        cursor += plate.width() + capacitor_space

    # tracks, with a pin at each end; internal nets span only their own taps
    for net, y in track_y.items():
        if net in internal:
            box(cell, "m2", min(taps[net]) - 0.5, y - track_width / 2, max(taps[net]) + 0.5, y + track_width / 2)
            continue
        box(cell, "m2", 0.0, y - track_width / 2, width, y + track_width / 2)
        for x in (0.5, width - 0.5):
            via_stack(cell, x, y, "m2", "m3")
            pins.setdefault(net, []).append(box(cell, "m3", x - 0.5, y - 0.5, x + 0.5, y + 0.5))

    # substrate ties on a rail along the bottom, joined to the vss track at both sides
    box(cell, "m1", 0.25, rail_y - 0.25, width - 0.25, rail_y + 0.25)
    ties = int((width - 4.0) // 10.0)
    for index in range(ties + 1):
        place(cell, drawing.fixed("ptap1"), _network_snap(2.0 + index * (width - 4.0) / ties) - 0.39, rail_y - 0.39)
    for x in (0.5, width - 0.5):
        wire(cell, "m1", [(x, rail_y), (x, track_y["vss"])], stub_width)
        via_stack(cell, x, track_y["vss"], "m1", "m2")

    return cell, pins


BLOCKS = {"rectifier": draw_rectifier, "amplifier": draw_amplifier, "network": draw_network}


def write_block(drawing, name, out):
    """A block alone as its own top cell, with its pins labelled, to check it by itself."""
    cell, pins = BLOCKS[name](drawing, read_sizes())
    for net, boxes in pins.items():
        centre = boxes[0].center()
        label(cell, net, "m3", centre.x, centre.y)
    drawing.layout.write(str(out))


# core assembly
# The blocks sit in a row over a channel of metal5 tracks, one a net, and each pin drops to its track on metal4.
PORTS = ["vdd", "vss", "iref", "b1", "b2", "outp", "outn"]
ROW = ["rectifier", "network", "amplifier"]
BLOCK_GAP_UM = 6.0
TRACKS = ["vdd", "b2", "e1", "e2", "nsink", "x1", "x2", "amp_p", "amp_n", "outp", "outn", "vref", "sense", "iref", "vss"]
TRACK_WIDTH_UM = 0.8
TRACK_PITCH_UM = 1.6
DROP_WIDTH_UM = 0.5
# a drop is wider than 0.39 um and runs further than 1 um, so its metal4 space is 0.24 um (M4.e), not 0.21 (M4.b)
SPACE_UM = 0.24
EDGE_UM = 2.0
# width of the q1 loop's rf port
PORT_UM = 8.0


def clear(shape, taken):
    grown = shape.enlarged(SPACE_UM, SPACE_UM)
    return not any(grown.overlaps(other) for other in taken)


def drop(pin, bottom, taken, reach_um=40.0):
    """The metal4 shapes that take a pin down to the channel: straight down if the lane is clear, else after a jog along the pin's row."""
    centre = pin.center()
    half = DROP_WIDTH_UM / 2
    pad = db.DBox(centre.x - PAD_UM / 2, centre.y - PAD_UM / 2, centre.x + PAD_UM / 2, centre.y + PAD_UM / 2)
    if clear(pad, taken):
        for step in range(int(reach_um / 0.1) + 1):
            for x in (centre.x - step * 0.1, centre.x + step * 0.1):
                x = round(x, 3)
                jog = db.DBox(min(x, centre.x) - half, centre.y - half, max(x, centre.x) + half, centre.y + half)
                lane = db.DBox(x - half, bottom - PAD_UM / 2, x + half, centre.y)
                if clear(jog, taken) and clear(lane, taken):
                    return x, [pad, jog, lane]
    raise LayoutError(f"no clear metal4 lane from the pin at {pin}")


def draw_core(drawing):
    sizes = read_sizes()
    core = drawing.cell("core")
    pins, x = {}, 0.0
    for name in ROW:
        cell, block_pins = BLOCKS[name](drawing, sizes)
        frame = cell.dbbox()
        offset = db.DVector(x - frame.left, -frame.bottom)
        place(core, cell, offset.x, offset.y)
        for net, boxes in block_pins.items():
            pins.setdefault(net, []).extend(box.moved(offset) for box in boxes)
        x += frame.width() + BLOCK_GAP_UM
    metal4 = db.Region(core.begin_shapes_rec(drawing.layer("m4")))
    taken = [polygon.bbox().to_dtype(drawing.layout.dbu) for polygon in metal4.each()]

    # channel
    # Lower pins drop first, so a drop from higher up steps round their pads.
    track_y = {net: -EDGE_UM - TRACK_PITCH_UM * (index + 0.5) for index, net in enumerate(TRACKS)}
    if missing := [net for net in TRACKS if net not in pins]:
        raise LayoutError(f"no block has a pin on {', '.join(missing)}")
    drops = {net: [] for net in TRACKS}
    for net, pin in sorted(((net, pin) for net in TRACKS for pin in pins[net]), key=lambda item: item[1].bottom):
        y = track_y[net]
        x, shapes = drop(pin, y, taken)
        wire(core, "m4", [(pin.center().x, pin.center().y), (x, pin.center().y), (x, y)], DROP_WIDTH_UM)
        taken.extend(shapes)
        via_stack(core, pin.center().x, pin.center().y, "m3", "m4")
        via_stack(core, x, y, "m4", "m5")
        drops[net].append(x)
    for net, xs in drops.items():
        y = track_y[net]
        left = -EDGE_UM if net in PORTS else min(xs)
        wire(core, "m5", [(left, y), (max(xs), y)], TRACK_WIDTH_UM)
        if net in PORTS:
            label(core, net, "m5", left + TRACK_WIDTH_UM / 2, y)

    # rf input
    # The coupling capacitor of the level above sits over the q1 block, so b1 is a metal5 landing of its bottom
    # plate's size there rather than a run to the edge, which would add some 25 ph to the q1 loop.
    pin = pins["b1"][0]
    landing = sizes["top_coupling_w"] / 2 + 0.6
    centre = pin.center()
    box(core, "m5", centre.x - landing, centre.y - landing, centre.x + landing, centre.y + landing)
    for stack in pins["b1"]:
        columns = int((stack.width() - PAD_UM) / VIA_PITCH_UM + 1e-6) + 1
        rows = int((stack.height() - PAD_UM) / VIA_PITCH_UM + 1e-6) + 1
        via_stack(core, stack.center().x, stack.center().y, "m3", "m5", columns, rows)
    label(core, "b1", "m5", centre.x, centre.y)

    # rf port of the q1 loop's return
    # A metal5 vss pad along the landing's east edge, where the level above joins the termination's and the stub's
    # ground. It lands on the return plane's west end over a via4 array.
    port = db.DBox(centre.x + landing + 0.7, centre.y - landing, centre.x + landing + 0.7 + PORT_UM,
                   centre.y + landing)
    box(core, "m5", port.left, port.bottom, port.right, port.top)
    label(core, "vss", "m5", port.center().x, port.center().y)
    dbu = drawing.layout.dbu
    metal4 = db.Region(core.begin_shapes_rec(drawing.layer("m4"))).merged()
    probe = db.DBox(port.right - 1.0, centre.y - 0.1, port.right - 0.8, centre.y + 0.1)
    plane = metal4.interacting(db.Region(probe.to_itype(dbu)))
    if plane.is_empty():
        raise LayoutError("the q1 loop's return plane does not reach the rf port")
    area = (plane & db.Region(port.to_itype(dbu))).sized(um(-0.3))
    candidates = db.Region()
    for x in _grid(port.left, port.right, VIA_PITCH_UM):
        for y in _grid(port.bottom, port.top, VIA_PITCH_UM):
            candidates.insert(db.DBox(x - VIA_UM / 2, y - VIA_UM / 2, x + VIA_UM / 2, y + VIA_UM / 2).to_itype(dbu))
    core.shapes(drawing.layer("via4")).insert(candidates.inside(area))
    return core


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
