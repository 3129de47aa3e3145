#!/usr/bin/env python3
"""make sim, make s11, make model and make supply_carrier: one bench at one locked corner through signoff sim."""

import argparse
import csv
import shutil
import subprocess
import sys

import runs
from runs import ROOT, ArgumentError, RunError, SigilError
from sigil_watch import law, post, rawfile

LAW_FILE = ROOT / "design" / "law.txt"


def level_figures(run):
    """Outputs at zero rf and at the level, and the drift over the last fifth of the dwell, in volts."""
    values = runs.figures(run)
    zero, level, seen, drive = post.needed(values, "out_zero", "out_level", "freq_hz", "drive_hz")
    drift, = post.drifts(values, ["_level"])

    # the rawfile must reach the end of the deck's own dwell
    zero_dwell, dwell = run.value("zero_dwell"), run.value("dwell")
    rawfile.read_plot(run.folder / "level.raw", stop=zero_dwell + dwell)
    return {"zero": zero, "level": level, "drift": float(drift), "dwell": dwell, "seen": seen, "drive": drive}


def folder_name(bench, corner, settings):
    words = [bench, corner, f"{settings['vdd']:g}V", f"{settings['temp']:g}C"]
    if "pin" in settings:
        words += [f"{settings['pin']:g}dBm", f"{settings['freq'] / 1e9:g}GHz"]
    return "_".join(words)


def only_run(out, bench):
    found = runs.runs(out, bench)
    if len(found) != 1:
        raise RunError(f"expected one run of {bench} in {out}, found {len(found)}")
    return found[0]


def level(corner, vdd, temp, pin, freq, cores):
    fitted = law.read(LAW_FILE)
    corner_vdd, corner_temp = runs.corners()[corner]
    settings = {"vdd": corner_vdd if vdd is None else vdd, "temp": corner_temp if temp is None else temp,
                "pin": pin, "freq": freq}
    out = ROOT / "build" / "sim" / folder_name("level", corner, settings)
    at = [("pin", [pin]), ("freq", [freq])] + [(name, [value]) for name, value in (("vdd", vdd), ("temp", temp))
                                               if value is not None]
    print(f"level at {corner} takes several minutes", flush=True)
    runs.sim(["level"], out, corner, at, cores=cores)

    run = only_run(out, "level")
    used_vdd, used_temp = runs.check_settings(run, corner, vdd, temp)
    used_pin, used_freq = run.value("pin"), run.value("freq")
    found = level_figures(run)
    print(f"level at {corner}: vdd {used_vdd:g} V, {used_temp:g} C, {used_pin:g} dBm, {used_freq / 1e9:g} GHz (from the run's deck)")
    print(f"  carrier seen             {found['seen'] / 1e9:.4f} GHz by the network, driven at {found['drive'] / 1e9:.4f} GHz "
          f"for {run.value('points'):g} points a cycle")
    print(f"  outp - outn, zero rf     {1e3 * found['zero']:.4f} mV")
    print(f"  outp - outn, {used_pin:g} dBm   {1e3 * found['level']:.4f} mV")
    print(f"  drift, last fifth        {1e3 * found['drift']:+.4f} mV (of the {1e9 * found['dwell']:g} ns dwell)")
    print(f"  run folder               {run.folder.relative_to(ROOT)}")
    reading = fitted.dbm(found["level"])
    print(f"  reading                  {reading:.3f} dBm, {reading - used_pin:+.3f} dB from the applied {used_pin:g} dBm"
          f" (law of {LAW_FILE.relative_to(ROOT)})")


def s11(corner, vdd, temp, cores):
    corner_vdd, corner_temp = runs.corners()[corner]
    settings = {"vdd": corner_vdd if vdd is None else vdd, "temp": corner_temp if temp is None else temp}
    out = ROOT / "build" / "sim" / folder_name("s11", corner, settings)
    at = [(name, [value]) for name, value in (("vdd", vdd), ("temp", temp)) if value is not None]
    runs.sim(["s11"], out, corner, at, cores=cores)

    run = only_run(out, "s11")
    used_vdd, used_temp = runs.check_settings(run, corner, vdd, temp)
    loss, = post.needed(runs.figures(run), "loss_db")
    worst = post.match(run.folder)["worst_db"]
    print(f"s11 at {corner}: vdd {used_vdd:g} V, {used_temp:g} C (from the run's deck)")
    print(f"  worst S11, 72 to 82 GHz  {worst:.2f} dB")
    print(f"  loss to Q1's junction    {loss:.2f} dB at 77 GHz")
    print(f"  run folder               {run.folder.relative_to(ROOT)}")


MODEL_FILES = ["parameters.csv", "power_sweep.csv", "frequency_sweep.csv", "model_parameters.spice"]


def model(corner, cores):
    out = ROOT / "build" / "sim" / f"model_{corner}"
    print(f"model at {corner} takes several minutes", flush=True)
    runs.sim(["model"], out, corner, cores=cores)

    folder = out / "spec" / "model" / corner
    figures = runs.command_figures(folder)
    missing = [name for name in MODEL_FILES if not (folder / name).is_file()]
    if missing:
        raise RunError(f"the model run in {folder} wrote no {', '.join(missing)}; see {folder / 'command.log'}")
    sweeps = ROOT / "build" / "model" / corner
    sweeps.mkdir(parents=True, exist_ok=True)
    for name in MODEL_FILES:
        shutil.copyfile(folder / name, sweeps / name)

    error, model_mv, transistor_mv = post.needed(figures, "err_signed_db", "model_mv", "transistor_mv")
    print(f"model at {corner}:")
    print(f"  outp - outn at -10 dBm, 77 GHz   model {model_mv:.3f} mV, transistors {transistor_mv:.3f} mV")
    print(f"  input-referred difference        {error:+.3f} dB")
    with (folder / "parameters.csv").open() as table:
        for row in csv.DictReader(table):
            print(f"  {row['name']:<32} {float(row['value']):.6g} {row['unit']}")
    print(f"  sweeps in                        {sweeps.relative_to(ROOT)}")


SUPPLY_CARRIER = ROOT / "doc" / "supply_carrier.txt"


def supply_carrier(cores):
    """The supply bench's carrier check at typical beside the zero-RF bench, recorded for the datasheet."""
    out = ROOT / "build" / "sim" / "supply_carrier"
    print("supply_carrier at typical takes about 15 minutes", flush=True)
    runs.sim(["supply", "supply_carrier"], out, "typical", cores=cores)
    carrier = post.supply_carrier(out / "spec" / "supply_carrier" / "typical")
    zero = post.supply(out / "spec" / "supply" / "typical")
    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True).stdout.strip() or "an unknown commit"
    figures = carrier | {"zero_rf_uv": zero["ripple_10m_uv"], "zero_rf_db": zero["move_10m_db"]}
    lines = [f"# make supply_carrier at {commit}, typical"] + [f"{name} = {value:.6g}" for name, value in figures.items()]
    SUPPLY_CARRIER.write_text("\n".join(lines) + "\n")
    print(f"supply_carrier at typical, 10 MHz ripple of {1e3 * post.RIPPLE_V:g} mV:")
    print(f"  with the carrier, reading {carrier['reading_dbm']:.3f} dBm   {carrier['ripple_uv']:.2f} µV, "
          f"{carrier['move_db']:.4f} dB")
    print(f"  at zero RF                        {zero['ripple_10m_uv']:.2f} µV, {zero['move_10m_db']:.4f} dB at "
          f"{post.RIPPLE_READING_DBM:g} dBm")
    print(f"  written to                        {SUPPLY_CARRIER.relative_to(ROOT)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["level", "s11", "model", "supply_carrier"])
    parser.add_argument("--corner", default="typical", help="a locked corner: typical, slow_cold, fast_hot or slow_hot (fast for fast_hot)")
    parser.add_argument("--vdd", default="", help="supply in V; empty for the corner's")
    parser.add_argument("--temp", default="", help="temperature in C; empty for the corner's")
    parser.add_argument("--pin", default="-10", help="level in dBm")
    parser.add_argument("--freq", default="77e9", help="carrier in Hz")
    parser.add_argument("--jobs", default="2", help="cores for signoff sim")
    args = parser.parse_args(argv)

    # every argument is checked before anything runs
    try:
        corner = runs.corner(args.corner)
        vdd = runs.setting("VDD", args.vdd) if args.vdd.strip() else None
        temp = runs.setting("TEMP", args.temp) if args.temp.strip() else None
        pin = runs.setting("PIN", args.pin)
        freq = runs.setting("FREQ", args.freq)
        cores = runs.jobs(args.jobs)
        if args.bench == "model" and (vdd is not None or temp is not None):
            raise ArgumentError("the model bench runs at its corner's own supply and temperature")
        if args.bench == "supply_carrier" and (corner != "typical" or vdd is not None or temp is not None):
            raise ArgumentError("the supply carrier check runs at typical alone")
    except ArgumentError as error:
        print(f"sim: {error}", file=sys.stderr)
        return 2

    try:
        if args.bench == "level":
            level(corner, vdd, temp, pin, freq, cores)
        elif args.bench == "s11":
            s11(corner, vdd, temp, cores)
        elif args.bench == "supply_carrier":
            supply_carrier(cores)
        else:
            model(corner, cores)
    except (RunError, SigilError, OSError) as error:
        print(f"sim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
