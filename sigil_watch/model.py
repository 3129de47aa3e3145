"""The model bench: block runs at one corner, the fitted Verilog-A model, and its error against the transistors."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import MeasurementError, SigilError, law, logcheck, post, rawfile

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
DESIGN = ROOT / "design"
OSDI = ROOT / "build" / "model" / "sigil_watch.osdi"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
SOURCE_R = 50.0
CENTER_GHZ = 77.0
BAND_GHZ = (72.0, 82.0)
COMPARE_DBM = -10.0
RECTIFIER_LEVELS = 6
RECTIFIER_CYCLES = 20
POWER_DBM = np.arange(-25, 11)
FREQUENCY_GHZ = np.arange(72, 83)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I | re.M)


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def rectified(junction, level_n, drive_n, thermal):
    """Meyer output for a junction amplitude, as the model computes it."""
    return level_n * thermal * law.log_i0(np.asarray(junction, dtype=float) / (drive_n * thermal))


def fit_rectifier(junction, rise, thermal):
    """level_n and drive_n from the rise of e1 - e2 at each junction amplitude, weighed in ratio."""
    junction, rise = np.asarray(junction, dtype=float), np.asarray(rise, dtype=float)
    if junction.shape != rise.shape or junction.size < 3:
        raise MeasurementError("the rectifier fit needs at least three levels, each with a rise")
    if np.any(junction <= 0) or np.any(rise <= 0):
        raise MeasurementError("a rectifier level did not rise above zero rf, so the output polarity or the drive is wrong")

    def residual(logs):
        return np.log(rectified(junction, *np.exp(logs), thermal) / rise)

    fitted = least_squares(residual, [0.0, 0.0], method="lm")
    if not fitted.success:
        raise MeasurementError(f"the rectifier fit did not converge: {fitted.message}")
    level_n, drive_n = np.exp(fitted.x)
    return float(level_n), float(drive_n), float(np.max(np.abs(residual(fitted.x))) * 20 / math.log(10))


def fit_network(frequency_ghz, gain):
    """Junction over open-circuit amplitude in dB, as a quadratic about 77 GHz over the band."""
    frequency_ghz, gain = np.asarray(frequency_ghz, dtype=float), np.asarray(gain, dtype=float)
    band = (frequency_ghz >= BAND_GHZ[0] - 1e-9) & (frequency_ghz <= BAND_GHZ[1] + 1e-9)
    if band.sum() < 5 or np.any(gain[band] <= 0):
        raise MeasurementError("the network response has too few points in 72 to 82 GHz, or a zero")
    detuning, decibels = frequency_ghz[band] - CENTER_GHZ, 20 * np.log10(gain[band])
    curve, slope, center = np.polyfit(detuning, decibels, 2)
    worst = np.max(np.abs(np.polyval([curve, slope, center], detuning) - decibels))
    return float(center), float(slope), float(curve), float(worst)


def step_lag(time, output, step_time, before, after):
    """Time from the step to 63% of the move from before to after."""
    time, output = np.asarray(time, dtype=float), np.asarray(output, dtype=float)
    move = after - before
    if not abs(move) > 0:
        raise MeasurementError("the gain stage's output did not move with the step")
    share = (output - before) / move
    later = np.flatnonzero((time > step_time) & (share >= 1 - math.exp(-1)))
    if later.size == 0:
        raise MeasurementError(f"the output never reached 63% of its move by {time[-1]:.3g} s")
    index = later[0]
    if index == 0:
        return 0.0
    crossing = np.interp(1 - math.exp(-1), share[index - 1:index + 1], time[index - 1:index + 1])
    return float(crossing - step_time)


def input_referred(power_dbm, model_v, reading_v):
    """Input power at which the model's curve gives the reading, interpolated in log volts between steps."""
    power_dbm, model_v = np.asarray(power_dbm, dtype=float), np.asarray(model_v, dtype=float)
    if np.any(np.diff(model_v) <= 0):
        raise MeasurementError("the model's output does not rise with power")
    if not model_v[0] <= reading_v <= model_v[-1]:
        raise MeasurementError(f"the reading {reading_v:.4g} V lies outside the model's sweep")
    if model_v[0] <= 0:
        raise MeasurementError("the model's output is not above zero over its sweep")
    return float(np.interp(math.log(reading_v), np.log(model_v), power_dbm))


def top_level(design=DESIGN):
    """The top level without the core, whose netlist the sign-off supplies."""
    lines = []
    for line in (design / "sigil_watch.sp").read_text().splitlines():
        included = INCLUDE.match(line)
        if included and included[1] == "core.sp":
            continue
        if included:
            line = f".include {(design / included[1]).resolve()}"
        lines.append(line)
    if not any(re.match(r"\s*\.subckt\s+sigil_watch\b", line, re.I) for line in lines):
        raise SigilError(f"{design / 'sigil_watch.sp'} holds no subcircuit sigil_watch")
    return "\n".join(lines) + "\n"


def start_deck(name, folder):
    """Start benches/NAME.sp in the run folder, its log in NAME.log; finish_deck waits for it."""
    log = folder / f"{name}.log"
    with log.open("w") as output:
        return subprocess.Popen(["ngspice", "-b", str(BENCHES / f"{name}.sp")], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)


def finish_deck(name, folder, process):
    """Wait for a started deck; return the checked log's text and its figures."""
    status = process.wait()
    log = folder / f"{name}.log"
    if status != 0:
        raise SigilError(f"ngspice stopped with status {status} on {name}.sp; see {log}")
    text = logcheck.check_file(log)
    return text, post.measures(text)


def run_deck(name, folder):
    """Run benches/NAME.sp in the run folder; return the checked log's text and its figures."""
    return finish_deck(name, folder, start_deck(name, folder))


def fundamental(in_phase, quadrature, frequency, cycles=RECTIFIER_CYCLES):
    """Amplitude at the carrier from the integrals of v sin and v cos over whole cycles."""
    return 2 * np.hypot(in_phase, quadrature) * frequency / cycles


def rectifier_levels(folder, thermal):
    _, values = run_deck("model_rectifier", folder)
    post.needed(values, "nsink_v", "e1_v", "e2_v")
    frequency, = post.needed(values, "drive_hz")
    levels = range(1, RECTIFIER_LEVELS + 1)
    junction = fundamental(post.series(values, "in_phase", levels), post.series(values, "quadrature", levels), frequency)
    emitters = post.series(values, "emit", range(RECTIFIER_LEVELS + 1))
    rise = emitters[1:] - emitters[0]
    level_n, drive_n, worst = fit_rectifier(junction, rise, thermal)
    return {"level_n": level_n, "drive_n": drive_n, "rectifier_fit_db": worst}


def network_response(folder):
    _, values = run_deck("model_network", folder)
    post.operating_point(*post.needed(values, "vdd_v", "common_v", "nsink_v", "e1_v", "e2_v"))
    plot = rawfile.read_plot(folder / "network.raw", "ac")
    frequency = np.real(plot["frequency"]) / 1e9
    gain = np.abs(plot["v(xdut.b1)"] - plot["v(xdut.xcore.e1)"])
    center, slope, curve, worst = fit_network(frequency, gain)
    return {"network_db": center, "network_slope_db": slope, "network_curve_db": curve, "network_fit_db": worst}


def gain_stage(folder):
    _, values = run_deck("model_gain", folder)
    post.operating_point(*post.needed(values, "vdd_v", "common_v", "nsink_v", "e1_v", "e2_v"))
    out_zero, emit_zero, out_on, emit_on, common = post.needed(values, "out_zero", "emit_zero", "out_on", "emit_on",
                                                              "common_v")
    step_time, = post.needed(values, "step_s")
    if not emit_on - emit_zero > 0:
        raise MeasurementError("the probe current did not raise e1 - e2")
    plot = rawfile.read_plot(folder / "gain.raw", "tran")
    rawfile.check_stop([plot], 3e-6, folder / "gain.raw")
    lag = step_lag(np.real(plot["time"]), np.real(plot["v(output)"]), step_time, out_zero, out_on)
    return {"gain": (out_on - out_zero) / (emit_on - emit_zero), "offset": out_zero, "common": common, "lag": lag}


def whole_circuit(folder, process):
    text, values = finish_deck("model_whole", folder, process)
    stop, level, early, late = post.needed(values, "stop_s", "out_level", "early_level", "late_level")
    rawfile.read(folder / "whole.raw", 1, stop=stop)
    return {"transistor_v": level, "transistor_drift_v": late - early} | post.cpu(text)


def write_model(folder, parameters):
    names = ["network_db", "network_slope_db", "network_curve_db", "level_n", "drive_n", "gain", "offset",
             "common", "lag"]
    cards = " ".join(f"{name}={parameters[name]:.9g}" for name in names)
    (folder / "model_parameters.spice").write_text(
        f"* fitted at {os.environ.get('SIGNOFF_CORNER', 'this corner')} by the model bench\n"
        f".model detector sigil_watch source_r={SOURCE_R:g} center_ghz={CENTER_GHZ:g} {cards}\n")


def model_runs(folder):
    _, values = run_deck("model_sweep", folder)
    output, = post.needed(values, "output_v")
    power = rawfile.read_plot(folder / "power.raw", "dc")
    frequency = rawfile.read_plot(folder / "frequency.raw", "dc")
    power_v = np.real(power["v(outp)"] - power["v(outn)"])
    frequency_v = np.real(frequency["v(outp)"] - frequency["v(outn)"])
    if power_v.size != POWER_DBM.size or frequency_v.size != FREQUENCY_GHZ.size:
        raise MeasurementError("the model's sweeps do not hold 1 dB steps from -25 to +10 dBm and 1 GHz steps from 72 to 82 GHz")
    return output, power_v, frequency_v


def write_sweeps(folder, power_v, frequency_v):
    fitted = law.read(post.LAW_FILE)
    with (folder / "power_sweep.csv").open("w") as table:
        table.write("pin_dbm,output_v,reading_dbm\n")
        for power, volts in zip(POWER_DBM, power_v):
            table.write(f"{power:g},{volts:.9g},{reading(fitted, volts)}\n")
    with (folder / "frequency_sweep.csv").open("w") as table:
        table.write("freq_ghz,output_v,reading_dbm\n")
        for frequency, volts in zip(FREQUENCY_GHZ, frequency_v):
            table.write(f"{frequency:g},{volts:.9g},{reading(fitted, volts)}\n")


def reading(fitted, volts):
    try:
        return f"{float(np.atleast_1d(fitted.dbm(volts))[0]):.6g}"
    except law.OutOfRange:
        return ""


UNITS = {"network_db": "dB", "network_slope_db": "dB/GHz", "network_curve_db": "dB/GHz2", "level_n": "",
         "drive_n": "", "gain": "", "offset": "V", "common": "V", "lag": "s"}


def bench(folder):
    """Every block run, the fit, the model's sweeps and the comparison; returns the figures."""
    if not OSDI.is_file():
        raise SigilError(f"no compiled model at {OSDI}; run make model (or make osdi) first")
    celsius = float(os.environ["SIGNOFF_TEMP"])
    thermal = thermal_voltage(celsius)
    for needed in ("header.spice", "cells.spice"):
        if not (folder / needed).is_file():
            raise SigilError(f"the run folder {folder} holds no {needed}")
    (folder / "top.spice").write_text(top_level())
    shutil.copyfile(OSDI, folder / "sigil_watch.osdi")

    # the whole circuit runs beside the block runs, which take none of its results
    process = start_deck("model_whole", folder)
    try:
        parameters = rectifier_levels(folder, thermal) | network_response(folder) | gain_stage(folder)
        write_model(folder, parameters)
        with (folder / "parameters.csv").open("w") as table:
            table.write("name,value,unit\n")
            for name, unit in UNITS.items():
                table.write(f"{name},{parameters[name]:.9g},{unit}\n")

        model_v, power_v, frequency_v = model_runs(folder)
        write_sweeps(folder, power_v, frequency_v)
        whole = whole_circuit(folder, process)
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
    error = input_referred(POWER_DBM, power_v, whole["transistor_v"]) - COMPARE_DBM
    return {
        "err_db": abs(error),
        "err_signed_db": error,
        "model_mv": 1e3 * model_v,
        "transistor_mv": 1e3 * whole["transistor_v"],
        "transistor_drift_mv": 1e3 * whole["transistor_drift_v"],
        "network_db": parameters["network_db"],
        "network_slope_db": parameters["network_slope_db"],
        "network_curve_db": parameters["network_curve_db"],
        "network_fit_db": parameters["network_fit_db"],
        "level_n": parameters["level_n"],
        "drive_n": parameters["drive_n"],
        "rectifier_fit_db": parameters["rectifier_fit_db"],
        "gain": parameters["gain"],
        "offset_mv": 1e3 * parameters["offset"],
        "common_v": parameters["common"],
        "lag_ns": 1e9 * parameters["lag"],
        "transient_s": whole["transient_s"],
    }


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if arguments:
        print("usage: python -m sigil_watch.model (run by signoff, with SIGNOFF_DIR and SIGNOFF_TEMP set)",
              file=sys.stderr)
        return 2
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_TEMP") if not os.environ.get(name)]
    if missing:
        print(f"model: {', '.join(missing)} not set; run it through signoff sim or signoff run", file=sys.stderr)
        return 2
    try:
        figures = bench(Path(os.environ["SIGNOFF_DIR"]))
    except (SigilError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
