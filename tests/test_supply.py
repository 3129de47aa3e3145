import numpy as np
import pytest
from scipy.optimize import brentq

from sigil_watch import LogError, MeasurementError, RawfileError, post
from sigil_watch.law import Law

from test_post import OPERATING_POINT, RUSAGE, write_log, write_raw

LAW = Law(a=0.023, b=338.0, c=-3e-5)
AMPLITUDES = {"100k": 8e-6, "1m": 190e-6, "10m": 400e-6}
SHIFT = 2e-6
PEAK_HZ = 5.011872336272725e6
PEAK_V = 480e-6


def ripple_waves(frequency, amplitude, shift=SHIFT, drive=10e-3, stop=None, decay=0.0, start=post.RIPPLE_START_S):
    """vdd and the outputs of a ripple run: quiet, then a sine on vdd and one on outp - outn about a shifted mean."""
    stop = post.ripple_stop(frequency) if stop is None else stop
    time = np.linspace(0.0, stop, 20001)
    on = time > start
    phase = 2 * np.pi * frequency * (time - start)
    supply = 1.2 + np.where(on, drive * np.sin(phase), 0.0)
    # a ripple that still grows towards its final amplitude, for the settling check
    envelope = 1 - decay * np.exp(-(time - start) / 1e-6)
    difference = np.where(on, shift + amplitude * envelope * np.sin(phase - 0.7), 0.0)
    return {"time": ("time", time), "v(vdd)": ("voltage", supply),
            "v(outp)": ("voltage", 0.62 + difference / 2), "v(outn)": ("voltage", 0.62 - difference / 2)}


def write_ac(folder, gains):
    """An ac run from 10 kHz to 100 MHz at 10 points a decade, with the given |outp - outn| per volt at some points."""
    frequency = 1e4 * 10 ** (np.arange(41) / 10)
    gain = np.full(frequency.shape, 1e-5 + 0j)
    for hertz, value in gains.items():
        gain[np.argmin(np.abs(frequency / hertz - 1))] = value * np.exp(0.3j)
    write_raw(folder / "supply_ac.raw", "AC Analysis", {
        "frequency": ("frequency", frequency), "v(outp)": ("voltage", gain / 2), "v(outn)": ("voltage", -gain / 2)},
        complex_plot=True)


def supply_folder(folder, amplitudes=AMPLITUDES, ac=None, **options):
    folder.mkdir(exist_ok=True)
    write_log(folder, OPERATING_POINT, RUSAGE * 3)
    for name, frequency in post.RIPPLE_HZ.items():
        write_raw(folder / f"supply_{name}.raw", "Transient Analysis",
                  ripple_waves(frequency, amplitudes[name], **options))
    gains = {frequency: (ac or amplitudes)[name] / post.RIPPLE_V for name, frequency in post.RIPPLE_HZ.items()}
    write_ac(folder, gains | {PEAK_HZ: PEAK_V / post.RIPPLE_V})
    return folder


# known answers

def test_tone_known_answer_with_drift():
    time = np.linspace(0, 3e-6, 3001)
    signal = 0.25 + 1e4 * time + 3e-3 * np.cos(2 * np.pi * 1e6 * time + 1.1)
    amplitude, level = post.tone(time, signal, 1e6, 1e-6, 3e-6)
    assert amplitude == pytest.approx(3e-3, rel=1e-6)
    assert level == pytest.approx(0.25 + 1e4 * 2e-6, rel=1e-9)


def test_tone_needs_whole_periods_and_points():
    time = np.linspace(0, 3e-6, 3001)
    with pytest.raises(MeasurementError, match="whole number of periods"):
        post.tone(time, np.zeros_like(time), 1e6, 1e-6, 2.5e-6)
    with pytest.raises(MeasurementError, match="points a period"):
        post.tone(time, np.zeros_like(time), 1e8, 1e-6, 2e-6)


def test_supply_known_answer(tmp_path, law_file):
    figures = post.supply(supply_folder(tmp_path / "supply"))
    level = float(LAW.volts(post.RIPPLE_READING_DBM))
    for name, amplitude in AMPLITUDES.items():
        assert figures[f"ripple_{name}_uv"] == pytest.approx(1e6 * amplitude, rel=1e-3)
        assert figures[f"ac_{name}_uv"] == pytest.approx(1e6 * amplitude, rel=1e-9)
        assert figures[f"shift_{name}_uv"] == pytest.approx(1e6 * SHIFT, abs=0.02)
        sides = [abs(brentq(lambda dbm: float(LAW.volts(dbm)) - output, -40, 0) - post.RIPPLE_READING_DBM)
                 for output in (level + SHIFT + amplitude, level + SHIFT - amplitude)]
        assert figures[f"move_{name}_db"] == pytest.approx(max(sides), rel=2e-3)
    assert figures["worst_db"] == figures["move_10m_db"]
    assert 0.2 < figures["worst_db"] < 0.4
    assert figures["ac_peak_uv"] == pytest.approx(1e6 * PEAK_V, rel=1e-9)
    assert figures["ac_peak_mhz"] == pytest.approx(PEAK_HZ / 1e6, rel=1e-9)
    assert figures["transient_s"] == pytest.approx(37.5)


def test_supply_shift_keeps_its_sign(tmp_path, law_file):
    figures = post.supply(supply_folder(tmp_path / "supply", shift=-SHIFT))
    assert figures["shift_10m_uv"] == pytest.approx(-1e6 * SHIFT, abs=0.02)


def test_reading_move_known_answer():
    level = float(LAW.volts(-20.0))
    move = post.reading_move(LAW, 0.1 * level)
    # near the square law's 10*log10(1/0.9) dB, and exactly where the law gives 0.9 of the level
    assert move == pytest.approx(-10 * np.log10(0.9), rel=0.1)
    assert float(LAW.volts(-20.0 - move)) == pytest.approx(0.9 * level, rel=1e-9)
    with pytest.raises(MeasurementError, match="amplitude"):
        post.reading_move(LAW, -1e-6)


def test_supply_carrier_known_answer(tmp_path, law_file):
    folder = tmp_path / "carrier"
    folder.mkdir()
    level = float(LAW.volts(-20.3))
    waves = ripple_waves(1e7, 400e-6, shift=level, stop=420e-9, start=20e-9)
    write_raw(folder / "supply_carrier.raw", "Transient Analysis", waves)
    write_log(folder, {"stop_s": 420e-9, "start_s": 220e-9, "ripple_hz": 1e7}, RUSAGE)
    figures = post.supply_carrier(folder)
    assert figures["reading_dbm"] == pytest.approx(-20.3, abs=1e-4)
    assert figures["ripple_uv"] == pytest.approx(400, rel=1e-3)
    assert float(LAW.volts(-20.3 - figures["move_db"])) == pytest.approx(level - 400e-6, abs=1e-8)


# both orders

def test_supply_worst_ignores_which_frequency(tmp_path, law_file):
    swapped = AMPLITUDES | {"1m": AMPLITUDES["10m"], "10m": AMPLITUDES["1m"]}
    first = post.supply(supply_folder(tmp_path / "first"))
    second = post.supply(supply_folder(tmp_path / "second", amplitudes=swapped))
    assert second["worst_db"] == pytest.approx(first["worst_db"], rel=1e-6)
    assert second["worst_db"] == second["move_1m_db"]


# missing or garbled input

def test_supply_wrong_drive_fails(tmp_path, law_file):
    with pytest.raises(MeasurementError, match="vdd carries"):
        post.supply(supply_folder(tmp_path / "supply", drive=5e-3))


def test_supply_still_settling_fails(tmp_path, law_file):
    with pytest.raises(MeasurementError, match="still settling"):
        post.supply(supply_folder(tmp_path / "supply", decay=0.5))


def test_supply_transient_against_ac_fails(tmp_path, law_file):
    halved = {name: amplitude / 2 for name, amplitude in AMPLITUDES.items()}
    with pytest.raises(MeasurementError, match="is not the ac run's"):
        post.supply(supply_folder(tmp_path / "supply", ac=halved))


def test_supply_short_or_missing_run_fails(tmp_path, law_file):
    folder = supply_folder(tmp_path / "supply")
    write_raw(folder / "supply_1m.raw", "Transient Analysis", ripple_waves(1e6, 190e-6, stop=3e-6))
    with pytest.raises(RawfileError, match="short of its stop time"):
        post.supply(folder)
    (folder / "supply_1m.raw").unlink()
    with pytest.raises(RawfileError, match="supply_1m.raw"):
        post.supply(folder)


def test_supply_ac_without_the_ripple_frequency_fails(tmp_path, law_file):
    folder = supply_folder(tmp_path / "supply")
    frequency = np.linspace(1e4, 1e8, 41)
    write_raw(folder / "supply_ac.raw", "AC Analysis", {
        "frequency": ("frequency", frequency), "v(outp)": ("voltage", np.ones(41)), "v(outn)": ("voltage", np.zeros(41))},
        complex_plot=True)
    with pytest.raises(MeasurementError, match="no point at 1e\\+05 Hz"):
        post.supply(folder)


def test_supply_log_checks(tmp_path, law_file):
    folder = supply_folder(tmp_path / "supply")
    write_log(folder, OPERATING_POINT | {"nsink_v": 0.02}, RUSAGE)
    with pytest.raises(MeasurementError, match="sink gate"):
        post.supply(folder)
    write_log(folder, {name: value for name, value in OPERATING_POINT.items() if name != "common_v"}, RUSAGE)
    with pytest.raises(MeasurementError, match="common_v"):
        post.supply(folder)
    write_log(folder, OPERATING_POINT, "Note: Transient op started\n")
    with pytest.raises(LogError, match="Transient op"):
        post.supply(folder)
    assert post.main(["supply", str(folder)]) == 1
