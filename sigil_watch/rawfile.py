from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import MissingVector, RawfileError, ShortRun, TruncatedRawfile

STOP_TOLERANCE = 1e-6
REQUIRED_KEYS = ("plotname", "flags", "no. variables", "no. points")
KNOWN_FLAGS = {"real", "complex", "padded"}


@dataclass
class Plot:
    title: str
    name: str
    flags: str
    vectors: dict = field(default_factory=dict)
    kinds: dict = field(default_factory=dict)

    @property
    def scale(self):
        return next(iter(self.vectors))

    @property
    def is_complex(self):
        return "complex" in self.flags.split()

    def __contains__(self, name):
        return name.lower() in self.vectors

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise MissingVector(
                f"no vector {name!r} in plot {self.name!r}; it holds {', '.join(self.vectors)}"
            ) from None


def read(path, plots, stop=None):
    """Return the plots of a file that must hold exactly plots of them; with stop, every transient must reach it."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawfileError(f"{path}: {error.strerror}") from error
    if not isinstance(plots, int) or isinstance(plots, bool) or plots < 1:
        raise ValueError(f"plots must be a count of at least one, not {plots!r}")
    if not data:
        raise TruncatedRawfile(f"{path}: empty file")

    # header and data block of each plot
    found = []
    position = 0
    while position < len(data):
        header, position = _read_header(data, position, path)
        if header["format"] == "binary":
            plot, position = _read_binary(data, position, header, path)
        else:
            plot, position = _read_ascii(data, position, header, path)
        found.append(plot)
        position = _skip_blank(data, position)

    # A file cut exactly after one plot is well formed, so only the count that the caller expects finds it.
    if len(found) < plots:
        raise TruncatedRawfile(f"{path}: holds {len(found)} plots of the {plots} expected, so it is cut short")
    if len(found) > plots:
        raise RawfileError(f"{path}: holds {len(found)} plots, more than the {plots} expected")

    if stop is not None:
        check_stop(found, stop, path)
    return found


def read_plot(path, name=None, stop=None, plots=1):
    """Return the one plot whose name starts with name (any plot if the file has one) from a file of plots plots."""
    plots = read(path, plots)
    if name is not None:
        plots = [plot for plot in plots if plot.name.lower().startswith(name.lower())]
    if len(plots) != 1:
        found = "none" if not plots else f"{len(plots)}"
        raise RawfileError(f"{path}: expected one plot named {name!r}, found {found}")
    if stop is not None:
        check_stop(plots, stop, path)
    return plots[0]


def check_stop(plots, stop, path="rawfile"):
    transients = [plot for plot in plots if plot.scale == "time"]
    if not transients:
        raise RawfileError(f"{path}: a stop time was given but the file holds no transient")
    for plot in transients:
        time = plot["time"]
        if time.size == 0:
            raise ShortRun(f"{path}: transient {plot.name!r} holds no points")
        last = float(time[-1])
        if last < stop * (1 - STOP_TOLERANCE):
            raise ShortRun(
                f"{path}: transient ends at {last:.6g} s, short of its stop time {stop:.6g} s"
            )


def _next_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise TruncatedRawfile(f"{path}: header cut short at byte {position}")
    text = data[position:end].decode("latin-1")
    return text.rstrip("\r"), end + 1


def _read_header(data, position, path):
    header = {}
    line, position = _next_line(data, position, path)
    if not line.startswith("Title:"):
        raise RawfileError(f"{path}: garbled header, expected 'Title:' at byte {position}")
    header["title"] = line.partition(":")[2].strip()

    while True:
        line, position = _next_line(data, position, path)
        key, colon, value = line.partition(":")
        if not colon or key != key.strip() or not key:
            raise RawfileError(f"{path}: garbled header line {line!r}")
        key = key.lower()
        if key in ("binary", "values"):
            header["format"] = "binary" if key == "binary" else "ascii"
            break
        if key == "variables":
            header["names"], header["types"], position = _read_variables(data, position, header, path)
            continue
        header[key] = value.strip()

    # required keys, flags and count
    missing = [key for key in REQUIRED_KEYS if key not in header]
    if missing or "names" not in header:
        raise RawfileError(f"{path}: garbled header, missing {', '.join(missing) or 'variables'}")

    flags = set(header["flags"].lower().split())
    if not flags <= KNOWN_FLAGS or len(flags & {"real", "complex"}) != 1:
        raise RawfileError(f"{path}: garbled header, flags {header['flags']!r}")
    header["points"] = _count(header["no. points"], "No. Points", path)
    if header["points"] < 0:
        raise RawfileError(f"{path}: garbled header, negative point count")
    return header, position


def _read_variables(data, position, header, path):
    if "no. variables" not in header:
        raise RawfileError(f"{path}: garbled header, variables listed before their count")
    count = _count(header["no. variables"], "No. Variables", path)
    if count < 1:
        raise RawfileError(f"{path}: garbled header, {count} variables")

    names, types = [], []
    for index in range(count):
        line, position = _next_line(data, position, path)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index) or not line[:1].isspace():
            raise RawfileError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1].lower())
        types.append(fields[2])
    if len(set(names)) != len(names):
        raise RawfileError(f"{path}: duplicate vector names in one plot")
    return names, types, position


def _count(text, key, path):
    try:
        return int(text)
    except ValueError:
        raise RawfileError(f"{path}: garbled header, {key} is {text!r}") from None


def _make_plot(header, columns):
    plot = Plot(title=header["title"], name=header["plotname"], flags=header["flags"])

    # ngspice stores the frequency of an ac plot as complex with a zero imaginary part
    if np.iscomplexobj(columns[0]) and not np.any(columns[0].imag):
        columns[0] = columns[0].real

    for name, kind, column in zip(header["names"], header["types"], columns):
        plot.vectors[name] = column
        plot.kinds[name] = kind
    return plot


def _read_binary(data, position, header, path):
    points = header["points"]
    width = len(header["names"])
    complex_plot = "complex" in header["flags"].lower().split()
    values = points * width * (2 if complex_plot else 1)
    end = position + 8 * values
    if end > len(data):
        raise TruncatedRawfile(
            f"{path}: plot {header['plotname']!r} states {points} points "
            f"but holds {(len(data) - position) // (8 * width * (2 if complex_plot else 1))}"
        )

    table = np.frombuffer(data, dtype="<f8", count=values, offset=position)
    if complex_plot:
        table = table.view("<c16")
    table = table.reshape(points, width)
    columns = [table[:, index].copy() for index in range(width)]
    return _make_plot(header, columns), end


def _read_ascii(data, position, header, path):
    points = header["points"]
    width = len(header["names"])
    complex_plot = "complex" in header["flags"].lower().split()
    table = np.empty((points, width), dtype=complex if complex_plot else float)

    for point in range(points):
        for index in range(width):
            try:
                line, position = _next_line(data, position, path)
            except TruncatedRawfile:
                raise TruncatedRawfile(
                    f"{path}: plot {header['plotname']!r} states {points} points "
                    f"but is cut at point {point}"
                ) from None
            fields = line.split()
            if index == 0:
                if len(fields) == 0 and position >= len(data):
                    raise TruncatedRawfile(f"{path}: plot {header['plotname']!r} cut at point {point}")
                if len(fields) != 2 or fields[0] != str(point):
                    raise _ascii_fault(path, header, point, line, position, data)
            elif len(fields) != 1:
                raise _ascii_fault(path, header, point, line, position, data)
            table[point, index] = _parse_value(fields[-1], complex_plot, path, line)
        position = _skip_blank(data, position)

    columns = [table[:, index].copy() for index in range(width)]
    return _make_plot(header, columns), position


def _ascii_fault(path, header, point, line, position, data):
    if position >= len(data) or line.startswith("Title:"):
        return TruncatedRawfile(
            f"{path}: plot {header['plotname']!r} states {header['points']} points but holds {point}"
        )
    return RawfileError(f"{path}: garbled value line {line!r} at point {point}")


def _parse_value(text, complex_plot, path, line):
    try:
        if complex_plot:
            real, comma, imaginary = text.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawfileError(f"{path}: garbled value line {line!r}") from None


def _skip_blank(data, position):
    while position < len(data) and data[position:position + 1] in (b"\n", b"\r", b" ", b"\t"):
        position += 1
    return position
