#!/usr/bin/env python3
"""Run one bench deck at one corner outside sign-off, for design work and the make targets that sweep."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {
    "typical": {"mos": "tt", "passive": "typ", "vdd": 1.2, "temp": 27},
    "slow": {"mos": "ss", "passive": "wcs", "vdd": 1.08, "temp": -40},
    "fast": {"mos": "ff", "passive": "bcs", "vdd": 1.32, "temp": 125},
}
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|failed!", re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)")


class SimError(RuntimeError):
    pass


def signoff_options():
    """The [spice] options that sign-off puts ahead of every deck, so that runs here match its runs."""
    path = ROOT / "signoff" / "sigil_watch.toml"
    try:
        options = tomllib.loads(path.read_text())["spice"]["options"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise SimError(f"no [spice] options in {path}: {error}") from None
    return options


def header(corner, temp, vdd, mismatch_seed=None):
    models = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models"
    settings = CORNERS[corner]
    end = "_mismatch" if mismatch_seed else ""
    sections = {"MOSlv": f"mos_{settings['mos']}{end}", "RES": f"res_{settings['passive']}{end}",
                "CAP": f"cap_{settings['passive']}{end}", "HBT": f"hbt_{settings['passive']}{end}"}
    lines = [f".lib {models}/corner{file}.lib {section}" for file, section in sections.items()]
    lines += [f".option seed={mismatch_seed or 1} {signoff_options()}", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def absolute_includes(deck):
    """The deck's body with its own .include paths made absolute, so it runs from any folder."""

    def resolve(match):
        path = Path(match[2])
        return f"{match[1]}{path if path.is_absolute() else (deck.parent / path).resolve()}"

    lines = deck.read_text().splitlines()
    body = [re.sub(r"^(\.include\s+)(\S+)", resolve, line, flags=re.I) for line in lines[1:]]
    return lines[0], [line for line in body if line.strip().lower() != ".end"]


def run(deck, corner="typical", temp=None, vdd=None, params=(), folder=None, seed=None, timeout=3600):
    """Run the deck; return (figures, folder). Raise SimError on any error line or a failed measure."""
    deck = Path(deck).resolve()
    if not deck.is_file():
        raise SimError(f"no deck {deck}")
    if corner not in CORNERS:
        raise SimError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    temp = CORNERS[corner]["temp"] if temp is None else temp
    vdd = CORNERS[corner]["vdd"] if vdd is None else vdd
    folder = Path(folder or ROOT / "build" / "sim" / f"{deck.stem}_{corner}_{temp}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder / ".spiceinit")
    title, body = absolute_includes(deck)
    extra = [f".param {name}={value}" for name, value in params]
    (folder / "deck.sp").write_text("\n".join([title, header(corner, temp, vdd, seed), *body, *extra, ".end", ""]))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              env=environment, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimError(f"{deck.name} at {corner} ran past {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if done.returncode or errors:
        raise SimError(f"{deck.name} at {corner}: {errors[:2] or ['exit code %d' % done.returncode]}; see {folder}/run.log")
    figures = {match[1].lower(): float(match[2]) for match in map(FIGURE.match, log.splitlines()) if match}
    return figures, folder


def parameter(text):
    if "=" not in text:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=VALUE")
    name, value = text.split("=", 1)
    return name.strip(), value.strip()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typical", choices=list(CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--param", type=parameter, action="append", default=[], help="NAME=VALUE, after the deck's own")
    parser.add_argument("--folder")
    args = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        sys.exit("sim: PDK_ROOT is not set")
    try:
        figures, folder = run(args.deck, args.corner, args.temp, args.vdd, args.param, args.folder)
    except SimError as error:
        sys.exit(f"sim: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"run folder: {folder}")


if __name__ == "__main__":
    main()
