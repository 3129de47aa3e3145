"""Bench figures from a run folder."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError, SigilError, errors, law, logcheck, rawfile, s11

ROOT = Path(__file__).resolve().parent.parent
LAW_FILE = ROOT / "design" / "law.txt"
DETECT_DBM = [-20, -15, -10, -5, 0, 5]
FLAT_GHZ = [72, 77, 82]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def measures(text):
    """The last value printed under each name; a failed measure is an error."""
    found = {}
    for match in map(FIGURE.match, text.splitlines()):
        if not match:
            continue
        if match[2].lower() == "failed":
            raise MeasurementError(f"the measure {match[1]} failed")
        try:
            found[match[1].lower()] = float(match[2].rstrip(","))
        except ValueError:
            continue
    return found


def needed(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"the log has no {', '.join(missing)}")
    return [values[name] for name in names]


def series(values, prefix, names):
    """The figures prefix+name for each name, as an array."""
    return np.array(needed(values, *(f"{prefix}{name}" for name in names)))


CPU = re.compile(r"^\s*(Transient analysis time|Transient timepoints)\s*=\s*(\S+)", re.M)


def cpu(text):
    """Seconds of transient analysis and per accepted or rejected timepoint, from the log's rusage."""
    found = dict(CPU.findall(text))
    try:
        seconds, points = float(found["Transient analysis time"]), int(found["Transient timepoints"])
    except (KeyError, ValueError):
        raise MeasurementError("the log has no transient time and timepoints from rusage") from None
    if points <= 0:
        raise MeasurementError("the log gives no transient timepoints")
    return {"transient_s": seconds, "ms_per_point": 1e3 * seconds / points}


def run_log(folder):
    """The checked log's text and the figures that it prints."""
    text = logcheck.check_file(folder / "run.log")
    return text, measures(text)


def drifts(values, names):
    """Drift of each level: the mean over the late half of its measured window less that over the early half."""
    return series(values, "late", names) - series(values, "early", names)


def detect(folder):
    text, values = run_log(folder)
    stop, = needed(values, "stop_s")
    rawfile.read(folder / "detect.raw", stop=stop)
    outputs = series(values, "out", range(7))
    emitters = series(values, "emit", range(7))
    drift = drifts(values, range(7))

    # the zero-rf level stands below every power in the rising check
    smallest = errors.check_rising([-200, *DETECT_DBM], outputs)
    fitted = law.read(LAW_FILE)
    offsets = errors.input_errors(DETECT_DBM, outputs[1:], fitted)
    figures = {
        "v0_m20_mv": 1e3 * (emitters[1] - emitters[0]),
        "min_step_mv": 1e3 * smallest,
        "conform_db": abs(errors.worst(offsets)),
        "conform_m15_db": abs(errors.worst(offsets[1:])),
        "conform_signed_db": errors.worst(offsets),
        "worst_drift_mv": 1e3 * float(np.max(np.abs(drift))),
    }
    for power, error in zip(DETECT_DBM, offsets):
        figures[f"dev_{level_name(power)}_db"] = error
    for power, level_drift in zip([None, *DETECT_DBM], drift):
        figures[f"drift_{level_name(power)}_mv"] = 1e3 * level_drift
    return figures | cpu(text)


def level_name(power):
    if power is None:
        return "zero"
    return f"m{-power}" if power < 0 else f"p{power}"


def flat(folder):
    text, values = run_log(folder)
    stop, = needed(values, "stop_s")
    rawfile.read(folder / "flat.raw", stop=stop)
    inferred = law.read(LAW_FILE).dbm(series(values, "out", FLAT_GHZ))
    figures = {f"reading_{frequency}_dbm": power for frequency, power in zip(FLAT_GHZ, inferred)}
    figures["spread_db"] = float(np.max(inferred) - np.min(inferred))
    for frequency, drift in zip(FLAT_GHZ, drifts(values, FLAT_GHZ)):
        figures[f"drift_{frequency}_mv"] = 1e3 * drift
    return figures | cpu(text)


def match(folder):
    run_log(folder)
    plot = rawfile.read_plot(folder / "s11.raw", "ac")
    frequency, values_db = s11.from_plot(plot, "v(rfin)", "i(vport)")
    return {"worst_db": s11.worst(frequency, values_db)}


def startup(folder, tolerance_v=1e-3, common_tolerance_v=10e-3, final_window_s=2e-6):
    _, values = run_log(folder)
    stop, = needed(values, "stop_s")
    plot = rawfile.read_plot(folder / "startup.raw", "tran", stop=stop)
    time, supply = plot["time"], plot["v(vdd)"]
    difference = plot["v(outp)"] - plot["v(outn)"]
    common = (plot["v(outp)"] + plot["v(outn)"]) / 2
    final = time >= time[-1] - final_window_s
    if np.count_nonzero(final) < 10:
        raise MeasurementError("too few points in the final window to take the settled values")
    ramped = np.flatnonzero(supply >= 0.9 * np.mean(supply[final]))
    if ramped.size == 0:
        raise MeasurementError("vdd never reaches 90% of its final value")
    outside = (np.abs(difference - np.mean(difference[final])) > tolerance_v) | (
        np.abs(common - np.mean(common[final])) > common_tolerance_v)
    last = np.flatnonzero(outside)
    settled = time[last[-1] + 1] if last.size and last[-1] + 1 < time.size else time[0]
    if last.size and settled >= time[-1] - final_window_s:
        raise MeasurementError("the outputs are still moving in the final window")
    return {"settle_us": 1e6 * max(0.0, settled - time[ramped[0]]),
            "final_diff_mv": 1e3 * float(np.mean(difference[final])),
            "final_common_v": float(np.mean(common[final]))}


BENCHES = {"detect": detect, "flat": flat, "s11": match, "startup": startup}


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if not arguments or arguments[0] not in BENCHES or len(arguments) > 2:
        print(f"usage: python -m sigil_watch.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        print(f"post: no run folder {str(folder)!r} (give one, or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[arguments[0]](folder)
    except SigilError as error:
        print(f"post {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
