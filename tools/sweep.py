#!/usr/bin/env python3
"""make law, make budget and make reference: sweeps of the level and offset benches through signoff sim."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

import runs
from runs import ROOT, ArgumentError, RunError, SigilError
from sigil_watch import errors, law, post, reference
from sim import level_figures

LAW_DBM = list(range(-20, 6))
SEEDS = list(range(1, 31))
BUDGET_TEMPS = (-40, 27, 125)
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


def budget(cores, law_file, out):
    fitted = law.read(law_file)
    runs.sim(["offset", "rectifier_offset"], out / "offset", "typical", samples=len(SEEDS), cores=cores)

    # the 27 C, 77 GHz run serves both the temperature and the frequency items
    runs.sim(["level"], out / "temperature", "typical", [("pin", [-10]), ("freq", [77e9]), ("temp", BUDGET_TEMPS)],
             cores=cores)
    runs.sim(["level"], out / "frequency", "typical", [("pin", [-10]), ("freq", [72e9, 82e9]), ("temp", [27])],
             cores=cores)

    by_temp = levels(out / "temperature", point)
    expect(by_temp, [(temp, 77.0, -10.0) for temp in BUDGET_TEMPS], "(C, GHz, dBm)", out / "temperature")
    by_freq = levels(out / "frequency", point)
    expect(by_freq, [(27.0, ghz, -10.0) for ghz in BUDGET_GHZ if ghz != 77], "(C, GHz, dBm)", out / "frequency")
    by_freq[(27.0, 77.0, -10.0)] = by_temp[(27.0, 77.0, -10.0)]

    offsets, gains = mismatch_figures(out / "offset", "offset", "vos_mv", "gain")
    rectifier, = mismatch_figures(out / "offset", "rectifier_offset", "emitters_mv")
    gain = float(np.mean(gains))
    mean, sigma = float(np.mean(offsets)), float(np.std(offsets, ddof=1))
    rectifier_sigma = float(np.std(rectifier, ddof=1))
    small = float(fitted.volts(-20) - fitted.c)

    print("item                                   figure")
    print(f"offset at the emitters, 30 seeds       mean {mean:+.3f} mV, sigma {sigma:.3f} mV, 3 sigma {3 * sigma:.3f} mV")
    print(f"rectifier alone, 30 seeds              sigma {rectifier_sigma:.3f} mV, 3 sigma {3 * rectifier_sigma:.3f} mV")
    print(f"offset input-referred at -20 dBm       3 sigma {10 * math.log10(1 + 3e-3 * sigma * gain / small):+.3f} dB")
    print(f"gain from the emitters, 30 seeds       mean {gain:.4f}")
    for temp in BUDGET_TEMPS:
        error = fitted.dbm(by_temp[(float(temp), 77.0, -10.0)]["level"]) + 10
        print(f"responsivity at -10 dBm, {temp:>4} C        {error:+.3f} dB")
    readings = [fitted.dbm(by_freq[(27.0, float(ghz), -10.0)]["level"]) for ghz in BUDGET_GHZ]
    for ghz, reading in zip(BUDGET_GHZ, readings):
        print(f"reading at -10 dBm, {ghz} GHz            {reading + 10:+.3f} dB")
    print(f"ripple over 72 to 82 GHz               {max(readings) - min(readings):.3f} dB")
    print(f"runs: signoff sim at typical (1.2 V) of level at -10 dBm, and of offset and rectifier_offset with the kit's "
          f"mismatch sections, seeds 1 to 30; folders under {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}")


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["law", "budget", "reference"])
    parser.add_argument("--jobs", default="2", help="cores for signoff sim, one ngspice run each")
    parser.add_argument("--law", default=str(ROOT / "design" / "law.txt"), help="law file to write (law) or read (budget)")
    parser.add_argument("--out", help="folder for the runs (default build/law, build/budget or build/reference)")
    parser.add_argument("--table", default=str(ROOT / "doc" / "reference.csv"), help="reference file to write")
    parser.add_argument("--read", action="store_true",
                        help="reference: read the runs already under --out in place of running them")
    args = parser.parse_args(argv)
    try:
        cores = runs.jobs(args.jobs)
    except ArgumentError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 2

    try:
        if args.what == "law":
            fit_law(cores, args.law, Path(args.out or ROOT / "build" / "law").resolve())
        elif args.what == "budget":
            budget(cores, args.law, Path(args.out or ROOT / "build" / "budget").resolve())
        else:
            fit_reference(cores, args.law, Path(args.out or ROOT / "build" / "reference").resolve(), args.table, args.read)
    except (RunError, SigilError, OSError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
