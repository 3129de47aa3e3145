#!/usr/bin/env python3
"""make law and make budget: sweeps of the level and offset benches through signoff sim at typical."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

import runs
from runs import ROOT, ArgumentError, RunError, SigilError
from sigil_watch import errors, law, post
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["law", "budget"])
    parser.add_argument("--jobs", default="2", help="cores for signoff sim, one ngspice run each")
    parser.add_argument("--law", default=str(ROOT / "design" / "law.txt"), help="law file to write (law) or read (budget)")
    parser.add_argument("--out", help="folder for the runs (default build/law or build/budget)")
    args = parser.parse_args(argv)
    try:
        cores = runs.jobs(args.jobs)
    except ArgumentError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 2

    try:
        if args.what == "law":
            fit_law(cores, args.law, Path(args.out or ROOT / "build" / "law").resolve())
        else:
            budget(cores, args.law, Path(args.out or ROOT / "build" / "budget").resolve())
    except (RunError, SigilError, OSError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
