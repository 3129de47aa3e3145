"""Design runs through signoff sim at the locked corners, and what their run folders hold."""

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sigil_watch import SigilError, logcheck, post  # noqa: E402

CONFIG = "signoff/sigil_watch.toml"
LIMITS = ROOT / "signoff" / "sigil_watch.limits.toml"

# make variable: lowest, highest, as written in messages, unit
RANGES = {
    "PIN": (-40.0, 10.0, "-40 to +10", "dBm"),
    "FREQ": (60e9, 95e9, "60e9 to 95e9", "Hz"),
    "VDD": (0.9, 1.5, "0.9 to 1.5", "V"),
    "TEMP": (-55.0, 150.0, "-55 to 150", "C"),
}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")


class ArgumentError(ValueError):
    pass


class RunError(RuntimeError):
    pass


def setting(name, text):
    """The value of the make variable name, checked against its range."""
    low, high, span, unit = RANGES[name]
    try:
        value = float(text)
    except (TypeError, ValueError):
        value = math.nan
    if not math.isfinite(value) or not low <= value <= high:
        raise ArgumentError(f"{name} must be a number from {span} {unit}, not {text!r}")
    return value


def corners():
    """{name: (vdd, temp)} of the locked corners."""
    try:
        table = tomllib.loads(LIMITS.read_text())
        found = {corner["name"]: (float(corner["vdd"]), float(corner["temp"])) for corner in table["corner"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise ArgumentError(f"no corners can be read from {LIMITS}: {error!r}") from None
    if not found:
        raise ArgumentError(f"{LIMITS} holds no [[corner]]")
    return found


def corner_names():
    """{accepted name: locked corner}: each full name, and its first word where no other corner shares it (fast for
    fast_hot, but not slow, which slow_cold and slow_hot share)."""
    locked = list(corners())
    names = {}
    for name in locked:
        first = name.split("_")[0]
        if first != name and sum(other.split("_")[0] == first for other in locked) == 1:
            names[first] = name
        names[name] = name
    return names


def corner(text):
    names = corner_names()
    if text not in names:
        raise ArgumentError(f"CORNER must be one of {', '.join(names)}, not {text!r}")
    return names[text]


def jobs(text):
    try:
        value = int(text)
    except (TypeError, ValueError):
        value = 0
    if value < 1:
        raise ArgumentError(f"JOBS must be a whole number of 1 or more, not {text!r}")
    return value


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip().lower())
    if not match:
        return None
    return float(match[1]) * SCALE.get(match[2], 1.0)


def label(value):
    return f"{value:g}"


def kit():
    """The kit folder under PDK_ROOT, or an error that names PDK_ROOT."""
    root = os.environ.get("PDK_ROOT", "")
    if not root or not (Path(root) / "ihp-sg13g2").is_dir():
        raise RunError(f"there is no ihp-sg13g2 kit under PDK_ROOT={root!r}; set PDK_ROOT to the folder that holds it")
    return Path(root) / "ihp-sg13g2"


def sim(benches, out, corner, at=(), samples=0, cores=2):
    """Run signoff sim; return its output. Its runs are left in out/spec/BENCH/POINT/.

    signoff sim writes into out.partial, which replaces out only once it has ended with status 0, so that a failed
    run leaves the last good one in place; the failed run's folders stay in out.partial for reading."""
    kit()
    out = Path(out)
    partial = out.with_name(out.name + ".partial")
    shown = partial.relative_to(ROOT) if partial.is_relative_to(ROOT) else partial
    if partial.exists():
        shutil.rmtree(partial)
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner,
               "--samples", str(samples), "-j", str(cores), "--out", str(shown)]
    for name, values in at:
        command += ["--at", f"{name}=" + ",".join(map(label, values))]
    print("$ " + " ".join(command), flush=True)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise RunError(f"signoff sim cannot start: {error}") from None
    output = done.stdout + done.stderr
    partial.mkdir(parents=True, exist_ok=True)
    (partial / "signoff.log").write_text(output)

    # status 1 is a missed row or a failed run, and signoff sim says which; either way its runs are not taken
    if done.returncode:
        raise RunError(f"signoff sim ended with status {done.returncode}, so its runs stay in {shown} and the last "
                       f"good ones in {out.name}:\n{output.strip()}")
    if out.exists():
        shutil.rmtree(out)
    partial.rename(out)
    return output


@dataclass
class Run:
    """One run folder, with the settings that its deck gave ngspice."""

    folder: Path
    parameters: dict = field(default_factory=dict)
    temp: float = math.nan
    seed: int = 0
    mismatch: bool = False

    def value(self, name):
        number = spice_number(self.parameters.get(name, ""))
        if number is None:
            raise RunError(f"{self.folder / 'run.sp'} sets no number for .param {name}")
        return number


def read_deck(folder):
    """The settings of the run's deck, where the last top-level .param of a name holds, as in ngspice."""
    path = Path(folder) / "run.sp"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from None

    run = Run(Path(folder))
    depth, control = 0, False
    for line in lines[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif depth or control:
            continue
        elif keyword == ".param":
            for word in words[1:]:
                name, equals, value = word.partition("=")
                if equals:
                    run.parameters[name.lower()] = value
        elif keyword == ".temp" and len(words) == 2:
            run.temp = spice_number(words[1])
        elif keyword == ".option":
            for word in words[1:]:
                if word.lower().startswith("seed="):
                    run.seed = int(word.partition("=")[2])
        elif keyword == ".lib" and words[-1].lower().endswith("_mismatch"):
            run.mismatch = True
    if run.temp is None or not math.isfinite(run.temp):
        raise RunError(f"{path} sets no temperature")
    return run


def runs(out, bench):
    """Every run of bench that signoff sim left under out."""
    folder = Path(out) / "spec" / bench
    found = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not found:
        raise RunError(f"signoff sim left no run of {bench} in {folder}; see {Path(out) / 'signoff.log'}")
    return [read_deck(path) for path in found]


def check_settings(run, corner, vdd=None, temp=None):
    """Fail unless the run simulated the supply and temperature asked for; return them."""
    corner_vdd, corner_temp = corners()[corner]
    wanted_vdd = corner_vdd if vdd is None else vdd
    wanted_temp = corner_temp if temp is None else temp
    used = run.value("vdd")
    if not math.isclose(used, wanted_vdd, rel_tol=1e-9):
        raise RunError(f"{run.folder} ran at vdd = {used:g} V, not the {wanted_vdd:g} V asked for")
    if not math.isclose(run.temp, wanted_temp, abs_tol=1e-9):
        raise RunError(f"{run.folder} ran at {run.temp:g} C, not the {wanted_temp:g} C asked for")
    return used, run.temp


def command_figures(folder):
    """The figures that a command bench printed, from its log."""
    path = Path(folder) / "command.log"
    try:
        text = path.read_text()
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from None
    return post.measures(text)


def figures(run):
    """The checked log's figures, through the package's own log check and reader."""
    text = logcheck.check_file(run.folder / "run.log")
    return post.measures(text)

