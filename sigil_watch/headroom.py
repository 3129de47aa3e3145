"""Saturation margins and unit sink currents of the core's MOS devices, from ngspice's show listing."""

import re
from dataclasses import dataclass
from pathlib import Path

from . import MeasurementError

DEVICE = re.compile(r"^n\.(\S+)\.nsg13_lv_[np]mos:\s*$", re.IGNORECASE)
OTHER_DEVICE = re.compile(r"^\S+:\s*$")
VALUE = re.compile(r"^\s+(vds|vdss|ids)\s+(\S+)\s*$")
PARAMETERS = ("vds", "vdss", "ids")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
# only the detector's own devices; the bench's reference source is no part of it
CORE_PREFIX = "xdut."


@dataclass
class Device:
    vds: float
    vdss: float
    ids: float

    @property
    def margin(self):
        return self.vds - self.vdss


def read_show(text, name="listing"):
    """Every MOS of a show listing, as {instance path: Device}."""
    listed = {}
    device = None
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            device = listed[match[1].lower()] = {}
            continue
        if OTHER_DEVICE.match(line):
            device = None
            continue
        value = VALUE.match(line)
        if value and device is not None:
            try:
                device[value[1]] = float(value[2])
            except ValueError:
                raise MeasurementError(f"{name}: {value[1]} of a device reads {value[2]!r}, not a number") from None

    found = {}
    for path, values in listed.items():
        missing = [parameter for parameter in PARAMETERS if parameter not in values]
        if missing:
            raise MeasurementError(f"{name}: {path} has no {', '.join(missing)}")
        found[path] = Device(*(values[parameter] for parameter in PARAMETERS))
    return found


def read_show_file(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error
    return read_show(text, str(path))


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.split(";")[0].strip())
    return lines


def subcircuits(path, seen=None):
    """Each .subckt of a netlist and the files that it includes, by lower-case name: (ports, element lines)."""
    seen = set() if seen is None else seen
    path = Path(path)
    if path in seen:
        return {}
    seen.add(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            found |= subcircuits(path.parent / words[1].strip("'\""), seen)
        elif keyword == ".subckt":
            current = found[words[1].lower()] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            current[1].append([word.lower() for word in words])
    return found


def mos_key(words):
    """A MOS instance line's device model, gate and pair of channel nets, which names it in any netlist."""
    drain, gate, source = words[1:4]
    return words[5], gate, frozenset((drain, source))


class CoreNames:
    """Schematic names (block.device) of the core's MOS devices, from design/core.sp and its blocks."""

    def __init__(self, design):
        blocks = subcircuits(Path(design) / "core.sp")
        if "core" not in blocks:
            raise MeasurementError(f"{design}/core.sp has no subcircuit core")
        self.blocks = {}
        self.by_nets = {}
        for words in blocks["core"][1]:
            if not words[0].startswith("x") or words[-1] not in blocks:
                continue
            self.blocks[words[0]] = words[-1]
            ports, lines = blocks[words[-1]]
            connection = dict(zip(ports, words[1:-1]))
            for line in lines:
                if len(line) < 6 or line[5] not in MOS_MODELS:
                    continue
                # internal nets come out of the drawn core as instance_net
                nets = [connection.get(net, f"{words[0]}_{net}") for net in line[1:5]]
                key = mos_key([line[0], *nets, line[5]])
                self.by_nets.setdefault(key, []).append(f"{words[-1]}.{line[0][1:]}")
        if not self.by_nets:
            raise MeasurementError(f"the blocks of {design}/core.sp hold no MOS")

    def drawn(self, netlist):
        """Schematic names of each MOS directly under the simulated core, by its instance name."""
        blocks = subcircuits(netlist)
        if "core" not in blocks:
            raise MeasurementError(f"{netlist} holds no subcircuit core")
        return {words[0]: self.by_nets.get(mos_key(words), [])
                for words in blocks["core"][1] if len(words) >= 6 and words[5] in MOS_MODELS}

    def name(self, path, drawn):
        """Schematic names for an instance path: a block's device, or a drawn device by its nets."""
        parts = path.split(".")
        if len(parts) == 4 and parts[:2] == ["xdut", "xcore"] and parts[2] in self.blocks:
            return [f"{self.blocks[parts[2]]}.{parts[3][1:]}"]
        if len(parts) == 3 and parts[:2] == ["xdut", "xcore"] and drawn.get(parts[2]):
            return drawn[parts[2]]
        return [path]


def label(names):
    return names[0] if len(names) == 1 else f"{names[0]} (one of {len(names)} alike)"
