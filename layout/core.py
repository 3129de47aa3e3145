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

def draw_rectifier(drawing, sizes):
    raise LayoutError("the rectifier is not drawn yet")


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


# core assembly
# The blocks sit in a row over a channel of metal5 tracks, one a net, and each pin drops to its track on metal4.
# b1 is the rf input, so it takes a short straight run from the left edge to the rectifier instead.
PORTS = ["vdd", "vss", "iref", "b1", "b2", "outp", "outn"]
ROW = ["rectifier", "network", "amplifier"]
BLOCK_GAP_UM = 6.0
TRACKS = ["vdd", "b2", "e1", "e2", "nsink", "x1", "x2", "amp_p", "amp_n", "outp", "outn", "vref", "sense", "iref", "vss"]
TRACK_WIDTH_UM = 0.8
TRACK_PITCH_UM = 1.6
DROP_WIDTH_UM = 0.5
SPACE_UM = 0.21
EDGE_UM = 2.0


def drop_x(pin, bottom, taken):
    """An x inside the pin where a metal4 drop down to bottom clears every metal4 shape already drawn."""
    margin = DROP_WIDTH_UM / 2 + 0.1
    for step in range(int(pin.width() / 0.1) + 1):
        for x in (pin.center().x + step * 0.1, pin.center().x - step * 0.1):
            if not pin.left + margin <= x <= pin.right - margin:
                continue
            lane = db.DBox(x - DROP_WIDTH_UM / 2 - SPACE_UM, bottom, x + DROP_WIDTH_UM / 2 + SPACE_UM, pin.bottom - SPACE_UM)
            if not any(lane.overlaps(shape) for shape in taken):
                return round(x, 3)
    raise LayoutError(f"no clear metal4 lane under the pin at {pin}")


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
    width = x - BLOCK_GAP_UM
    metal4 = db.Region(core.begin_shapes_rec(drawing.layer("m4")))
    taken = [polygon.bbox().to_dtype(drawing.layout.dbu) for polygon in metal4.each()]

    # channel
    track_y = {net: -EDGE_UM - TRACK_PITCH_UM * (index + 0.5) for index, net in enumerate(TRACKS)}
    for net, y in track_y.items():
        if net not in pins:
            raise LayoutError(f"no block has a pin on {net}")
        xs = []
        for pin in pins[net]:
            x = drop_x(pin, y, taken)
            wire(core, "m4", [(x, pin.center().y), (x, y)], DROP_WIDTH_UM)
            taken.append(db.DBox(x - PAD_UM / 2, y - PAD_UM / 2, x + PAD_UM / 2, pin.center().y + PAD_UM / 2))
            via_stack(core, x, pin.center().y, "m3", "m4")
            via_stack(core, x, y, "m4", "m5")
            xs.append(x)
        left = -EDGE_UM if net in PORTS else min(xs)
        wire(core, "m5", [(left, y), (max(xs), y)], TRACK_WIDTH_UM)
        if net in PORTS:
            label(core, net, "m5", left + TRACK_WIDTH_UM / 2, y)

    # rf input
    for pin in pins["b1"][:1]:
        y = pin.center().y
        wire(core, "m4", [(-EDGE_UM, y), (pin.center().x, y)], pin.height())
        via_stack(core, pin.center().x, y, "m3", "m4")
        label(core, "b1", "m4", -EDGE_UM + 0.5, y)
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
