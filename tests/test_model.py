import math
import shutil
import subprocess

import numpy as np
import pytest

from sigil_watch import MeasurementError, SigilError, model, rawfile
from sigil_watch.law import log_i0

THERMAL = model.thermal_voltage(27.0)
DRIVES = np.array([0.02, 0.05, 0.1, 0.2, 0.4, 0.8])


def test_thermal_voltage():
    assert model.thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)
    assert model.thermal_voltage(-40.0) / model.thermal_voltage(125.0) == pytest.approx(233.15 / 398.15)


def test_rectifier_fit_returns_known_constants():
    rise = model.rectified(DRIVES, 0.92, 1.35, THERMAL)
    level_n, drive_n, worst = model.fit_rectifier(DRIVES, rise, THERMAL)
    assert level_n == pytest.approx(0.92, rel=1e-6)
    assert drive_n == pytest.approx(1.35, rel=1e-6)
    assert worst < 1e-6


def test_rectifier_small_signal_is_square_law():
    # V0 = VRF^2 / (4 VT) for small drive
    assert model.rectified(1e-4, 1, 1, THERMAL) == pytest.approx(1e-8 / (4 * THERMAL), rel=1e-4)


def test_rectifier_fit_catches_a_factor_of_two():
    rise = model.rectified(DRIVES, 1.0, 1.0, THERMAL)
    level_n, _, _ = model.fit_rectifier(DRIVES, 2 * rise, THERMAL)
    assert level_n == pytest.approx(2.0, rel=1e-6)


def test_rectifier_fit_refuses_a_swapped_polarity():
    rise = model.rectified(DRIVES, 1.0, 1.0, THERMAL)
    with pytest.raises(MeasurementError, match="polarity"):
        model.fit_rectifier(DRIVES, -rise, THERMAL)


def test_rectifier_fit_needs_three_levels():
    with pytest.raises(MeasurementError, match="three levels"):
        model.fit_rectifier(DRIVES[:2], model.rectified(DRIVES[:2], 1, 1, THERMAL), THERMAL)


def test_network_fit_returns_a_known_quadratic():
    frequency = np.arange(70, 84.25, 0.25)
    decibels = -6.3 + 0.05 * (frequency - 77) - 0.01 * (frequency - 77) ** 2
    center, slope, curve, worst = model.fit_network(frequency, 10 ** (decibels / 20))
    assert (center, slope, curve) == pytest.approx((-6.3, 0.05, -0.01), abs=1e-9)
    assert worst < 1e-9


def test_network_fit_uses_the_band_only():
    frequency = np.arange(70, 84.25, 0.25)
    decibels = np.where((frequency < 72) | (frequency > 82), 10.0, -6.0)
    center, slope, curve, worst = model.fit_network(frequency, 10 ** (decibels / 20))
    assert center == pytest.approx(-6.0)
    assert worst < 1e-9


def test_network_fit_refuses_a_zero():
    frequency = np.arange(72, 83.0)
    gain = np.full(frequency.shape, 0.5)
    gain[3] = 0
    with pytest.raises(MeasurementError):
        model.fit_network(frequency, gain)


def test_step_lag_of_a_first_order_step():
    time = np.linspace(0, 1e-6, 20001)
    output = 0.1 + 0.002 * (1 - np.exp(-np.clip(time - 50e-9, 0, None) / 20e-9))
    assert model.step_lag(time, output, 50e-9, 0.1, 0.102) == pytest.approx(20e-9, rel=1e-3)


def test_step_lag_of_a_falling_step():
    time = np.linspace(0, 1e-6, 20001)
    output = -0.002 * (1 - np.exp(-np.clip(time - 50e-9, 0, None) / 40e-9))
    assert model.step_lag(time, output, 50e-9, 0.0, -0.002) == pytest.approx(40e-9, rel=1e-3)


def test_step_lag_fails_when_never_reached():
    time = np.linspace(0, 1e-6, 1001)
    output = 0.001 * (1 - np.exp(-np.clip(time - 50e-9, 0, None) / 5e-6))
    with pytest.raises(MeasurementError, match="63%"):
        model.step_lag(time, output, 50e-9, 0.0, 0.001)


def test_input_referred_inverts_the_sweep():
    power = np.arange(-25, 11.0)
    volts = 1e-3 * 10 ** (power / 20)
    reading = 1e-3 * 10 ** (-9.5 / 20)
    assert model.input_referred(power, volts, reading) == pytest.approx(-9.5, abs=0.01)


def test_input_referred_same_size_either_side():
    power = np.arange(-25, 11.0)
    volts = 1e-3 * 10 ** (power / 20)
    above = model.input_referred(power, volts, 1e-3 * 10 ** (-9.4 / 20)) + 10
    below = model.input_referred(power, volts, 1e-3 * 10 ** (-10.6 / 20)) + 10
    assert above == pytest.approx(0.6)
    assert below == pytest.approx(-0.6)


def test_input_referred_refuses_a_falling_sweep():
    power = np.arange(-25, 11.0)
    with pytest.raises(MeasurementError, match="rise"):
        model.input_referred(power, -power, 0.0)


def test_input_referred_refuses_a_reading_outside():
    power = np.arange(-25, 11.0)
    with pytest.raises(MeasurementError, match="outside"):
        model.input_referred(power, power, 20.0)


def test_top_level_drops_the_core_only(tmp_path):
    (tmp_path / "sigil_watch.sp").write_text(
        "* top\n.include sizes.spice\n.include core.sp\n.subckt sigil_watch a b\n.ends sigil_watch\n")
    text = model.top_level(tmp_path)
    assert "core.sp" not in text
    assert f".include {tmp_path / 'sizes.spice'}" in text
    assert ".subckt sigil_watch" in text


def test_top_level_needs_the_subcircuit(tmp_path):
    (tmp_path / "sigil_watch.sp").write_text("* top\n.include core.sp\n")
    with pytest.raises(SigilError, match="no subcircuit"):
        model.top_level(tmp_path)


def test_main_without_a_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_compiled_model_reads_its_equations(tmp_path):
    """The Verilog-A, compiled and run in ngspice, against the same equations in Python."""
    compiler, simulator = shutil.which("openvaf"), shutil.which("ngspice")
    if compiler is None or simulator is None:
        pytest.fail("openvaf and ngspice must be on the path to check the compiled model")
    subprocess.run([compiler, str(model.ROOT / "model" / "sigil_watch.va"), "-o", str(tmp_path / "sigil_watch.osdi")],
                   check=True, capture_output=True, timeout=120)
    (tmp_path / "deck.sp").write_text(
        "* model check\n.temp 125\n"
        ".model detector sigil_watch network_db=-6.3 network_slope_db=0.05 network_curve_db=-0.01"
        " level_n=0.9 drive_n=1.3 gain=0.97 offset=1m common=0.6 lag=20n\n"
        "vpin pin 0 pwl(0 -10 200n -10 200.001n 0)\nvfreq freq 0 80\nndut pin freq outp outn 0 detector\n"
        ".control\npre_osdi sigil_watch.osdi\nop\nlet output = v(outp) - v(outn)\nprint output\n"
        "tran 0.1n 400n\nlinearize v(outp)\nwrite step.raw v(outp)\nquit\n.endc\n.end\n")
    done = subprocess.run([simulator, "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = [line for line in done.stdout.splitlines() if line.strip().startswith("output =")]
    assert found, done.stdout + done.stderr
    volts = float(found[0].split("=")[1])

    thermal = model.thermal_voltage(125.0)
    junction = 10 ** ((-6.3 + 0.05 * 3 - 0.01 * 9) / 20) * math.sqrt(8 * 50 * 1e-4)
    expected = 1e-3 + 0.97 * 0.9 * thermal * float(log_i0(junction / (1.3 * thermal)))
    assert volts == pytest.approx(expected, rel=1e-5)

    # the step from -10 to 0 dBm follows the lag
    step = rawfile.read_plot(tmp_path / "step.raw", "tran")
    time, outp = np.real(step["time"]), np.real(step["v(outp)"])
    before, after = outp[np.searchsorted(time, 190e-9)], outp[-1]
    assert model.step_lag(time, outp, 200e-9, before, after) == pytest.approx(20e-9, rel=0.02)


def test_fundamental_of_a_sampled_sine():
    frequency, cycles = 77e9, 20
    time = np.linspace(0, cycles / frequency, 20 * 240 + 1)
    signal = 0.3 + 0.092 * np.sin(2 * np.pi * frequency * time + 0.4) + 0.01 * np.sin(4 * np.pi * frequency * time)
    in_phase = np.trapezoid(signal * np.sin(2 * np.pi * frequency * time), time)
    quadrature = np.trapezoid(signal * np.cos(2 * np.pi * frequency * time), time)
    assert model.fundamental(in_phase, quadrature, frequency, cycles) == pytest.approx(0.092, rel=1e-4)
