import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import runs  # noqa: E402
import sim  # noqa: E402
import sweep  # noqa: E402

BAD = [
    ("--pin", "abc", "PIN", "-40 to +10 dBm"),
    ("--pin", "-41", "PIN", "-40 to +10 dBm"),
    ("--pin", "10.5", "PIN", "-40 to +10 dBm"),
    ("--pin", "nan", "PIN", "-40 to +10 dBm"),
    ("--freq", "77G", "FREQ", "60e9 to 95e9 Hz"),
    ("--freq", "59.9e9", "FREQ", "60e9 to 95e9 Hz"),
    ("--freq", "96e9", "FREQ", "60e9 to 95e9 Hz"),
    ("--vdd", "1.6", "VDD", "0.9 to 1.5 V"),
    ("--vdd", "0.8", "VDD", "0.9 to 1.5 V"),
    ("--vdd", "1.2V", "VDD", "0.9 to 1.5 V"),
    ("--temp", "151", "TEMP", "-55 to 150 C"),
    ("--temp", "-56", "TEMP", "-55 to 150 C"),
    ("--temp", "hot", "TEMP", "-55 to 150 C"),
    ("--temp", "inf", "TEMP", "-55 to 150 C"),
    ("--corner", "ss", "CORNER", "typical, slow_cold, fast, fast_hot, slow_hot"),
    ("--corner", "slow", "CORNER", "typical, slow_cold, fast, fast_hot, slow_hot"),
    ("--corner", "Slow", "CORNER", "typical, slow_cold, fast, fast_hot, slow_hot"),
    ("--jobs", "0", "JOBS", "1 or more"),
]


@pytest.fixture
def calls(monkeypatch, tmp_path):
    """The signoff sim calls that sim.py makes, none of which runs; every folder goes under tmp_path."""
    made = []

    def record(benches, out, corner, at=(), samples=0, cores=2):
        made.append({"benches": benches, "out": Path(out), "corner": corner, "at": dict(at), "cores": cores})
        raise runs.RunError("stopped before the run")

    monkeypatch.setattr(runs, "sim", record)
    monkeypatch.setattr(sim, "ROOT", tmp_path)
    return made


@pytest.mark.parametrize("option, value, name, allowed", BAD)
@pytest.mark.parametrize("bench", ["level", "s11", "model"])
def test_bad_argument_fails_before_any_run(calls, tmp_path, capsys, bench, option, value, name, allowed):
    assert sim.main([bench, option, value]) == 2
    message = capsys.readouterr().err
    assert name in message and allowed in message and repr(value) in message
    assert calls == []
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("value", ["-40", "+10", "0"])
def test_level_limits_are_inclusive(value):
    assert runs.setting("PIN", value) == float(value)
    assert runs.setting("FREQ", "60e9") == 60e9 and runs.setting("FREQ", "95e9") == 95e9
    assert runs.setting("VDD", "0.9") == 0.9 and runs.setting("TEMP", "150") == 150


def test_sweep_refuses_bad_jobs(capsys):
    assert sweep.main(["law", "--jobs", "two"]) == 2
    assert "JOBS" in capsys.readouterr().err


def test_corner_names_are_the_locked_ones():
    locked = [corner["name"] for corner in tomllib.loads(runs.LIMITS.read_text())["corner"]]
    assert locked == ["typical", "slow_cold", "fast_hot", "slow_hot"]
    # slow names no corner alone, because slow_cold and slow_hot share it
    assert runs.corner_names() == {"typical": "typical", "slow_cold": "slow_cold", "fast": "fast_hot",
                                   "fast_hot": "fast_hot", "slow_hot": "slow_hot"}
    assert runs.corners()["slow_cold"] == (1.08, -40.0)
    assert runs.corners()["fast_hot"] == (1.32, 125.0)
    assert runs.corners()["slow_hot"] == (1.08, 125.0)


@pytest.mark.parametrize("given, locked", [("typical", "typical"), ("slow_cold", "slow_cold"), ("fast", "fast_hot"),
                                           ("fast_hot", "fast_hot"), ("slow_hot", "slow_hot")])
def test_signoff_sim_gets_the_locked_corner(calls, given, locked):
    assert sim.main(["s11", "--corner", given]) == 1
    assert calls[0]["corner"] == locked and calls[0]["benches"] == ["s11"]
    # the corner's own supply and temperature hold unless given
    assert calls[0]["at"] == {}


@pytest.mark.parametrize("option", ["--vdd", "--temp"])
def test_model_refuses_another_supply_or_temperature(calls, capsys, option):
    assert sim.main(["model", option, "1.1"]) == 2
    assert "corner's own" in capsys.readouterr().err
    assert calls == []


def test_model_runs_the_model_bench_at_the_corner(calls):
    assert sim.main(["model", "--corner", "slow_cold"]) == 1
    assert calls[0]["benches"] == ["model"] and calls[0]["corner"] == "slow_cold" and calls[0]["at"] == {}


@pytest.mark.parametrize("options", [["--corner", "slow_hot"], ["--vdd", "1.1"], ["--temp", "125"]])
def test_supply_carrier_refuses_another_corner(calls, capsys, options):
    assert sim.main(["supply_carrier", *options]) == 2
    assert "typical alone" in capsys.readouterr().err
    assert calls == []


def test_supply_carrier_runs_beside_the_zero_rf_bench_at_typical(calls, tmp_path):
    assert sim.main(["supply_carrier"]) == 1
    assert calls[0]["benches"] == ["supply", "supply_carrier"] and calls[0]["corner"] == "typical"
    assert calls[0]["at"] == {} and calls[0]["out"] == tmp_path / "build" / "sim" / "supply_carrier"


def test_level_settings_reach_signoff_sim_and_name_the_folder(calls):
    sim.main(["level", "--corner", "slow_cold", "--temp", "125", "--pin", "-20", "--jobs", "1"])
    sim.main(["level", "--corner", "slow_cold", "--temp", "125", "--pin", "-10", "--jobs", "1"])
    sim.main(["level", "--corner", "fast", "--vdd", "1.08", "--freq", "82e9"])
    first, second, third = calls
    assert first["at"] == {"pin": [-20.0], "freq": [77e9], "temp": [125.0]} and first["cores"] == 1
    assert third["at"] == {"pin": [-10.0], "freq": [82e9], "vdd": [1.08]}
    assert first["out"].name == "level_slow_cold_1.08V_125C_-20dBm_77GHz"
    assert second["out"].name == "level_slow_cold_1.08V_125C_-10dBm_77GHz"
    assert third["out"].name == "level_fast_hot_1.08V_125C_-10dBm_82GHz"


def test_a_negative_level_in_exponent_form_reaches_the_run(calls):
    # make passes --pin='-1e1', which argparse would take for an option if it were a word of its own
    assert sim.main(["level", "--pin=-1e1", "--corner=slow_hot"]) == 1
    assert calls[0]["at"]["pin"] == [-10.0] and calls[0]["corner"] == "slow_hot"


def test_run_deck_settings_take_the_last_definition(tmp_path):
    shutil.copy(CASES / "run_deck.sp", tmp_path / "run.sp")
    run = runs.read_deck(tmp_path)
    assert run.value("vdd") == 1.08 and run.value("pin") == -20 and run.value("freq") == 82e9
    assert math.isclose(run.value("dwell"), 250e-9) and run.temp == -40
    assert run.seed == 7 and run.mismatch
    assert runs.check_settings(run, "slow_cold") == (1.08, -40)
    with pytest.raises(runs.RunError, match="vdd = 1.08 V, not the 1.2 V"):
        runs.check_settings(run, "typical", temp=-40)
    with pytest.raises(runs.RunError, match="-40 C, not the 125 C"):
        runs.check_settings(run, "slow_cold", temp=125)
    with pytest.raises(runs.RunError, match="no number for .param edge"):
        run.value("edge")


def test_missing_run_deck_fails(tmp_path):
    with pytest.raises(runs.RunError, match="run.sp"):
        runs.read_deck(tmp_path)
    with pytest.raises(runs.RunError, match="no run of level"):
        runs.runs(tmp_path, "level")


def test_law_and_budget_through_a_stub_simulator(tmp_path):
    """signoff sim runs tests/cases/stub/ngspice in place of ngspice, which prints a known law."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the path, so the sweeps cannot be run")
    environment = dict(os.environ, PATH=f"{CASES / 'stub'}{os.pathsep}{os.environ['PATH']}")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    law_file = tmp_path / "law.txt"

    def sweep_run(*words):
        done = subprocess.run([sys.executable, str(ROOT / "tools" / "sweep.py"), *words, "--law", str(law_file)],
                              cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)
        assert done.returncode == 0, done.stdout + done.stderr
        return done.stdout

    printed = sweep_run("law", "--out", str(tmp_path / "law"))
    assert "--corner typical" in printed and "--at pin=-20,-19,-18" in printed and ",4,5 --at freq=7.7e+10" in printed
    assert law_file.read_text().startswith("# generated by make law (tools/sweep.py law)")
    fitted = sweep.law.read(law_file)
    assert fitted.a == pytest.approx(0.023, rel=1e-6) and fitted.b == pytest.approx(338, rel=1e-6)

    printed = sweep_run("reference", "--out", str(tmp_path / "reference"), "--table", str(tmp_path / "reference.csv"))
    assert "--at points=48 --at pin=-10 --at freq=7.7e+10" in printed and "--at freq=7.2e+10,8.2e+10" in printed
    assert "--at points=12 --at pin=5 --at freq=7.7e+10 --at dwell=5e-07" in printed
    table = tmp_path / "reference.csv"
    assert table.read_text().startswith("# generated by make reference (tools/sweep.py reference)")
    levels = sweep.reference.read(table)
    assert len(levels) == 4 * (len(sweep.reference.POINTS) + 2) + 1
    assert "--corner typical --samples 0 -j 2" in printed and "--at points=96" in printed
    assert "step error at slow_hot, -10 dBm: 12 points +0.0000 dB, 24 points +0.0000 dB against 48" in printed

    table = tmp_path / "temperature.csv"
    printed = sweep_run("temperature", "--out", str(tmp_path / "temperature"), "--table", str(table))
    assert "--corner typical --samples 0 -j 2" in printed
    assert "--at pin=-20,-10,5 --at freq=7.7e+10 --at temp=-40,0,27,85,125" in printed
    assert table.read_text().startswith("# generated by make temperature (tools/sweep.py temperature) from the "
                                        "signoff sim runs of benches/level.sp in ")
    points = sweep.temperature.read(table, fitted)
    sweep.temperature.check(points)
    # the stub loses 0.2% a kelvin, so against its own law the error is nil at 27 C and that of 0.804 and 1.134 times
    # the output at 125 and -40 C
    errors = {(item.temp, item.pin): item.error for item in points}
    assert all(abs(errors[(27.0, pin)]) < 1e-4 for pin in sweep.temperature.LEVELS)
    for pin in sweep.temperature.LEVELS:
        hot = fitted.dbm(0.804 * float(fitted.volts(pin))) - pin
        assert errors[(125.0, pin)] == pytest.approx(hot, abs=1e-3)
        cold = fitted.dbm(1.134 * float(fitted.volts(pin))) - pin
        assert errors[(-40.0, pin)] == pytest.approx(cold, abs=1e-3)
    assert -1.1 < errors[(125.0, -20.0)] < -0.9
    assert f"worst {errors[(125.0, -20.0)]:>+9.3f}" in printed

    printed = sweep_run("budget", "--out", str(tmp_path / "budget"), "--table", str(table))
    assert "offset rectifier_offset --corner typical --samples 30" in printed
    assert "--at freq=7.2e+10,7.7e+10,8.2e+10 --at temp=27" in printed and "--at temp=-40" not in printed
    lines = {line[:39].strip(): line[39:].strip() for line in printed.splitlines()}
    for pin in ("-20", "-10", "+5"):
        assert lines[f"error over -40 to 125 C at {pin} dBm"].endswith("dB (at 125 C)")
    assert lines["error over -40 to 125 C at -20 dBm"].startswith(f"{errors[(125.0, -20.0)]:+.3f} dB")
    # and 2% at 5 GHz from 77 GHz
    assert float(lines["ripple over 72 to 82 GHz"].split()[0]) > 0.05


@pytest.fixture
def failing_signoff(tmp_path, monkeypatch):
    """A signoff on the path that writes a run folder, prints a message and ends with status 1."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "signoff"
    script.write_text("#!/bin/sh\n"
                      "out=$(echo \"$@\" | sed 's/.*--out \\([^ ]*\\).*/\\1/')\n"
                      "mkdir -p \"$out/spec/level/typical\"\n"
                      "echo 'there is no file build/extracted/core_merged.spice'\n"
                      "exit 1\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    return tmp_path


def test_a_failed_run_stops_with_signoffs_message_and_keeps_the_last_good_one(failing_signoff):
    out = failing_signoff / "level_run"
    (out / "spec" / "level" / "typical").mkdir(parents=True)
    (out / "good").write_text("the last good run\n")
    with pytest.raises(runs.RunError, match="status 1") as caught:
        runs.sim(["level"], out, "typical")
    assert "there is no file build/extracted/core_merged.spice" in str(caught.value)
    assert (out / "good").read_text() == "the last good run\n"
    assert (failing_signoff / "level_run.partial" / "signoff.log").is_file()


def test_a_missing_kit_names_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(runs.RunError, match="PDK_ROOT"):
        runs.sim(["level"], tmp_path / "out", "typical")
    assert not (tmp_path / "out").exists()


def test_budget_without_the_temperature_table_fails_before_any_run(calls, tmp_path, capsys):
    assert sweep.main(["budget", "--table", str(tmp_path / "none.csv"), "--out", str(tmp_path / "budget")]) == 1
    assert "make temperature writes it" in capsys.readouterr().err
    assert calls == []


def test_the_temperature_subset_is_checked_before_any_run(calls, capsys):
    assert sweep.main(["temperature", "--temps=-40,200"]) == 2
    assert "TEMP must be a number from -55 to 150 C" in capsys.readouterr().err
    assert sweep.main(["temperature", "--levels=-10,-10"]) == 2
    assert "repeats" in capsys.readouterr().err
    assert calls == []


def level_folder(out, name, deck):
    folder = out / "spec" / "level" / name
    folder.mkdir(parents=True)
    shutil.copy(CASES / deck, folder / "run.sp")
    return folder


@pytest.mark.parametrize("name, message", [
    # the deck ran at 1.08 V
    ("typical_freq_77000000000.0_pin_-20.0_temp_-40.0", "vdd = 1.08 V, not the 1.2 V"),
    ("slow_cold_freq_77000000000.0_pin_-20.0_temp_-40.0", "not a run at typical"),
    ("typical_freq_77000000000.0_pin_-20.0", "names no temp"),
])
def test_a_temperature_run_off_its_settings_fails(tmp_path, name, message):
    level_folder(tmp_path, name, "run_deck.sp")
    with pytest.raises(runs.RunError, match=message):
        sweep.read_temperature_runs(tmp_path, sweep.law.Law(0.023, 338.0, 1e-5))


def test_a_temperature_run_at_another_temperature_or_level_fails(tmp_path):
    folder = level_folder(tmp_path, "typical_freq_77000000000.0_pin_-20.0_temp_125.0", "run_deck.sp")
    deck = folder / "run.sp"
    deck.write_text(deck.read_text().replace("vdd=1.08", "vdd=1.2"))
    with pytest.raises(runs.RunError, match="-40 C, not the 125 C"):
        sweep.read_temperature_runs(tmp_path, sweep.law.Law(0.023, 338.0, 1e-5))
    folder.rename(folder.with_name("typical_freq_77000000000.0_pin_-10.0_temp_-40.0"))
    with pytest.raises(runs.RunError, match="-20 dBm, not the -10 dBm"):
        sweep.read_temperature_runs(tmp_path, sweep.law.Law(0.023, 338.0, 1e-5))


def test_a_missing_temperature_run_fails(tmp_path, capsys):
    with pytest.raises(runs.RunError, match="no run of level"):
        sweep.read_temperature_runs(tmp_path, sweep.law.Law(0.023, 338.0, 1e-5))
