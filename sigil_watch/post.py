"""Bench figures from a run folder."""

import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import MeasurementError, SigilError, errors, headroom as devices, law, logcheck, rawfile, s11

ROOT = Path(__file__).resolve().parent.parent
LAW_FILE = ROOT / "design" / "law.txt"
DESIGN = ROOT / "design"
DETECT_DBM = [-20, -15, -10, -5, 0, 5]
FLAT_GHZ = [72, 77, 82]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")

# intended operating point at zero rf
# The output common mode is held to half of vdd by the core's reference divider. The cmfb leaves it
# 38 mV high at fast_hot (signoff sim offset, --samples 0), so the window leaves room above that.
COMMON_WINDOW_V = 0.1
# The sink gate is a weak-inversion diode at 0.625 uA a unit, 0.12 V at fast_hot and 0.31 V at slow_cold
# (signoff sim offset, --samples 0). With the bias dead it still rests near 0.06 V on leakage at slow_cold.
NSINK_MIN_V = 0.09
NSINK_MAX_V = 0.6
# below this the unit sinks leave saturation
EMITTER_MIN_V = 0.1
# +5 dBm lifts e1 over e2 by about 0.5 V; under this the carrier did not reach Q1
RF_EMITTERS_MIN_V = 0.25
# the output's move over the last tenth of the rf run, beyond which the margins are not final
SETTLED_MV = 2.0
UNIT_SINK = "rectifier.s"


class Failed:
    """A figure that could not be measured because the circuit failed, printed as failed."""

    def __init__(self, reason):
        self.reason = reason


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


TRANSIENT_TIME = re.compile(r"^\s*Transient analysis time\s*=\s*(\S+)", re.M)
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


def operating_point(supply, common, nsink, emitter_1, emitter_2):
    """Raise unless the zero-rf operating point is the intended one."""
    faults = []
    if not abs(common - supply / 2) <= COMMON_WINDOW_V:
        faults.append(f"output common mode {common:.4g} V is not within {COMMON_WINDOW_V:g} V of vdd/2 = {supply / 2:.4g} V")
    if not NSINK_MIN_V <= nsink <= NSINK_MAX_V:
        faults.append(f"sink gate nsink {nsink:.4g} V is outside {NSINK_MIN_V:g} to {NSINK_MAX_V:g} V")
    for name, value in (("e1", emitter_1), ("e2", emitter_2)):
        if not value >= EMITTER_MIN_V:
            faults.append(f"emitter {name} {value:.4g} V is under {EMITTER_MIN_V:g} V, so its sinks are not saturated")
    if faults:
        raise MeasurementError("not the intended operating point: " + "; ".join(faults))


def drifts(values, names):
    """Drift of each level: the mean over the late half of its measured window less that over the early half."""
    return series(values, "late", names) - series(values, "early", names)


def detect(folder):
    text, values = run_log(folder)
    stop, = needed(values, "stop_s")
    rawfile.read(folder / "detect.raw", 1, stop=stop)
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
    rawfile.read(folder / "flat.raw", 1, stop=stop)
    inferred = law.read(LAW_FILE).dbm(series(values, "out", FLAT_GHZ))
    figures = {f"reading_{frequency}_dbm": power for frequency, power in zip(FLAT_GHZ, inferred)}
    figures["spread_db"] = float(np.max(inferred) - np.min(inferred))
    for frequency, drift in zip(FLAT_GHZ, drifts(values, FLAT_GHZ)):
        figures[f"drift_{frequency}_mv"] = 1e3 * drift
    return figures | cpu(text)


def match(folder):
    _, values = run_log(folder)
    operating_point(*needed(values, "vdd_v", "common_v", "nsink_v", "e1_v", "e2_v"))
    plot = rawfile.read_plot(folder / "s11.raw", "ac")
    frequency, values_db = s11.from_plot(plot, "v(rfin)", "i(vport)")
    return {"worst_db": s11.worst(frequency, values_db)}


def offset(folder):
    _, values = run_log(folder)
    operating_point(*needed(values, "vdd_v", "common_v", "nsink_v", "e1_v", "e2_v"))
    step_mv, gain, vos_mv, emitters_mv = needed(values, "emit_step_mv", "gain", "vos_mv", "emitters_mv")
    if not step_mv > 0:
        raise MeasurementError(f"the probe current moved e1 - e2 by {step_mv:.4g} mV, so it did not reach the emitters")
    if not gain > 0:
        raise MeasurementError(f"gain from the emitters to the outputs is {gain:.4g}; the core is dead or its polarity swapped")
    return {"vos_mv": vos_mv, "gain": gain, "emitters_mv": emitters_mv}


def loops(folder):
    _, values = run_log(folder)
    operating_point(*needed(values, "vdd_v", "common_v", "nsink_v", "e1_v", "e2_v"))
    names = ["pm_dm_deg", "fc_dm_mhz", "dc_dm_db", "pm_cm_deg", "fc_cm_mhz", "dc_cm_db"]
    return dict(zip(names, needed(values, *names)))


def power(folder):
    _, values = run_log(folder)
    operating_point(*needed(values, "vdd_v", "common_v", "nsink_v", "e1_v", "e2_v"))
    names = ["supply_ua", "iref_ua", "total_uw", "iref_headroom_v"]
    return dict(zip(names, needed(values, *names)))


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
    figures = {"final_diff_mv": 1e3 * float(np.mean(difference[final])),
               "final_common_v": float(np.mean(common[final]))}

    # A core that never starts also holds still, so settling counts only into the intended operating point.
    # Otherwise the figure is printed as failed, so that the row fails rather than losing its run.
    try:
        operating_point(
            float(np.mean(supply[final])), figures["final_common_v"],
            *(float(np.mean(plot[name][final])) for name in (
                "v(xdut.xcore.nsink)", "v(xdut.xcore.e1)", "v(xdut.xcore.e2)")))
    except MeasurementError as error:
        return {"settle_us": Failed(str(error))} | figures

    outside = (np.abs(difference - np.mean(difference[final])) > tolerance_v) | (
        np.abs(common - np.mean(common[final])) > common_tolerance_v)
    last = np.flatnonzero(outside)
    settled = time[last[-1] + 1] if last.size and last[-1] + 1 < time.size else time[0]
    if last.size and settled >= time[-1] - final_window_s:
        raise MeasurementError("the outputs are still moving in the final window")
    return {"settle_us": 1e6 * max(0.0, settled - time[ramped[0]])} | figures


# supply ripple, as benches/supply.sp drives it
RIPPLE_V = 10e-3
RIPPLE_HZ = {"100k": 1e5, "1m": 1e6, "10m": 1e7}
RIPPLE_START_S = 200e-9
RIPPLE_SETTLE_S = 2e-6
RIPPLE_WINDOW_S = 1e-6
RIPPLE_READING_DBM = -20.0
# the driven ripple on vdd, and the agreement of the two halves of the window and of the transient with the ac run
RIPPLE_DRIVE_SHARE = 0.01
RIPPLE_SETTLED_SHARE = 0.02
RIPPLE_AC_SHARE = 0.05
RIPPLE_FLOOR_V = 0.1e-6
TONE_POINTS_A_PERIOD = 16


def ripple_stop(frequency):
    """End of a ripple run: the onset, its settling, then two windows of whole periods, each at least 1 us."""
    periods = max(1, math.ceil(RIPPLE_WINDOW_S * frequency - 1e-9))
    return RIPPLE_START_S + RIPPLE_SETTLE_S + 2 * periods / frequency


def tone(time, signal, frequency, start, stop):
    """Amplitude of the sine at frequency and the mean level over start..stop, a whole number of its periods.

    A least-squares fit of a level, a linear drift and the sine, so that a slow settling of the level does not leak
    into the amplitude."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    periods = (stop - start) * frequency
    if not frequency > 0 or periods < 1 - 1e-6 or abs(periods - round(periods)) > 1e-6:
        raise MeasurementError(f"{start:.4g} to {stop:.4g} s is not a whole number of periods of {frequency:.4g} Hz")
    inside = (time >= start - 1e-12 * stop) & (time <= stop + 1e-12 * stop)
    if np.count_nonzero(inside) < TONE_POINTS_A_PERIOD * round(periods):
        raise MeasurementError(f"fewer than {TONE_POINTS_A_PERIOD} points a period from {start:.4g} to {stop:.4g} s")
    if not np.all(np.isfinite(signal[inside])):
        raise MeasurementError("the signal holds a value that is not finite")
    middle = (start + stop) / 2
    phase = 2 * np.pi * frequency * time[inside]
    basis = np.column_stack([np.ones_like(phase), time[inside] - middle, np.cos(phase), np.sin(phase)])
    (level, _, cosine, sine), *_ = np.linalg.lstsq(basis, signal[inside], rcond=None)
    return float(np.hypot(cosine, sine)), float(level)


def settled_ripple(time, supply, difference, frequency, start, stop):
    """Amplitude and mean of the ripple on difference over start..stop, with vdd's own ripple checked and both
    halves of the window agreeing."""
    drive, _ = tone(time, supply, frequency, start, stop)
    if abs(drive - RIPPLE_V) > RIPPLE_DRIVE_SHARE * RIPPLE_V:
        raise MeasurementError(f"vdd carries {drive:.4g} V of ripple at {frequency:.4g} Hz, not {RIPPLE_V:g} V")
    middle = (start + stop) / 2
    early, _ = tone(time, difference, frequency, start, middle)
    late, _ = tone(time, difference, frequency, middle, stop)
    if abs(late - early) > RIPPLE_SETTLED_SHARE * late + RIPPLE_FLOOR_V:
        raise MeasurementError(f"the output's ripple at {frequency:.4g} Hz is still settling: {early:.4g} V in the "
                               f"first half of the window, {late:.4g} V in the second")
    return tone(time, difference, frequency, start, stop)


def ripple(plot, frequency):
    """Amplitude of the ripple on outp - outn, and the shift of its mean from the quiet level, in volts."""
    time = plot["time"]
    supply = plot["v(vdd)"]
    difference = plot["v(outp)"] - plot["v(outn)"]
    quiet = time <= RIPPLE_START_S
    if np.count_nonzero(quiet) < 2:
        raise MeasurementError("no points before the ripple starts")
    if np.ptp(supply[quiet]) > RIPPLE_DRIVE_SHARE * RIPPLE_V:
        raise MeasurementError(f"vdd moves by {np.ptp(supply[quiet]):.4g} V before the ripple starts")
    amplitude, level = settled_ripple(time, supply, difference, frequency, RIPPLE_START_S + RIPPLE_SETTLE_S,
                                      ripple_stop(frequency))
    return amplitude, level - float(np.mean(difference[quiet]))


def small_signal(plot, frequency):
    """|outp - outn| per volt on vdd at frequency, from the ac run."""
    frequencies = np.real(plot["frequency"])
    index = np.flatnonzero(np.abs(frequencies / frequency - 1) < 1e-6)
    if index.size != 1:
        raise MeasurementError(f"the ac run has no point at {frequency:.4g} Hz")
    return float(np.abs(plot["v(outp)"][index[0]] - plot["v(outn)"][index[0]]))


def reading_move(fitted, amplitude, shift=0.0, dbm=RIPPLE_READING_DBM):
    """Largest move in dB of a reading of dbm, through the law, when the output moves by shift +- amplitude."""
    if not amplitude >= 0:
        raise MeasurementError(f"a ripple amplitude of {amplitude:.4g} V")
    level = float(fitted.volts(dbm))
    readings = fitted.dbm([level + shift + amplitude, level + shift - amplitude])
    return float(np.max(np.abs(readings - dbm)))


def supply(folder):
    text, values = run_log(folder)
    operating_point(*needed(values, "vdd_v", "common_v", "nsink_v", "e1_v", "e2_v"))
    fitted = law.read(LAW_FILE)
    sweep = rawfile.read_plot(folder / "supply_ac.raw", "ac")
    gains = np.abs(sweep["v(outp)"] - sweep["v(outn)"])
    peak = int(np.argmax(gains))

    figures = {}
    for name, frequency in RIPPLE_HZ.items():
        plot = rawfile.read_plot(folder / f"supply_{name}.raw", "tran", stop=ripple_stop(frequency))
        amplitude, shift = ripple(plot, frequency)
        expected = RIPPLE_V * small_signal(sweep, frequency)
        if abs(amplitude - expected) > RIPPLE_AC_SHARE * expected + RIPPLE_FLOOR_V:
            raise MeasurementError(f"the transient's ripple at {frequency:.4g} Hz, {amplitude:.4g} V, is not the "
                                   f"ac run's {expected:.4g} V")
        figures[f"ripple_{name}_uv"] = 1e6 * amplitude
        figures[f"shift_{name}_uv"] = 1e6 * shift
        figures[f"ac_{name}_uv"] = 1e6 * expected
        figures[f"move_{name}_db"] = reading_move(fitted, amplitude, shift)
    figures["worst_db"] = max(figures[f"move_{name}_db"] for name in RIPPLE_HZ)
    figures["ac_peak_uv"] = 1e6 * RIPPLE_V * float(gains[peak])
    figures["ac_peak_mhz"] = 1e-6 * float(np.real(sweep["frequency"][peak]))
    figures["transient_s"] = sum(float(seconds) for seconds in TRANSIENT_TIME.findall(text))
    return figures


def supply_carrier(folder):
    text, values = run_log(folder)
    stop, start, frequency = needed(values, "stop_s", "start_s", "ripple_hz")
    plot = rawfile.read_plot(folder / "supply_carrier.raw", "tran", stop=stop)
    difference = plot["v(outp)"] - plot["v(outn)"]
    amplitude, level = settled_ripple(plot["time"], plot["v(vdd)"], difference, frequency, start, stop)
    fitted = law.read(LAW_FILE)
    reading = float(fitted.dbm(level))
    return {"ripple_uv": 1e6 * amplitude, "level_mv": 1e3 * level, "reading_dbm": reading,
            "move_db": reading_move(fitted, amplitude, dbm=reading)} | cpu(text)


def sink_target_ua(targets=None):
    """The unit sink current that design/targets/rectifier.toml sizes the sinks for."""
    path = Path(targets or DESIGN / "targets") / "rectifier.toml"
    try:
        return float(tomllib.loads(path.read_text())["sink"]["id"])
    except (OSError, KeyError, ValueError, TypeError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"{path} gives no unit sink current: {error}") from None


def saturation(folder, lowest=5):
    """Figures of the show listings at zero rf and at the end of the rf run: the least vds - vdss of each, and the
    unit sink currents."""
    names = devices.CoreNames(DESIGN)
    drawn = names.drawn(folder / "run.sp")
    expected = sum(len(group) for group in names.by_nets.values())
    expected_sinks = sum(len(group) for group in names.by_nets.values() if group[0].startswith(UNIT_SINK))
    target = sink_target_ua()
    figures, report, sinks = {}, [], []
    for state in ("zero", "rf"):
        listed = devices.read_show_file(folder / f"{state}.show")
        core = {path: device for path, device in listed.items() if path.startswith(devices.CORE_PREFIX)}
        if not core:
            raise MeasurementError(f"{state}.show holds no MOS of the core")
        if len(core) != expected:
            raise MeasurementError(f"{state}.show lists {len(core)} MOS of the core, where the schematic has {expected}")
        margins = []
        for path, device in core.items():
            group = names.name(path, drawn)
            margins.append((device.margin, devices.label(group), path))
            if group[0].startswith(UNIT_SINK):
                sinks.append(1e6 * device.ids)
        margins.sort()
        figures[f"margin_{state}_mv"] = 1e3 * margins[0][0]
        named = {}
        for margin, name, path in margins:
            named.setdefault(name, (margin, path))
        report += [f"{state}: {name} {1e3 * margin:.1f} mV ({path})" for name, (margin, path) in list(named.items())[:lowest]]
    if len(sinks) != 2 * expected_sinks:
        raise MeasurementError(f"found {len(sinks)} unit sinks over both states, not twice the schematic's {expected_sinks}")
    figures["margin_mv"] = min(figures["margin_zero_mv"], figures["margin_rf_mv"])
    figures["sink_min_ua"] = min(sinks)
    figures["sink_max_ua"] = max(sinks)
    figures["sink_error_pct"] = 100 * max(abs(current / target - 1) for current in sinks)
    return figures, report


def headroom(folder):
    _, values = run_log(folder)
    operating_point(*needed(values, "vdd_v", "common_v", "nsink_v", "e1_v", "e2_v"))
    stop, output, emitters, early, late = needed(values, "stop_s", "output_v", "emitters_v", "early_v", "late_v")
    rawfile.read(folder / "headroom.raw", 1, stop=stop)
    if not emitters >= RF_EMITTERS_MIN_V:
        raise MeasurementError(f"e1 - e2 reads {emitters:.4g} V at the end of the rf run, so the carrier did not reach Q1")
    if not abs(late - early) <= SETTLED_MV * 1e-3:
        raise MeasurementError(f"the output is still moving at the end of the rf run ({1e3 * (late - early):.3g} mV)")
    figures, report = saturation(folder)
    for line in report:
        print(f"lowest margin at {line}")
    return figures | {"output_v": output, "emitters_v": emitters, "drift_mv": 1e3 * (late - early)}


BENCHES = {
    "detect": detect, "flat": flat, "s11": match, "offset": offset,
    "loops": loops, "power": power, "startup": startup, "supply": supply, "headroom": headroom,
    "supply_carrier": supply_carrier,
}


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
        if isinstance(value, Failed):
            print(f"post {arguments[0]}: {name} failed: {value.reason}", file=sys.stderr)
            print(f"{name} = failed")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
