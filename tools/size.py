#!/usr/bin/env python3
"""Turn the size targets of design/targets/*.toml into design/sizes.spice through the tables of tools/tables.py."""

import argparse
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

GRID_UM = 0.01
MIN_FINGER_UM = 0.3
MOS_KEYS = {"device", "l", "id", "gm_id", "ng", "w", "reason"}
RES_KEYS = {"device", "r", "w", "b", "reason"}
# kit model: each bend adds 2 w / kappa plus the poly space to the length
BEND_KAPPA = 1.85
BEND_SPACE_UM = 0.18
BEND_WIDTH_DELTA_UM = {"rppd": 0.006, "rhigh": -0.04}
CAP_KEYS = {"device", "c", "reason"}


class SizeError(ValueError):
    pass


def read_table(path):
    if not path.is_file():
        raise SizeError(f"{path} is missing: run make tables first")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    head = lines[0].split(",")
    return [dict(zip(head, line.split(","))) for line in lines[1:]]


def on_grid(value_um):
    return round(value_um / GRID_UM) * GRID_UM


class Tables:
    def __init__(self, folder):
        self.mos = {}
        for kind in ("nmos", "pmos"):
            rows = read_table(folder / f"{kind}.csv")
            by_length = {}
            for row in rows:
                by_length.setdefault(float(row["l_um"]), []).append((float(row["gm_id"]), float(row["id_per_um"])))
            self.mos[kind] = {length: np.array(sorted(points)) for length, points in by_length.items()}
        self.passive = {row["device"]: (float(row["per_square_or_pf_um2"]), float(row["end_ohm_um_or_pf_um"]))
                        for row in read_table(folder / "passive.csv")}

    def current_density(self, kind, length, gm_id):
        """Drain current per um of width at the given gm/ID, interpolated in log L between swept lengths."""
        lengths = sorted(self.mos[kind])
        if not lengths[0] <= length <= lengths[-1]:
            raise SizeError(f"l = {length} um lies outside the swept lengths {lengths[0]} to {lengths[-1]} um")

        def at(swept):
            points = self.mos[kind][swept]
            if not points[0, 0] <= gm_id <= points[-1, 0]:
                raise SizeError(f"gm/ID = {gm_id} is out of reach at l = {swept} um ({points[0, 0]:.1f} to {points[-1, 0]:.1f})")
            return math.exp(np.interp(gm_id, points[:, 0], np.log(points[:, 1])))

        upper = next(swept for swept in lengths if swept >= length)
        lower = max(swept for swept in lengths if swept <= length)
        if upper == lower:
            return at(upper)
        share = math.log(length / lower) / math.log(upper / lower)
        return math.exp((1 - share) * math.log(at(lower)) + share * math.log(at(upper)))


def size_mos(tables, name, entry):
    kind = entry["device"].removeprefix("sg13_lv_")
    length, fingers = float(entry["l"]), int(entry.get("ng", 1))
    if "w" in entry:
        width = float(entry["w"])
        note = f"w given, {entry['reason']}"
    else:
        for key in ("id", "gm_id"):
            if key not in entry:
                raise SizeError(f"{name}: needs id and gm_id, or w")
        width = float(entry["id"]) * 1e-6 / tables.current_density(kind, length, float(entry["gm_id"]))
        note = f"gm/id {entry['gm_id']} at {entry['id']} ua, {entry['reason']}"
    finger = max(MIN_FINGER_UM, on_grid(width / fingers))
    return {"w": f"{finger * fingers:.2f}u", "l": f"{on_grid(length):.2f}u", "ng": str(fingers)}, note


def size_resistor(tables, name, entry):
    sheet, end = tables.passive[entry["device"]]
    width = float(entry["w"])
    length = on_grid((float(entry["r"]) * width - end) / sheet)
    if length < 1:
        raise SizeError(f"{name}: {entry['r']} ohm at w = {width} um is shorter than 1 um; take a narrower resistor")
    note = f"{float(entry['r']):g} ohm, {entry['reason']}"
    bends = entry.get("b", 0)
    if not isinstance(bends, int) or bends < 0:
        raise SizeError(f"{name}: b = {bends!r} must be a whole number of bends, 0 or more")
    if bends and entry["device"] not in BEND_WIDTH_DELTA_UM:
        raise SizeError(f"{name}: the kit's {entry['device']} takes no bends")
    if not bends:
        return {"w": f"{width:.2f}u", "l": f"{length:.2f}u", "r": f"{float(entry['r']):g}"}, note
    bend_um = 2 / BEND_KAPPA * (width + BEND_WIDTH_DELTA_UM[entry["device"]]) + BEND_SPACE_UM
    segment = on_grid((length - bends * bend_um) / (bends + 1))
    if segment < 1:
        raise SizeError(f"{name}: {bends} bends leave segments shorter than 1 um")
    return ({"w": f"{width:.2f}u", "l": f"{segment:.2f}u", "b": str(bends), "r": f"{float(entry['r']):g}"},
            f"{note}, {bends + 1} segments")


def size_capacitor(tables, name, entry):
    area, fringe = tables.passive["cap_cmim"]
    target = float(entry["c"]) * 1e12
    side = on_grid((-4 * fringe + math.sqrt(16 * fringe ** 2 + 4 * area * target)) / (2 * area))
    if side < 1.14:
        raise SizeError(f"{name}: {entry['c']} F needs a plate under the kit's 1.14 um")
    return {"w": f"{side:.2f}u", "l": f"{side:.2f}u", "c": f"{float(entry['c']):g}"}, f"{target * 1e3:.4g} ff, {entry['reason']}"


SIZERS = {"sg13_lv_nmos": (MOS_KEYS, size_mos), "sg13_lv_pmos": (MOS_KEYS, size_mos),
          "rppd": (RES_KEYS, size_resistor), "rhigh": (RES_KEYS, size_resistor), "rsil": (RES_KEYS, size_resistor),
          "cap_cmim": (CAP_KEYS, size_capacitor)}


def size_block(tables, path):
    try:
        targets = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: {error}") from None
    block, lines = path.stem, []
    for device, entry in targets.items():
        name = f"{block}_{device}"
        if not isinstance(entry, dict) or entry.get("device") not in SIZERS:
            raise SizeError(f"{path}: [{device}] needs device = one of {', '.join(SIZERS)}")
        keys, sizer = SIZERS[entry["device"]]
        if unknown := set(entry) - keys:
            raise SizeError(f"{path}: [{device}] has unknown keys {', '.join(sorted(unknown))}")
        if not entry.get("reason"):
            raise SizeError(f"{path}: [{device}] needs a reason")
        try:
            values, note = sizer(tables, name, entry)
        except (KeyError, TypeError, ValueError) as error:
            raise SizeError(f"{path}: [{device}]: {error}") from None
        lines.append(f"* {note}")
        lines.append(".param " + " ".join(f"{name}_{key}={value}" for key, value in values.items()))
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--targets", default="design/targets", help="folder of <block>.toml files")
    parser.add_argument("--tables", default="build/tables", help="folder written by tools/tables.py")
    parser.add_argument("--out", default="design/sizes.spice", help="the .param file to write")
    args = parser.parse_args()
    try:
        paths = sorted(Path(args.targets).glob("*.toml"))
        if not paths:
            raise SizeError(f"no targets in {args.targets}")
        tables = Tables(Path(args.tables))
        text = ["* generated by tools/size.py (make size) from design/targets and the tables of make tables; edit the targets"]
        for path in paths:
            text += ["", f"* {path.stem}", *size_block(tables, path)]
    except (SizeError, OSError) as error:
        sys.exit(f"size: {error}")
    output = Path(args.out)
    temporary = output.with_suffix(".tmp")
    temporary.write_text("\n".join(text) + "\n")
    temporary.replace(output)
    print(f"{output} written from {len(paths)} target files")


if __name__ == "__main__":
    main()
