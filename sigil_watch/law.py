import argparse
import math
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares
from scipy.special import i0e

from . import LawError, OutOfRange, SigilError

DBM_FLOOR = -100.0
DBM_CEILING = 40.0


def watts(dbm):
    return 1e-3 * 10.0 ** (np.asarray(dbm, dtype=float) / 10.0)


def dbm(power):
    return 10.0 * np.log10(np.asarray(power, dtype=float) / 1e-3)


def log_i0(x):
    x = np.abs(np.asarray(x, dtype=float))
    return np.log(i0e(x)) + x


@dataclass(frozen=True)
class Law:
    a: float
    b: float
    c: float

    def __post_init__(self):
        for name in ("a", "b", "c"):
            if not math.isfinite(getattr(self, name)):
                raise LawError(f"law constant {name} is not finite")
        if self.a <= 0 or self.b <= 0:
            raise LawError(
                f"law has A = {self.a:.6g} and b = {self.b:.6g}; both must be positive "
                "(a negative gain means the output polarity is swapped)"
            )

    @property
    def responsivity(self):
        """Small-signal slope in volts per watt."""
        return self.a * self.b**2 / 4

    def volts(self, dbm_in):
        return self.a * log_i0(self.b * np.sqrt(watts(dbm_in))) + self.c

    def dbm(self, reading, floor=DBM_FLOOR, ceiling=DBM_CEILING):
        """Input power in dBm that gives the reading; raises OutOfRange outside floor..ceiling."""
        readings = np.atleast_1d(np.asarray(reading, dtype=float))
        low, high = float(self.volts(floor)), float(self.volts(ceiling))
        result = np.empty_like(readings)

        for index, value in enumerate(readings):
            if not math.isfinite(value) or not low <= value <= high:
                raise OutOfRange(
                    f"reading {value:.6g} V is outside the law's range "
                    f"{low:.6g} to {high:.6g} V ({floor:g} to {ceiling:g} dBm)"
                )
            result[index] = brentq(
                lambda level: float(self.volts(level)) - value, floor, ceiling, xtol=1e-10, rtol=1e-14
            )
        return result if np.ndim(reading) else float(result[0])


def power_exponent(dbm_in, volts, offset=0.0):
    """Slope of ln(V - offset) against ln of the rf amplitude: 2 for a square law, 1 for a linear one."""
    amplitude = np.sqrt(watts(dbm_in))
    rise = np.asarray(volts, dtype=float) - offset
    if amplitude.size < 2 or amplitude.shape != rise.shape:
        raise LawError("an exponent needs at least two points of power and reading")
    if np.any(rise <= 0):
        raise LawError("a reading does not rise above the offset")
    slope, _ = np.polyfit(np.log(amplitude), np.log(rise), 1)
    return float(slope)


def responsivity(dbm_in, volts):
    """Least-squares slope of the reading against input power, in volts per watt."""
    power = watts(dbm_in)
    volts = np.asarray(volts, dtype=float)
    if power.size < 2 or power.shape != volts.shape:
        raise LawError("a responsivity needs at least two points of power and reading")
    slope, _ = np.polyfit(power, volts, 1)
    return float(slope)


def initial_guess(dbm_in, volts):
    """Start from the two ends of the sweep: A*b^2/4 at the bottom, A*b at the top."""
    order = np.argsort(dbm_in)
    power, volts = watts(dbm_in)[order], np.asarray(volts, dtype=float)[order]
    if power.size < 4:
        raise LawError(f"a fit of three constants needs at least 4 points, got {power.size}")

    small = (volts[1] - volts[0]) / (power[1] - power[0])
    root = np.sqrt(power)
    large = (volts[-1] - volts[-2]) / (root[-1] - root[-2])
    if small == 0 or large == 0:
        raise LawError("flat readings at one end of the sweep")

    b = 4 * small / large
    a = large / b
    c = volts[0] - small * power[0]
    return a, abs(b), c


def fit(dbm_in, volts):
    """Fit A, b and c by least squares on the relative error; returns (law, rms residual in volts)."""
    dbm_in = np.asarray(dbm_in, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if dbm_in.shape != volts.shape or dbm_in.ndim != 1:
        raise LawError("power and reading columns must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(dbm_in)) and np.all(np.isfinite(volts))):
        raise LawError("the sweep holds a value that is not finite")
    if np.unique(dbm_in).size != dbm_in.size:
        raise LawError("the sweep repeats an input power")

    root = np.sqrt(watts(dbm_in))
    start = initial_guess(dbm_in, volts)

    # Each residual is taken relative to its reading, so that every level weighs alike in input-referred dB
    # and the small readings at the bottom of the range are not lost against the large ones.
    scale = np.abs(volts)
    if not np.all(scale > 0):
        raise LawError("the sweep holds a reading of zero, which cannot be weighed by its size")

    def residual(constants):
        a, b, c = constants
        return (a * log_i0(b * root) + c - volts) / scale

    # b is bounded positive because ln I0 is even in b, so a swapped polarity can only show in A
    solution = least_squares(
        residual,
        start,
        bounds=([-np.inf, 0.0, -np.inf], [np.inf, np.inf, np.inf]),
        x_scale="jac",
        ftol=1e-15,
        xtol=1e-15,
        gtol=1e-15,
        max_nfev=10000,
    )
    if not solution.success:
        raise LawError(f"law fit did not converge: {solution.message}")
    a, b, c = solution.x
    if a <= 0:
        raise LawError(f"law fit gives a negative gain A = {a:.6g} V; the output polarity is swapped")
    rms = float(np.sqrt(np.mean((solution.fun * scale) ** 2)))
    return Law(float(a), float(b), float(c)), rms


def write(law, path, command, rms=None, span=None):
    lines = [f"# generated by {command}", f"a = {law.a!r}", f"b = {law.b!r}", f"c = {law.c!r}"]
    if rms is not None:
        lines.append(f"rms_residual_v = {rms!r}")
    if span is not None:
        lines.append(f"dbm_min = {span[0]!r}")
        lines.append(f"dbm_max = {span[1]!r}")
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LawError(f"{path}: {error.strerror}") from error

    # name = value lines
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        name, equals, value = line.partition("=")
        try:
            if not equals:
                raise ValueError
            values[name.strip()] = float(value)
        except ValueError:
            raise LawError(f"{path}:{number}: garbled line {line!r}") from None

    missing = [name for name in ("a", "b", "c") if name not in values]
    if missing:
        raise LawError(f"{path}: missing {', '.join(missing)}")
    return Law(values["a"], values["b"], values["c"])


def read_sweep(path):
    """Two columns, dBm and volts, comma separated; a header line and # comments are skipped."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise LawError(f"{path}: {error.strerror}") from error

    rows = []
    header = False
    for number, line in enumerate(lines, start=1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        fields = [field.strip() for field in line.split(",")]
        try:
            if len(fields) != 2:
                raise ValueError
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            if rows or header:
                raise LawError(f"{path}:{number}: expected 'dBm, volts', got {line!r}") from None
            header = True
    if not rows:
        raise LawError(f"{path}: no data rows")
    table = np.array(rows)
    return table[:, 0], table[:, 1]


def main(argv=None):
    from .errors import check_rising

    arguments = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m sigil_watch.law")
    commands = parser.add_subparsers(dest="command", required=True)
    fitting = commands.add_parser("fit", help="fit the law to a sweep of dBm and volts")
    fitting.add_argument("--csv", required=True, help="two columns: dBm, volts")
    fitting.add_argument("-o", "--output", required=True, help="law file to write")
    options = parser.parse_args(arguments)

    # sweep, polarity, fit
    try:
        power, volts = read_sweep(options.csv)
        check_rising(power, volts)
        law, rms = fit(power, volts)
    except SigilError as error:
        print(f"law fit failed: {error}", file=sys.stderr)
        return 1

    command = "python -m sigil_watch.law " + shlex.join(arguments)
    write(law, options.output, command, rms=rms, span=(float(power.min()), float(power.max())))
    print(f"law_a = {law.a:.6g}")
    print(f"law_b = {law.b:.6g}")
    print(f"law_c = {law.c:.6g}")
    print(f"law_rms_residual_mv = {rms * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
