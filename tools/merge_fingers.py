#!/usr/bin/env python3
"""Turn Magic's extraction of the core into the netlist that the whole-detector sign-off simulates: every wiring
capacitance kept, the shorted dummies dropped, and the fingers of each MOS joined back into the schematic's devices."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
KIT_DEVICES = MOS + ("npn13G2", "rppd", "rhigh", "rsil", "cap_cmim")
# Magic writes model names in lower case
KIT_NAMES = {device.lower() for device in KIT_DEVICES}
SUMMED = ("w", "as", "ad", "ps", "pd")


class MergeError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def si(value):
    """A SPICE number such as 3.46u or 1.1764p."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", value.strip().lower())
    if not match:
        raise MergeError(f"cannot read the number {value!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_sizes(path):
    sizes = {}
    for line in logical_lines(path.read_text()):
        if line.lower().startswith(".param"):
            sizes.update(re.findall(r"(\w+)=(\S+)", line))
    return sizes


def value(text, sizes):
    text = text.strip("{}")
    return si(sizes[text]) if text in sizes else si(text)


def read_subcircuits(folder, top):
    """Every .subckt of the top file and the files that it includes, by name: (ports, element lines)."""
    subcircuits, seen, queue = {}, set(), [folder / top]
    while queue:
        path = queue.pop()
        if path in seen:
            continue
        seen.add(path)
        current = None
        for line in logical_lines(path.read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".include":
                queue.append(path.parent / words[1].strip("'\""))
            elif keyword == ".subckt":
                current = words[1]
                subcircuits[current] = (words[2:], [])
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x"):
                subcircuits[current][1].append(words)
    return subcircuits


def schematic_devices(subcircuits, name, sizes, prefix="", nets=None):
    """The kit MOS of a subcircuit, flattened with the extraction's names for inner nets (xota/tail is xota_tail)."""
    ports, elements = subcircuits[name]
    nets = nets or {port: port for port in ports}
    devices = []
    for words in elements:
        model_at = next(index for index, word in enumerate(words) if index > 0 and (word in KIT_DEVICES or word in subcircuits))
        model, terminals = words[model_at], words[1:model_at]
        mapped = [nets.get(net, f"{prefix}{net}") for net in terminals]
        if model in subcircuits:
            inner = dict(zip(subcircuits[model][0], mapped))
            devices += schematic_devices(subcircuits, model, sizes, f"{prefix}{words[0].lower()}_", inner)
        elif model in MOS:
            params = dict(word.split("=", 1) for word in words[model_at + 1:] if "=" in word)
            devices.append((model, mapped, value(params["l"], sizes), int(value(params.get("ng", "1"), sizes))))
    return devices


def key(model, terminals, length):
    drain, gate, source, bulk = terminals
    return model, gate, bulk, frozenset((drain, source)), round(length * 1e9)


def merge(extracted, subcircuits, sizes, top):
    counts = defaultdict(int)
    for model, terminals, length, _ in schematic_devices(subcircuits, top, sizes):
        counts[key(model, terminals, length)] += 1

    kept, groups, dropped = [], defaultdict(list), 0
    for line in logical_lines(extracted):
        words = line.split()
        if not words[0].upper().startswith("X"):
            kept.append(line)
            continue
        model_at = next((index for index, word in enumerate(words) if word.lower() in KIT_NAMES), None)
        if model_at is None:
            raise MergeError(f"no kit device in the extracted line: {line}")
        terminals = words[1:model_at]
        if len(set(terminals)) == 1:
            dropped += 1
            continue
        if words[model_at] not in MOS:
            kept.append(line)
            continue
        params = dict(word.split("=", 1) for word in words[model_at + 1:])
        groups[key(words[model_at], terminals, si(params["l"]))].append((terminals, params))

    merged = []
    for group, members in groups.items():
        copies = counts.get(group)
        if not copies:
            raise MergeError(f"the extraction has a {group[0]} on gate {group[1]} between {sorted(group[3])} "
                             f"that the schematic lacks")
        if len(members) % copies:
            raise MergeError(f"{len(members)} fingers of {group[0]} on gate {group[1]} do not split into {copies} devices")
        terminals, first = members[0]
        totals = dict.fromkeys(name for name in SUMMED if name in first)
        for name in totals:
            # a finger drawn the other way round has its drain where the first one has its source
            twin = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}.get(name, name)
            totals[name] = sum(si(params[name if members_terminals[0] == terminals[0] else twin])
                               for members_terminals, params in members) / copies
        fingers = len(members) // copies
        sizes_text = " ".join(f"{name}={totals[name]:.6g}" for name in totals)
        layout = f" pre_layout={first['pre_layout']}" if "pre_layout" in first else ""
        for _ in range(copies):
            merged.append(f"Xmerged{len(merged)} {' '.join(terminals)} {group[0]} {sizes_text} l={first['l']} ng={fingers}{layout}")
    return kept, merged, dropped


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", default="build/extracted/core.spice", help="Magic's netlist of signoff extract")
    parser.add_argument("--design", default="design", help="folder of the schematics and sizes.spice")
    parser.add_argument("--top", default="core", help="the subcircuit")
    parser.add_argument("--out", default="build/extracted/core_merged.spice")
    args = parser.parse_args()
    try:
        extracted = Path(args.extracted).read_text()
        design = Path(args.design)
        sizes = read_sizes(design / "sizes.spice")
        subcircuits = read_subcircuits(design, f"{args.top}.sp")
        if args.top not in subcircuits:
            raise MergeError(f"{design}/{args.top}.sp has no .subckt {args.top}")
        kept, merged, dropped = merge(extracted, subcircuits, sizes, args.top)
    except (MergeError, OSError, KeyError, StopIteration) as error:
        sys.exit(f"merge_fingers: {error!r}" if isinstance(error, (KeyError, StopIteration)) else f"merge_fingers: {error}")
    ends = next((index for index, line in enumerate(kept) if line.lower().startswith(".ends")), None)
    if ends is None or not kept[0].lower().startswith(".subckt"):
        sys.exit(f"merge_fingers: {args.extracted} holds no whole .subckt")
    text = [f"* generated by tools/merge_fingers.py (make layout) from {args.extracted}: "
            f"{len(merged)} MOS from their fingers, {dropped} shorted dummies dropped, every capacitance kept",
            *kept[:ends], *merged, *kept[ends:]]
    out = Path(args.out)
    out.write_text("\n".join(text) + "\n")
    print(f"{out} written: {len(merged)} MOS, {dropped} dummies dropped")


if __name__ == "__main__":
    main()
