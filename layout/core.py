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
