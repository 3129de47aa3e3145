"""The reference: level runs at more points a carrier cycle, and how far the CI benches read from them.

At each locked corner the level bench runs at 12 points a cycle, prewarped, at every point of POINTS, and at 24 and 48
points at CONVERGENCE_POINT alone, where 48 points at every point cost too much (about half an hour a run). A point's
reference is its run with the most points a cycle. Where that is the 12-point run, the step error of 12 points at
CONVERGENCE_POINT at the same corner is added to the bound, which takes that step error to stand for the other points.
"""

import csv
import math
from dataclasses import dataclass

from . import MeasurementError

# (dBm, GHz): the levels of detect and the carriers of flat that the reference holds
POINTS = [(-20.0, 77.0), (-10.0, 77.0), (5.0, 77.0), (-10.0, 72.0), (-10.0, 82.0)]
CONVERGENCE_POINT = (-10.0, 77.0)
POINTS_A_CYCLE = (12, 24, 48)
# a run at twice the most points, at CONVERGENCE_POINT and typical alone, checks whether the reference has converged
CHECK_POINTS = 96
CHECK_CORNER = "typical"
# the aim of a bench's distance from the reference, and of the reference's own step error, in dB
AIM_DB = 0.05
# a reference run drifts by less than this share of its output over the last fifth of its dwell
DRIFT_SHARE = 1e-3
COLUMNS = ["corner", "pin_dbm", "freq_ghz", "points", "output_v", "drift_v"]


class Drifting:
    """A run's output and its drift over the last fifth of the dwell."""

    @property
    def drift_share(self):
        """The drift over the last fifth of the dwell as a share of the output."""
        return self.drift / self.output

    @property
    def settled(self):
        return abs(self.drift) < DRIFT_SHARE * abs(self.output)


@dataclass(frozen=True)
class Level(Drifting):
    corner: str
    pin: float
    ghz: float
    points: int
    output: float
    drift: float


def write(levels, path, header):
    """Write the runs' outputs as CSV under a first line that names the generator."""
    with open(path, "w", newline="") as table:
        table.write(f"# {header}\n")
        writer = csv.writer(table, lineterminator="\n")
        writer.writerow(COLUMNS)
        for level in sorted(levels, key=lambda item: (item.corner, item.ghz, item.pin, item.points)):
            writer.writerow([level.corner, f"{level.pin:g}", f"{level.ghz:g}", level.points, repr(level.output),
                             repr(level.drift)])


def read(path):
    """The runs of a reference file; a line that cannot be read is an error with its number."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    body = [(number, line) for number, line in enumerate(lines, 1) if line.strip() and not line.startswith("#")]
    if not body or next(csv.reader([body[0][1]])) != COLUMNS:
        raise MeasurementError(f"{path}: the header is not {','.join(COLUMNS)}")
    levels = []
    for number, line in body[1:]:
        cells = next(csv.reader([line]))
        try:
            corner, pin, ghz, points, output, drift = cells
            level = Level(corner, float(pin), float(ghz), int(points), float(output), float(drift))
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: {line!r} is not {','.join(COLUMNS)}") from None
        if not all(math.isfinite(value) for value in (level.pin, level.ghz, level.output, level.drift)):
            raise MeasurementError(f"{path}, line {number}: a figure is not finite")
        levels.append(level)
    return levels


def check(levels, corners):
    """Raise unless every corner holds every point at 12 points a cycle and the convergence point at each count."""
    keys = [(level.corner, level.pin, level.ghz, level.points) for level in levels]
    twice = sorted({key for key in keys if keys.count(key) > 1})
    if twice:
        raise MeasurementError("the reference has more than one run at " + "; ".join(
            f"{corner} {pin:g} dBm {ghz:g} GHz {points} points" for corner, pin, ghz, points in twice))
    found = set(keys)
    wanted = {(corner, pin, ghz, POINTS_A_CYCLE[0]) for corner in corners for pin, ghz in POINTS}
    wanted |= {(corner, *CONVERGENCE_POINT, points) for corner in corners for points in POINTS_A_CYCLE}
    missing = sorted(wanted - found)
    if missing:
        raise MeasurementError("the reference has no run at " + "; ".join(
            f"{corner} {pin:g} dBm {ghz:g} GHz {points} points" for corner, pin, ghz, points in missing))


def deviations(levels, law):
    """{(corner, dBm, GHz, points): reading less the applied level in dB}."""
    return {(level.corner, level.pin, level.ghz, level.points): float(law.dbm(level.output)) - level.pin
            for level in levels}


def step_errors(levels, law, corners):
    """{corner: {points: deviation at points less that at the most points}} at CONVERGENCE_POINT."""
    found = deviations(levels, law)
    most = POINTS_A_CYCLE[-1]
    return {corner: {points: found[(corner, *CONVERGENCE_POINT, points)] - found[(corner, *CONVERGENCE_POINT, most)]
                     for points in POINTS_A_CYCLE} for corner in corners}


@dataclass(frozen=True)
class Comparison:
    bench: str
    corner: str
    pin: float
    ghz: float
    reading: float
    reference: float
    points: int
    step_error: float

    @property
    def difference(self):
        return self.reading - self.reference

    @property
    def bound(self):
        """The difference, with the step error of the reference's own points a cycle where it has fewer than the most."""
        return abs(self.difference) + abs(self.step_error)


def compare(levels, law, corners, readings):
    """Comparisons of readings {(bench, corner, dBm, GHz): deviation in dB} with the reference."""
    check(levels, corners)
    found = deviations(levels, law)
    steps = step_errors(levels, law, corners)
    compared = []
    for (bench, corner, pin, ghz), reading in readings.items():
        points = max(count for count in POINTS_A_CYCLE if (corner, pin, ghz, count) in found)
        step = 0.0 if points == POINTS_A_CYCLE[-1] else steps[corner][points]
        compared.append(Comparison(bench, corner, pin, ghz, reading, found[(corner, pin, ghz, points)], points, step))
    return compared


def convergence_check(levels, law):
    """(deviation at CHECK_POINTS less that at the most points, the check run) at CONVERGENCE_POINT, or None."""
    runs = [level for level in levels if level.points == CHECK_POINTS and level.corner == CHECK_CORNER
            and (level.pin, level.ghz) == CONVERGENCE_POINT]
    if not runs:
        return None
    found = deviations(levels, law)
    key = (CHECK_CORNER, *CONVERGENCE_POINT)
    return found[(*key, CHECK_POINTS)] - found[(*key, POINTS_A_CYCLE[-1])], runs[0]
