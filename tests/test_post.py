import numpy as np
import pytest

from sigil_watch import MeasurementError, RawfileError, SigilError, post
from sigil_watch.law import Law

LAW = Law(a=0.023, b=338.0, c=-3e-5)
DETECT_ERRORS = [0.3, -0.8, 0.5, 0.1, -0.2, 0.6]
FLAT_DBM = [-10.4, -10.0, -9.1]
RUSAGE = "Transient analysis time = 12.5\nTransient timepoints = 2500\n"


def write_raw(path, plotname, vectors, complex_plot=False):
    """A binary rawfile as ngspice writes it; vectors maps name to (type, values)."""
    names = list(vectors)
    points = len(next(iter(vectors.values()))[1])
    lines = [
        "Title: synthetic",
        "Date: none",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if complex_plot else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
        *(f"\t{index}\t{name}\t{vectors[name][0]}" for index, name in enumerate(names)),
        "Binary:",
    ]
    table = np.column_stack([np.asarray(vectors[name][1], dtype=complex if complex_plot else float) for name in names])
    path.write_bytes(("\n".join(lines) + "\n").encode() + table.astype("<c16" if complex_plot else "<f8").tobytes())


def write_log(folder, values, extra=""):
    text = "".join(f"{name} = {value!r}\n" for name, value in values.items())
    (folder / "run.log").write_text("Circuit: synthetic\n" + text + extra)


def transient(folder, name, stop, **vectors):
    time = np.linspace(0, stop, 201)
    write_raw(folder / name, "Transient Analysis",
              {"time": ("time", time), **{key: ("voltage", np.full_like(time, value)) for key, value in vectors.items()}})


# run folders

def detect_values(errors=DETECT_ERRORS):
    values = {"stop_s": 2e-6}
    levels = [float(LAW.volts(-40.0))] + [float(LAW.volts(power + error)) for power, error in zip(post.DETECT_DBM, errors)]
    for index, level in enumerate(levels):
        values[f"out{index}"] = level
        values[f"emit{index}"] = 1.1 * level
        values[f"early{index}"] = level - 0.5e-4 * index
        values[f"late{index}"] = level + 0.5e-4 * index
    return values


@pytest.fixture
def detect_folder(tmp_path, law_file):
    folder = tmp_path / "detect"
    folder.mkdir()
    write_log(folder, detect_values(), RUSAGE)
    transient(folder, "detect.raw", 2e-6, **{"v(output)": 0.0})
    return folder


def flat_values():
    values = {"stop_s": 1e-6}
    for frequency, power in zip(post.FLAT_GHZ, FLAT_DBM):
        level = float(LAW.volts(power))
        values |= {f"out{frequency}": level, f"early{frequency}": level, f"late{frequency}": level + 2e-4}
    return values


@pytest.fixture
def flat_folder(tmp_path, law_file):
    folder = tmp_path / "flat"
    folder.mkdir()
    write_log(folder, flat_values(), RUSAGE)
    transient(folder, "flat.raw", 1e-6, **{"v(output)": 0.0})
    return folder


def write_s11(folder, impedance, frequency):
    write_raw(folder / "s11.raw", "AC Analysis", {
        "frequency": ("frequency", frequency),
        "v(rfin)": ("voltage", np.ones_like(frequency)),
        "i(vport)": ("current", 1 / impedance),
    }, complex_plot=True)


@pytest.fixture
def s11_folder(tmp_path):
    folder = tmp_path / "s11"
    folder.mkdir()
    write_log(folder, OPERATING_POINT | {"loss_db": 1.2})
    frequency = np.linspace(62e9, 92e9, 31)
    write_s11(folder, np.full(frequency.shape, 25.0 + 0j), frequency)
    return folder


def startup_waves(tau=2e-6, common=0.6, nsink=0.23, emitter=0.42, late_ramp=0.0):
    time = np.arange(0, 40e-6 + 1e-9, 10e-9)
    supply = np.minimum(time / 1e-6, 1.0) * 1.2
    difference = np.where(time < 1e-6, 0.0, 10e-3 * np.exp(-(time - 1e-6) / tau))
    difference += late_ramp * np.maximum(time - 35e-6, 0.0)
    return {
        "time": ("time", time),
        "v(vdd)": ("voltage", supply),
        "v(outp)": ("voltage", common + difference / 2),
        "v(outn)": ("voltage", common - difference / 2),
        "v(xdut.xcore.nsink)": ("voltage", np.full_like(time, nsink)),
        "v(xdut.xcore.e1)": ("voltage", np.full_like(time, emitter)),
        "v(xdut.xcore.e2)": ("voltage", np.full_like(time, emitter)),
    }


def startup_folder(tmp_path, **options):
    folder = tmp_path / "startup"
    folder.mkdir(exist_ok=True)
    write_log(folder, {"stop_s": 40e-6})
    write_raw(folder / "startup.raw", "Transient Analysis", startup_waves(**options))
    return folder


OPERATING_POINT = {"vdd_v": 1.2, "common_v": 0.62, "nsink_v": 0.23, "e1_v": 0.42, "e2_v": 0.42}


def offset_values(**changes):
    return OPERATING_POINT | {"emitters_mv": 0.05, "emit_step_mv": 0.96, "gain": 0.9, "vos_mv": 0.4} | changes


def logged_folder(tmp_path, values):
    folder = tmp_path / "logged"
    folder.mkdir(exist_ok=True)
    write_log(folder, values)
    return folder


# known answers

def test_detect_known_answer(detect_folder):
    figures = post.detect(detect_folder)
    assert figures["conform_db"] == pytest.approx(0.8, abs=1e-6)
    assert figures["conform_signed_db"] == pytest.approx(-0.8, abs=1e-6)
    assert figures["conform_m15_db"] == pytest.approx(0.8, abs=1e-6)
    assert figures["dev_m20_db"] == pytest.approx(0.3, abs=1e-6)
    assert figures["dev_p5_db"] == pytest.approx(0.6, abs=1e-6)
    values = detect_values()
    assert figures["v0_m20_mv"] == pytest.approx(1.1e3 * (values["out1"] - values["out0"]))
    steps = np.diff([values[f"out{index}"] for index in range(7)])
    assert figures["min_step_mv"] == pytest.approx(1e3 * steps.min())
    assert figures["worst_drift_mv"] == pytest.approx(0.6)
    assert figures["transient_s"] == 12.5
    assert figures["ms_per_point"] == pytest.approx(5.0)


def test_flat_known_answer(flat_folder):
    figures = post.flat(flat_folder)
    for frequency, power in zip(post.FLAT_GHZ, FLAT_DBM):
        assert figures[f"reading_{frequency}_dbm"] == pytest.approx(power, abs=1e-6)
        assert figures[f"drift_{frequency}_mv"] == pytest.approx(0.2)
    assert figures["spread_db"] == pytest.approx(1.3, abs=1e-6)


def test_s11_known_answer(s11_folder):
    assert post.match(s11_folder)["worst_db"] == pytest.approx(20 * np.log10(1 / 3), abs=1e-9)


def test_startup_known_answer(tmp_path):
    figures = post.startup(startup_folder(tmp_path))
    assert figures["settle_us"] == pytest.approx(1.0 + 2.0 * np.log(10) - 0.9, abs=0.011)
    assert figures["final_common_v"] == pytest.approx(0.6)
    assert abs(figures["final_diff_mv"]) < 1e-3


def test_offset_loops_and_power_known_answers(tmp_path):
    assert post.offset(logged_folder(tmp_path, offset_values())) == {"vos_mv": 0.4, "gain": 0.9, "emitters_mv": 0.05}

    loops = {"pm_dm_deg": 84.0, "fc_dm_mhz": 10.9, "dc_dm_db": 22.6, "pm_cm_deg": 77.0, "fc_cm_mhz": 5.4, "dc_cm_db": 13.3}
    assert post.loops(logged_folder(tmp_path, OPERATING_POINT | loops)) == loops

    power = {"supply_ua": 162.0, "iref_ua": 10.2, "total_uw": 206.9, "iref_headroom_v": 0.88}
    assert post.power(logged_folder(tmp_path, OPERATING_POINT | power)) == power


def test_main_prints_figures(tmp_path, capsys):
    assert post.main(["offset", str(logged_folder(tmp_path, offset_values()))]) == 0
    assert capsys.readouterr().out.splitlines() == ["vos_mv = 0.4", "gain = 0.9", "emitters_mv = 0.05"]


# intended operating point

@pytest.mark.parametrize("change, words", [
    ({"common_v": 0.72}, "common mode"),
    ({"common_v": 0.48}, "common mode"),
    ({"nsink_v": 0.05}, "nsink"),
    ({"nsink_v": 0.7}, "nsink"),
    ({"e1_v": 0.05}, "e1"),
    ({"e2_v": 0.02}, "e2"),
    ({"nsink_v": float("nan")}, "nsink"),
])
def test_offset_and_power_need_the_intended_operating_point(tmp_path, change, words):
    with pytest.raises(MeasurementError, match=words):
        post.offset(logged_folder(tmp_path, offset_values(**change)))
    power = {"supply_ua": 162.0, "iref_ua": 10.2, "total_uw": 206.9, "iref_headroom_v": 0.88}
    with pytest.raises(MeasurementError, match=words):
        post.power(logged_folder(tmp_path, OPERATING_POINT | change | power))
    loops = {"pm_dm_deg": 84.0, "fc_dm_mhz": 10.9, "dc_dm_db": 22.6, "pm_cm_deg": 77.0, "fc_cm_mhz": 5.4, "dc_cm_db": 13.3}
    with pytest.raises(MeasurementError, match=words):
        post.loops(logged_folder(tmp_path, OPERATING_POINT | change | loops))


@pytest.mark.parametrize("change, words", [({"common_v": 0.72}, "common mode"), ({"nsink_v": 0.05}, "nsink")])
def test_s11_needs_the_intended_operating_point(s11_folder, change, words):
    write_log(s11_folder, OPERATING_POINT | change | {"loss_db": 1.2})
    with pytest.raises(MeasurementError, match=words):
        post.match(s11_folder)


@pytest.mark.parametrize("change", [{"gain": 0.0}, {"gain": -0.9}, {"emit_step_mv": 0.0}])
def test_offset_needs_a_live_gain(tmp_path, change):
    with pytest.raises(MeasurementError):
        post.offset(logged_folder(tmp_path, offset_values(**change)))


@pytest.mark.parametrize("options", [{"common": 0.75}, {"nsink": 0.02}, {"emitter": 0.05}])
def test_startup_into_the_wrong_state_fails(tmp_path, capsys, options):
    folder = startup_folder(tmp_path, **options)
    assert isinstance(post.startup(folder)["settle_us"], post.Failed)
    assert post.main(["startup", str(folder)]) == 0
    output = capsys.readouterr()
    assert "settle_us = failed" in output.out.splitlines()
    assert "not the intended operating point" in output.err


def test_startup_still_moving_fails(tmp_path):
    with pytest.raises(MeasurementError, match="still moving"):
        post.startup(startup_folder(tmp_path, late_ramp=1e3))


# garbled input

def missing(text, name):
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith(f"{name} ="))


def failed(text, name):
    return "".join(f"{name} = failed\n" if line.startswith(f"{name} =") else line for line in text.splitlines(keepends=True))


def not_a_number(text, name):
    return "".join(f"{name} = 1.2.3\n" if line.startswith(f"{name} =") else line for line in text.splitlines(keepends=True))


GARBLES = [missing, failed, not_a_number]


def bench_folders(tmp_path, law_file, detect_folder, flat_folder, s11_folder):
    return {
        "detect": (detect_folder, "out3", "detect.raw"),
        "flat": (flat_folder, "out77", "flat.raw"),
        "s11": (s11_folder, None, "s11.raw"),
        "startup": (startup_folder(tmp_path), "stop_s", "startup.raw"),
        "offset": (logged_folder(tmp_path, offset_values()), "gain", None),
    }


@pytest.mark.parametrize("bench", ["detect", "flat", "startup", "offset"])
@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_measure_fails(tmp_path, law_file, detect_folder, flat_folder, s11_folder, bench, garble):
    folder, name, _ = bench_folders(tmp_path, law_file, detect_folder, flat_folder, s11_folder)[bench]
    log = folder / "run.log"
    log.write_text(garble(log.read_text(), name))
    with pytest.raises(MeasurementError, match=name):
        post.BENCHES[bench](folder)
    assert post.main([bench, str(folder)]) == 1


@pytest.mark.parametrize("bench", ["detect", "flat", "s11", "startup"])
def test_missing_rawfile_fails(tmp_path, law_file, detect_folder, flat_folder, s11_folder, bench):
    folder, _, raw = bench_folders(tmp_path, law_file, detect_folder, flat_folder, s11_folder)[bench]
    (folder / raw).unlink()
    with pytest.raises(RawfileError, match=raw):
        post.BENCHES[bench](folder)


@pytest.mark.parametrize("bench", ["detect", "flat", "s11", "startup", "offset"])
def test_missing_or_fallen_back_log_fails(tmp_path, law_file, detect_folder, flat_folder, s11_folder, bench):
    folder, _, _ = bench_folders(tmp_path, law_file, detect_folder, flat_folder, s11_folder)[bench]
    log = folder / "run.log"
    log.write_text("Note: Transient op started\n" + log.read_text())
    with pytest.raises(SigilError, match="Transient op"):
        post.BENCHES[bench](folder)
    log.unlink()
    with pytest.raises(SigilError, match="run.log"):
        post.BENCHES[bench](folder)


def test_short_transient_fails(detect_folder):
    transient(detect_folder, "detect.raw", 1e-6, **{"v(output)": 0.0})
    with pytest.raises(RawfileError, match="short of its stop time"):
        post.detect(detect_folder)


def test_bad_arguments_fail(tmp_path, capsys):
    assert post.main(["nothing", str(tmp_path)]) == 2
    assert post.main(["offset", str(tmp_path / "absent")]) == 2
    assert "absent" in capsys.readouterr().err


# both orders

def test_detect_worst_ignores_order(tmp_path, law_file):
    figures = []
    for order in (DETECT_ERRORS, DETECT_ERRORS[::-1]):
        folder = tmp_path / f"detect_{len(figures)}"
        folder.mkdir()
        write_log(folder, detect_values(order), RUSAGE)
        transient(folder, "detect.raw", 2e-6, **{"v(output)": 0.0})
        figures.append(post.detect(folder))
    for name in ("conform_db", "conform_signed_db", "worst_drift_mv"):
        assert figures[0][name] == pytest.approx(figures[1][name], abs=1e-9)
    assert figures[0]["conform_signed_db"] == pytest.approx(-0.8, abs=1e-6)


def test_s11_worst_ignores_which_band_edge(tmp_path):
    frequency = np.linspace(62e9, 92e9, 31)
    worst = []
    for slope in (1, -1):
        # a resistance that strays from 50 ohm towards one edge of the band
        impedance = 50 + slope * (frequency - 77e9) * 2e-9 + 0j
        folder = tmp_path / f"s11_{slope}"
        folder.mkdir()
        write_log(folder, OPERATING_POINT)
        write_s11(folder, impedance, frequency)
        worst.append(post.match(folder)["worst_db"])
    assert worst[0] == pytest.approx(worst[1], abs=1e-9)
    assert worst[0] == pytest.approx(20 * np.log10(10 / 90), abs=1e-9)
