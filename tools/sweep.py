#!/usr/bin/env python3
"""make law, make budget, make reference and make temperature: sweeps of the level and offset benches through signoff
sim."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

import runs
from runs import ROOT, ArgumentError, RunError, SigilError
from sigil_watch import errors, law, post, reference, temperature
from sim import level_figures

LAW_DBM = list(range(-20, 6))
SEEDS = list(range(1, 31))
BUDGET_GHZ = (72, 77, 82)


def levels(out, key):
    """{key(run): output at the level} for the level runs under out, each checked for its supply."""
    found = {}
    for run in runs.runs(out, "level"):
        runs.check_settings(run, "typical", temp=run.temp)
        found[key(run)] = level_figures(run)
    return found


def expect(found, wanted, what, out):
    if sorted(found) != sorted(wanted):
        raise RunError(f"{out} holds runs at {sorted(found)}, not the {what} {sorted(wanted)}")


def point(run):
    return run.temp, run.value("freq") / 1e9, run.value("pin")


def fit_law(cores, law_file, out):
    runs.sim(["level"], out, "typical", [("pin", LAW_DBM), ("freq", [77e9])], cores=cores)
    found = levels(out, lambda run: (run.value("pin"), run.value("freq")))
    expect(found, [(float(pin), 77e9) for pin in LAW_DBM], "levels (dBm, Hz)", out)

    powers = np.array(LAW_DBM, dtype=float)
    volts = np.array([found[(pin, 77e9)]["level"] for pin in powers])
    sweep = out / "sweep.csv"
    sweep.write_text("dbm,volts\n" + "".join(f"{pin:g},{float(value)!r}\n" for pin, value in zip(powers, volts)))

    errors.check_rising(powers, volts)
    fitted, residual = law.fit(powers, volts)
    law.write(fitted, law_file, "make law (tools/sweep.py law), signoff sim of benches/level.sp at typical, "
              "77 GHz, -20 to +5 dBm in 1 dB steps", rms=residual, span=(LAW_DBM[0], LAW_DBM[-1]))
    worst = errors.worst(errors.input_errors(powers, volts, fitted))
    print(f"law: a = {fitted.a:.6g} V, b = {fitted.b:.6g} /sqrt(W), c = {fitted.c:.6g} V")
    print(f"law: rms residual {1e3 * residual:.4g} mV, worst fit error {worst:+.3f} dB")
    print(f"law: zero-rf output {1e3 * found[(-20.0, 77e9)]['zero']:.4g} mV, sweep in {sweep}")
    print(f"law: written to {law_file}")


def mismatch_figures(out, bench, *names):
    """An array of each named figure over the seeds, from the mismatch runs of bench under out."""
    found = {}
    for run in runs.runs(out, bench):
        if run.mismatch:
            found[run.seed] = post.needed(runs.figures(run), *names)
    expect(found, SEEDS, f"{bench} seeds", out)
    return np.array([found[seed] for seed in SEEDS]).T


def budget(cores, law_file, out, table):
    fitted = law.read(law_file)
    # the temperature term is the sweep's, read before anything runs so that a missing table fails at once
    points = temperature.read(table, fitted)
    temperature.check(points)

    runs.sim(["offset", "rectifier_offset"], out / "offset", "typical", samples=len(SEEDS), cores=cores)
    runs.sim(["level"], out / "frequency", "typical", [("pin", [-10]), ("freq", [1e9 * ghz for ghz in BUDGET_GHZ]),
                                                       ("temp", [27])], cores=cores)
    by_freq = levels(out / "frequency", point)
    expect(by_freq, [(27.0, ghz, -10.0) for ghz in BUDGET_GHZ], "(C, GHz, dBm)", out / "frequency")

    offsets, gains = mismatch_figures(out / "offset", "offset", "vos_mv", "gain")
    rectifier, = mismatch_figures(out / "offset", "rectifier_offset", "emitters_mv")
    gain = float(np.mean(gains))
    mean, sigma = float(np.mean(offsets)), float(np.std(offsets, ddof=1))
    rectifier_sigma = float(np.std(rectifier, ddof=1))
    small = float(fitted.volts(-20) - fitted.c)
    span = f"{min(temperature.TEMPS):g} to {max(temperature.TEMPS):g} C"

    print("item                                   figure")
    print(f"offset at the emitters, 30 seeds       mean {mean:+.3f} mV, sigma {sigma:.3f} mV, 3 sigma {3 * sigma:.3f} mV")
    print(f"rectifier alone, 30 seeds              sigma {rectifier_sigma:.3f} mV, 3 sigma {3 * rectifier_sigma:.3f} mV")
    print(f"offset input-referred at -20 dBm       3 sigma {10 * math.log10(1 + 3e-3 * sigma * gain / small):+.3f} dB")
    print(f"gain from the emitters, 30 seeds       mean {gain:.4f}")
    for pin, (error, temp) in temperature.worst_by_level(points).items():
        print(f"{f'error over {span} at {pin:+g} dBm':<39}{error:+.3f} dB (at {temp:g} C)")
    readings = [fitted.dbm(by_freq[(27.0, float(ghz), -10.0)]["level"]) for ghz in BUDGET_GHZ]
    for ghz, reading in zip(BUDGET_GHZ, readings):
        print(f"reading at -10 dBm, {ghz} GHz            {reading + 10:+.3f} dB")
    print(f"ripple over 72 to 82 GHz               {max(readings) - min(readings):.3f} dB")
    print(f"runs: signoff sim at typical (1.2 V) of level at -10 dBm and 27 C, and of offset and rectifier_offset with "
          f"the kit's mismatch sections, seeds 1 to 30; folders under {shown(out)}")
    print(f"temperature: the largest error over {span} at each level from {shown(Path(table))} (make temperature)")


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


# signoff sim names a run's folder by the settings asked for, such as typical_freq_77000000000.0_pin_-10.0_temp_125.0
ASKED = re.compile(r"(?:^|_)(pin|temp)_([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(?=_|$)")


def asked(run, name):
    found = dict(ASKED.findall(run.folder.name))
    if name not in found:
        raise RunError(f"{run.folder} names no {name} in its folder name, so its setting cannot be checked")
    return float(found[name])


def read_temperature_runs(out, fitted):
    """The sweep's points, each run checked against the corner, supply, temperature and level asked for."""
    points = []
    for run in runs.runs(out, "level"):
        if not run.folder.name.startswith(temperature.CORNER + "_"):
            raise RunError(f"{run.folder} is not a run at {temperature.CORNER}")
        vdd, temp = runs.check_settings(run, temperature.CORNER, temp=asked(run, "temp"))
        pin = run.value("pin")
        if not math.isclose(pin, asked(run, "pin"), abs_tol=1e-9):
            raise RunError(f"{run.folder} ran at {pin:g} dBm, not the {asked(run, 'pin'):g} dBm asked for")
        found = level_figures(run)
        points.append(temperature.point(temperature.CORNER, vdd, temp, pin, run.value("freq") / 1e9, found["level"],
                                        found["drift"], fitted))
    return points


def temperature_sweep(cores, law_file, out, table, temps, levels_dbm, read_only):
    fitted = law.read(law_file)
    if not read_only:
        runs.sim(["level"], out, temperature.CORNER, [("pin", levels_dbm), ("freq", [1e9 * temperature.GHZ]),
                                                      ("temp", temps)], cores=cores)
    points = read_temperature_runs(out, fitted)
    temperature.check(points, temps, levels_dbm)

    command = "make temperature (tools/sweep.py temperature)"
    if (tuple(temps), tuple(levels_dbm)) != (temperature.TEMPS, temperature.LEVELS):
        command = (f"tools/sweep.py temperature --temps={','.join(map(runs.label, temps))} "
                   f"--levels={','.join(map(runs.label, levels_dbm))}")
    temperature.write(points, table, f"generated by {command} from the signoff sim runs of benches/level.sp in "
                      f"{shown(out)} at {temperature.CORNER}, {temperature.VDD:g} V and {temperature.GHZ:g} GHz, "
                      f"read through the law of {shown(law_file)}")

    grid = {(item.temp, item.pin): item for item in points}
    print(f"input-referred error against the law (dB) at {temperature.CORNER}, {temperature.VDD:g} V and "
          f"{temperature.GHZ:g} GHz")
    print("   C " + "".join(f"{f'{pin:+g} dBm':>10}" for pin in levels_dbm))
    for temp in temps:
        print(f"{temp:>4g} " + "".join(f"{grid[(temp, pin)].error:>+10.3f}" for pin in levels_dbm))
    worst = temperature.worst_by_level(points)
    print("worst" + "".join(f"{worst[pin][0]:>+10.3f}" for pin in levels_dbm))
    outside = sorted((item for item in points if abs(item.error) > temperature.AIM_DB),
                     key=lambda item: (item.pin, item.temp))
    print(f"aim of +-{temperature.AIM_DB:g} dB: " + ("met at every point" if not outside else "missed at " + ", ".join(
        f"{item.temp:g} C {item.pin:g} dBm ({item.error:+.3f} dB)" for item in outside)))
    unsettled = [item for item in points if not item.settled]
    for item in unsettled:
        print(f"temperature: {item.temp:g} C {item.pin:g} dBm drifts {100 * item.drift_share:+.3f}% over its last "
              f"fifth, not under {100 * temperature.DRIFT_SHARE:g}%", file=sys.stderr)
    print(f"temperature: written to {table} (law of {law_file})")
    if unsettled:
        raise RunError(f"{len(unsettled)} runs of the temperature sweep have not settled within their dwell")


def corner_of(run, names):
    """The locked corner whose name begins the run's folder name, checked against the run's supply and temperature."""
    found = [name for name in names if run.folder.name == name or run.folder.name.startswith(name + "_")]
    if len(found) != 1:
        raise RunError(f"{run.folder} names no single locked corner of {', '.join(names)}")
    runs.check_settings(run, found[0])
    return found[0]


# the reference's sets of level runs: {name: (corner, or None for every locked corner, settings)}
PIN, GHZ = reference.CONVERGENCE_POINT
REFERENCE_SETS = {
    "points12": (None, [("points", [12]), ("pin", [-20, -10]), ("freq", [77e9])]),
    # at +5 dBm the level still drifts 0.14% over the last fifth of the bench's 250 ns at typical, so it dwells 500 ns
    "top12": (None, [("points", [12]), ("pin", [5]), ("freq", [77e9]), ("dwell", [500e-9])]),
    "edges12": (None, [("points", [12]), ("pin", [PIN]),
                       ("freq", sorted(1e9 * ghz for pin, ghz in reference.POINTS if ghz != 77))]),
    "points24": (None, [("points", [24]), ("pin", [PIN]), ("freq", [1e9 * GHZ])]),
    "points48": (None, [("points", [48]), ("pin", [PIN]), ("freq", [1e9 * GHZ])]),
    # the convergence check, at typical alone: about an hour
    "check96": (reference.CHECK_CORNER, [("points", [reference.CHECK_POINTS]), ("pin", [PIN]), ("freq", [1e9 * GHZ])]),
}


def reference_runs(cores, out):
    """The reference's level runs: 12 points a cycle at every point, 24 and 48 at one, at every locked corner, and the
    convergence check at one corner."""
    names = list(runs.corners())
    for name, (corner, at) in REFERENCE_SETS.items():
        runs.sim(["level"], out / name, corner or ",".join(names), at, cores=cores)
    return read_reference_runs(out, names)


def read_reference_runs(out, names):
    levels = []
    for name in REFERENCE_SETS:
        for run in runs.runs(out / name, "level"):
            found = level_figures(run)
            levels.append(reference.Level(corner_of(run, names), run.value("pin"), run.value("freq") / 1e9,
                                          int(run.value("points")), found["level"], found["drift"]))
    reference.check(levels, names)
    return levels


def fit_reference(cores, law_file, out, table, read_only):
    fitted = law.read(law_file)
    names = list(runs.corners())
    levels = read_reference_runs(out, names) if read_only else reference_runs(cores, out)
    shown = out.relative_to(ROOT) if out.is_relative_to(ROOT) else out
    reference.write(levels, table, f"generated by make reference (tools/sweep.py reference) from the signoff sim runs "
                    f"of benches/level.sp in {shown}: 12 points a cycle at every point (+5 dBm dwelling 500 ns), 24 and 48 at "
                    f"{reference.CONVERGENCE_POINT[0]:g} dBm and {reference.CONVERGENCE_POINT[1]:g} GHz, and "
                    f"{reference.CHECK_POINTS} there at {reference.CHECK_CORNER} alone")
    deviations = reference.deviations(levels, fitted)
    print("corner      dBm   GHz  points  output (mV)  drift (% of output)  reading less applied (dB)")
    for level in sorted(levels, key=lambda item: (names.index(item.corner), item.ghz, item.pin, item.points)):
        print(f"{level.corner:<10} {level.pin:>4g} {level.ghz:>5g} {level.points:>7} {1e3 * level.output:>12.4f} "
              f"{100 * level.drift_share:>+20.4f} "
              f"{deviations[(level.corner, level.pin, level.ghz, level.points)]:>+26.4f}")
    check = reference.convergence_check(levels, fitted)
    if check:
        print(f"convergence check at {reference.CHECK_CORNER}: {reference.CHECK_POINTS} points read {check[0]:+.4f} dB "
              f"against {reference.POINTS_A_CYCLE[-1]}")
    steps = reference.step_errors(levels, fitted, names)
    for corner in names:
        print(f"step error at {corner}, {reference.CONVERGENCE_POINT[0]:g} dBm: " + ", ".join(
            f"{points} points {steps[corner][points]:+.4f} dB" for points in reference.POINTS_A_CYCLE[:-1])
              + f" against {reference.POINTS_A_CYCLE[-1]}")
    unsettled = [level for level in levels if not level.settled]
    for level in unsettled:
        print(f"reference: {level.corner} {level.pin:g} dBm {level.ghz:g} GHz {level.points} points drifts "
              f"{100 * level.drift_share:+.3f}% over its last fifth, not under {100 * reference.DRIFT_SHARE:g}%",
              file=sys.stderr)
    print(f"reference: written to {table} (law of {law_file})")
    if unsettled:
        raise RunError(f"{len(unsettled)} reference runs have not settled within their dwell")


def numbers(name, text):
    """A comma-separated list of settings, each checked against its range."""
    values = [runs.setting(name, word) for word in text.split(",")]
    if len(set(values)) != len(values):
        raise ArgumentError(f"{name} repeats a value in {text!r}")
    return tuple(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["law", "budget", "reference", "temperature"])
    parser.add_argument("--jobs", default="2", help="cores for signoff sim, one ngspice run each")
    parser.add_argument("--law", default=str(ROOT / "design" / "law.txt"),
                        help="law file to write (law) or read (the others)")
    parser.add_argument("--out", help="folder for the runs (default build/law, build/budget, build/reference or "
                                      "build/temperature)")
    parser.add_argument("--table", help="table to write (reference: doc/reference.csv, temperature: "
                                        "doc/temperature.csv) or, for budget, the temperature table to read")
    parser.add_argument("--read", action="store_true",
                        help="reference and temperature: read the runs already under --out in place of running them")
    parser.add_argument("--temps", default=",".join(map(runs.label, temperature.TEMPS)),
                        help="temperature: a subset of temperatures in C, whose table goes under --out unless --table "
                             "names one")
    parser.add_argument("--levels", default=",".join(map(runs.label, temperature.LEVELS)),
                        help="temperature: a subset of levels in dBm, as --temps")
    args = parser.parse_args(argv)
    try:
        cores = runs.jobs(args.jobs)
        temps = numbers("TEMP", args.temps)
        levels_dbm = numbers("PIN", args.levels)
    except ArgumentError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 2

    out = Path(args.out or ROOT / "build" / args.what).resolve()
    try:
        if args.what == "law":
            fit_law(cores, args.law, out)
        elif args.what == "budget":
            budget(cores, args.law, out, Path(args.table or ROOT / "doc" / "temperature.csv"))
        elif args.what == "reference":
            fit_reference(cores, args.law, out, args.table or ROOT / "doc" / "reference.csv", args.read)
        else:
            whole = (temps, levels_dbm) == (temperature.TEMPS, temperature.LEVELS)
            table = Path(args.table or (ROOT / "doc" if whole else out) / "temperature.csv")
            temperature_sweep(cores, args.law, out, table, temps, levels_dbm, args.read)
    except (RunError, SigilError, OSError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
