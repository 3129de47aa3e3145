import numpy as np
import pytest

from sigil_watch import MeasurementError, MissingVector, rawfile, s11


@pytest.fixture(scope="module")
def loads(ngspice_run):
    return ngspice_run("s11_loads") / "s11_loads.raw"


def expected_db(impedance):
    return 20 * np.log10(np.abs((impedance - 50) / (impedance + 50)))


def test_matched_load_reflects_nothing(loads):
    assert s11.worst_from_rawfile(loads, "v(p1)", "i(vp1)") < -60


def test_half_impedance_load(loads):
    plot = rawfile.read_plot(loads, "ac")
    frequency, values = s11.from_plot(plot, "v(p2)", "i(vp2)")
    np.testing.assert_allclose(values, -9.5424, atol=1e-4)
    assert s11.worst(frequency, values) == pytest.approx(20 * np.log10(1 / 3), abs=1e-9)


def test_capacitive_load_and_band_edges(loads):
    plot = rawfile.read_plot(loads, "ac")
    frequency, values = s11.from_plot(plot, "v(p3)", "i(vp3)")
    impedance = 1 / (1 / 50 + 2j * np.pi * frequency * 40e-15)
    np.testing.assert_allclose(values, expected_db(impedance), atol=1e-9)

    at_82 = expected_db(1 / (1 / 50 + 2j * np.pi * 82e9 * 40e-15))
    assert s11.worst(frequency, values) == pytest.approx(at_82, abs=1e-9)
    at_87 = expected_db(1 / (1 / 50 + 2j * np.pi * 87e9 * 40e-15))
    assert at_87 > at_82 + 0.3
    assert s11.worst(frequency, values, band=(67e9, 87e9)) == pytest.approx(at_87, abs=1e-9)


def test_empty_band_fails(loads):
    plot = rawfile.read_plot(loads, "ac")
    frequency, values = s11.from_plot(plot, "v(p3)", "i(vp3)")
    with pytest.raises(MeasurementError, match="no frequency point"):
        s11.worst(frequency, values, band=(90e9, 95e9))


def test_nan_or_missing_vector_fails(loads):
    plot = rawfile.read_plot(loads, "ac")
    voltage = plot["v(p2)"].copy()
    voltage[7] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        s11.s11_db(plot["frequency"], voltage, plot["i(vp2)"])
    with pytest.raises(MeasurementError, match="NaN"):
        s11.worst(plot["frequency"], np.full(plot["frequency"].shape, np.nan))
    with pytest.raises(MissingVector):
        s11.worst_from_rawfile(loads, "v(p4)", "i(vp4)")


def test_reversed_port_current_fails(loads):
    plot = rawfile.read_plot(loads, "ac")
    with pytest.raises(MeasurementError, match="wrong sign"):
        s11.s11_db(plot["frequency"], plot["v(p2)"], -plot["i(vp2)"])


def test_worst_point_inside_the_band(loads):
    plot = rawfile.read_plot(loads, "ac")
    frequency, values = s11.from_plot(plot, "v(p5)", "i(vp5)")
    omega = 2j * np.pi * frequency
    impedance = 1 / (1 / 50 + 1 / (50 + omega * 2e-9 + 1 / (omega * 2.136e-15)))
    np.testing.assert_allclose(values, expected_db(impedance), atol=1e-9)

    band = (frequency >= 72e9) & (frequency <= 82e9)
    peak = np.argmax(np.where(band, values, -np.inf))
    assert 72e9 < frequency[peak] < 82e9
    assert values[peak] > max(values[band][0], values[band][-1]) + 3
    assert s11.worst(frequency, values) == pytest.approx(values[peak], abs=1e-12)
    assert s11.worst(frequency, values) == pytest.approx(20 * np.log10(1 / 3), abs=0.01)


def test_worst_point_at_the_bottom_of_the_band(loads):
    plot = rawfile.read_plot(loads, "ac")
    frequency, values = s11.from_plot(plot, "v(p6)", "i(vp6)")
    impedance = 50 + 1 / (2j * np.pi * frequency * 40e-15)
    np.testing.assert_allclose(values, expected_db(impedance), atol=1e-9)

    at_72 = expected_db(50 + 1 / (2j * np.pi * 72e9 * 40e-15))
    at_82 = expected_db(50 + 1 / (2j * np.pi * 82e9 * 40e-15))
    assert at_72 > at_82 + 0.5
    assert s11.worst(frequency, values) == pytest.approx(at_72, abs=1e-9)


def test_worst_ignores_the_order_of_points(loads):
    plot = rawfile.read_plot(loads, "ac")
    for port in ("p3", "p5", "p6"):
        frequency, values = s11.from_plot(plot, f"v({port})", f"i(v{port})")
        assert s11.worst(frequency[::-1], values[::-1]) == s11.worst(frequency, values)

