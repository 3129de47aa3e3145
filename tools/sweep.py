#!/usr/bin/env python3
"""make law and make budget: sweeps of the level and offset benches run outside sign-off, several at a time."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from sim import ROOT, SimError, run  # noqa: E402
from sigil_watch import SigilError, errors, law, rawfile  # noqa: E402

LEVEL = ROOT / "benches" / "level.sp"
OFFSET = ROOT / "benches" / "offset.sp"
RECTIFIER_OFFSET = ROOT / "benches" / "rectifier_offset.sp"
LAW_DBM = list(range(-20, 6))
SEEDS = range(1, 31)
BUDGET_TEMPS = (-40, 27, 125)
BUDGET_GHZ = (72, 77, 82)


def level_run(name, pin, corner="typical", temp=None, freq=77e9):
    folder = ROOT / "build" / "sweep" / name
    figures, folder = run(LEVEL, corner, temp, None, [("pin", pin), ("freq", freq)], folder)
    for key in ("out_level", "emit_level", "out_zero", "stop_s"):
        if key not in figures:
            raise SimError(f"{name}: the log has no {key}")
    rawfile.read(folder / "level.raw", 1, stop=figures["stop_s"])
    return figures


def parallel(jobs, tasks):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(task) for name, task in tasks.items()}
        return {name: future.result() for name, future in futures.items()}


def fit_law(jobs):
    results = parallel(jobs, {pin: (lambda pin=pin: level_run(f"law_{pin}", pin)) for pin in LAW_DBM})
    sweep = ROOT / "build" / "law" / "sweep.csv"
    sweep.parent.mkdir(parents=True, exist_ok=True)
    rows = [(pin, results[pin]["out_level"]) for pin in LAW_DBM]
    sweep.write_text("dbm,volts\n" + "".join(f"{pin},{volts!r}\n" for pin, volts in rows))
    powers, volts = np.array(rows).T
    errors.check_rising(powers, volts)
    fitted, residual = law.fit(powers, volts)
    law.write(fitted, ROOT / "design" / "law.txt", "make law (tools/sweep.py law), benches/level.sp at typical, 77 GHz, -20 to +5 dBm in 1 dB steps",
              rms=residual, span=(LAW_DBM[0], LAW_DBM[-1]))
    worst = errors.worst(errors.input_errors(powers, volts, fitted))
    print(f"law: a = {fitted.a:.6g} V, b = {fitted.b:.6g} /sqrt(W), c = {fitted.c:.6g} V")
    print(f"law: rms residual {1e3 * residual:.4g} mV, worst fit error {worst:+.3f} dB")
    print(f"law: zero-rf output {1e3 * results[LAW_DBM[0]]['out_zero']:.4g} mV")


def budget(jobs):
    fitted = law.read(ROOT / "design" / "law.txt")
    # the temperatures at 77 GHz and the frequencies at 27 C share the run at 27 C and 77 GHz
    levels = sorted({(temp, 77) for temp in BUDGET_TEMPS} | {(27, ghz) for ghz in BUDGET_GHZ})
    tasks = {("level", temp, ghz): (lambda temp=temp, ghz=ghz: level_run(f"budget_{temp}C_{ghz}GHz", -10, temp=temp,
                                                                        freq=ghz * 1e9)) for temp, ghz in levels}
    tasks |= {("seed", seed): (lambda seed=seed: run(OFFSET, "typical", params=(), seed=seed,
                                                        folder=ROOT / "build" / "sweep" / f"offset_{seed}")[0]) for seed in SEEDS}
    tasks |= {("rectifier", seed): (lambda seed=seed: run(RECTIFIER_OFFSET, "typical", seed=seed,
                                                             folder=ROOT / "build" / "sweep" / f"rectifier_offset_{seed}")[0])
              for seed in SEEDS}
    results = parallel(jobs, tasks)

    offsets = np.array([results[("seed", seed)]["vos_mv"] for seed in SEEDS])
    mean, sigma = float(np.mean(offsets)), float(np.std(offsets, ddof=1))
    rectifier_sigma = float(np.std([results[("rectifier", seed)]["emitters_mv"] for seed in SEEDS], ddof=1))
    small = float(fitted.volts(-20) - fitted.c)
    print("item                                   figure")
    print(f"offset at the emitters, 30 seeds       mean {mean:+.3f} mV, sigma {sigma:.3f} mV, 3 sigma {3 * sigma:.3f} mV")
    print(f"rectifier alone, 30 seeds              sigma {rectifier_sigma:.3f} mV, 3 sigma {3 * rectifier_sigma:.3f} mV")
    print(f"offset input-referred at -20 dBm       3 sigma {10 * math.log10(1 + 3e-3 * sigma * core_gain() / small):+.3f} dB")
    for temp in BUDGET_TEMPS:
        error = fitted.dbm(results[("level", temp, 77)]["out_level"]) + 10
        print(f"responsivity at -10 dBm, {temp:>4} C        {error:+.3f} dB")
    readings = [fitted.dbm(results[("level", 27, ghz)]["out_level"]) for ghz in BUDGET_GHZ]
    for ghz, reading in zip(BUDGET_GHZ, readings):
        print(f"reading at -10 dBm, {ghz} GHz            {reading + 10:+.3f} dB")
    print(f"ripple over 72 to 82 GHz               {max(readings) - min(readings):.3f} dB")
    print("runs: benches/level.sp at typical (1.2 V), benches/offset.sp and benches/rectifier_offset.sp with the kit's mismatch sections, seeds 1 to 30")


def core_gain():
    """R2/R1 of the core, from the nominal values that make size records."""
    values = {}
    for line in (ROOT / "design" / "sizes.spice").read_text().splitlines():
        for word in line.split()[1:] if line.startswith(".param") else []:
            name, _, value = word.partition("=")
            values[name] = value
    try:
        return float(values["core_r2_r"]) / float(values["core_r1_r"])
    except (KeyError, ValueError):
        raise SimError("design/sizes.spice gives no core_r1_r and core_r2_r") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["law", "budget"])
    parser.add_argument("--jobs", type=int, default=6, help="ngspice runs at once, one thread each")
    args = parser.parse_args()
    if args.jobs < 1:
        sys.exit("sweep: --jobs takes a whole number of 1 or more")
    try:
        (fit_law if args.what == "law" else budget)(args.jobs)
    except (SimError, SigilError, OSError) as error:
        sys.exit(f"sweep: {error}")


if __name__ == "__main__":
    main()
