"""The temperature sweep: the level bench at typical process and supply over temperature, read through the law."""

import csv
import math
from dataclasses import dataclass

from . import MeasurementError
from .errors import worst
from .reference import DRIFT_SHARE, Drifting

CORNER = "typical"
VDD = 1.2
GHZ = 77.0
TEMPS = (-40.0, 0.0, 27.0, 85.0, 125.0)
LEVELS = (-20.0, -10.0, 5.0)
# the aim for the reading's error over temperature, in dB either side of the applied level
AIM_DB = 1.0
COLUMNS = ["corner", "vdd_v", "temp_c", "pin_dbm", "freq_ghz", "output_v", "drift_v", "error_db"]
# the error column is written to six decimals, so a table read back under another law is caught well above rounding
LAW_TOLERANCE_DB = 1e-4


@dataclass(frozen=True)
class Point(Drifting):
    corner: str
    vdd: float
    temp: float
    pin: float
    ghz: float
    output: float
    drift: float
    error: float


def point(corner, vdd, temp, pin, ghz, output, drift, law):
    """A run's point, with its reading through the law less the applied level."""
    return Point(corner, vdd, temp, pin, ghz, output, drift, float(law.dbm(output)) - pin)


def write(points, path, header):
    with open(path, "w", newline="") as table:
        table.write(f"# {header}\n")
        writer = csv.writer(table, lineterminator="\n")
        writer.writerow(COLUMNS)
        for item in sorted(points, key=lambda item: (item.pin, item.temp)):
            writer.writerow([item.corner, f"{item.vdd:g}", f"{item.temp:g}", f"{item.pin:g}", f"{item.ghz:g}",
                             repr(item.output), repr(item.drift), f"{item.error:.6f}"])


def read(path, law):
    """The points of a table, each error checked against law; a line that cannot be read is an error with its
    number."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}; make temperature writes it") from None
    body = [(number, line) for number, line in enumerate(lines, 1) if line.strip() and not line.startswith("#")]
    if not body or next(csv.reader([body[0][1]])) != COLUMNS:
        raise MeasurementError(f"{path}: the header is not {','.join(COLUMNS)}")
    if len(body) < 2:
        raise MeasurementError(f"{path}: no points")

    points = []
    for number, line in body[1:]:
        cells = next(csv.reader([line]))
        try:
            corner, vdd, temp, pin, ghz, output, drift, error = cells
            item = Point(corner, float(vdd), float(temp), float(pin), float(ghz), float(output), float(drift),
                         float(error))
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: {line!r} is not {','.join(COLUMNS)}") from None
        if not all(math.isfinite(value) for value in (item.vdd, item.temp, item.pin, item.ghz, item.output,
                                                       item.drift, item.error)):
            raise MeasurementError(f"{path}, line {number}: a figure is not finite")
        reading = float(law.dbm(item.output)) - item.pin
        if abs(reading - item.error) > LAW_TOLERANCE_DB:
            raise MeasurementError(f"{path}, line {number}: the error {item.error:+.4f} dB is not the law's "
                                   f"{reading:+.4f} dB, so the table was taken against another law; run make "
                                   "temperature again")
        points.append(item)
    return points


def check(points, temps=TEMPS, levels=LEVELS):
    """Raise unless the points are exactly one run at each temperature and level, all at CORNER, VDD and GHZ."""
    for item in points:
        if item.corner != CORNER or not math.isclose(item.vdd, VDD) or not math.isclose(item.ghz, GHZ):
            raise MeasurementError(f"a point at {item.temp:g} C and {item.pin:g} dBm ran at {item.corner}, "
                                   f"{item.vdd:g} V and {item.ghz:g} GHz, not {CORNER}, {VDD:g} V and {GHZ:g} GHz")
    keys = [(item.temp, item.pin) for item in points]
    twice = sorted({key for key in keys if keys.count(key) > 1})
    if twice:
        raise MeasurementError("the sweep has more than one run at " + "; ".join(
            f"{temp:g} C {pin:g} dBm" for temp, pin in twice))
    wanted = {(float(temp), float(pin)) for temp in temps for pin in levels}
    missing = sorted(wanted - set(keys))
    if missing:
        raise MeasurementError("the sweep has no run at " + "; ".join(
            f"{temp:g} C {pin:g} dBm" for temp, pin in missing))
    extra = sorted(set(keys) - wanted)
    if extra:
        raise MeasurementError("the sweep has runs outside its temperatures and levels, at " + "; ".join(
            f"{temp:g} C {pin:g} dBm" for temp, pin in extra))


def worst_by_level(points):
    """{dBm: (signed error of largest magnitude over temperature, its temperature)}."""
    found = {}
    for pin in sorted({item.pin for item in points}):
        level = sorted((item for item in points if item.pin == pin), key=lambda item: item.temp)
        error = worst([item.error for item in level])
        found[pin] = (error, next(item.temp for item in level if item.error == error))
    return found
