import numpy as np
import skrf

from . import MeasurementError, rawfile

BAND = (72e9, 82e9)
Z0 = 50.0


def network(frequency, voltage, current, z0=Z0):
    """One-port network of the port, with current taken as flowing into the port."""
    frequency = np.asarray(frequency, dtype=float)
    voltage = np.asarray(voltage, dtype=complex)
    current = np.asarray(current, dtype=complex)
    if frequency.ndim != 1 or frequency.size == 0:
        raise MeasurementError("the ac run holds no frequency points")
    if voltage.shape != frequency.shape or current.shape != frequency.shape:
        raise MeasurementError("port voltage and current do not match the frequency points")
    # usable points only
    for name, values in (("frequency", frequency), ("voltage", voltage), ("current", current)):
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"the port {name} holds NaN or infinity")
    if np.any(current == 0):
        raise MeasurementError("the port current is zero, so the port is open or not driven")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the frequency points do not rise")

    impedance = (voltage / current).reshape(-1, 1, 1)
    return skrf.Network.from_z(impedance, frequency=skrf.Frequency.from_f(frequency, unit="hz"), z0=z0)


def s11_db(frequency, voltage, current, z0=Z0):
    port = network(frequency, voltage, current, z0)
    magnitude = np.abs(port.s[:, 0, 0])

    # a passive port never reflects more than it receives, so this is nearly always a reversed probe
    if np.any(magnitude > 1 + 1e-9):
        raise MeasurementError(
            f"|S11| reaches {magnitude.max():.4g}: "
            "the port current has the wrong sign or the port is active"
        )

    with np.errstate(divide="ignore"):
        return port.s_db[:, 0, 0]


def worst(frequency, values_db, band=BAND):
    """Largest S11 in dB over the band, edges included."""
    frequency = np.asarray(frequency, dtype=float)
    values_db = np.asarray(values_db, dtype=float)
    low, high = band
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not np.any(inside):
        raise MeasurementError(f"no frequency point between {low:.6g} and {high:.6g} Hz")
    if np.any(np.isnan(values_db[inside])):
        raise MeasurementError("S11 is NaN in the band")
    return float(np.max(values_db[inside]))


def from_plot(plot, voltage, current, z0=Z0):
    frequency = plot["frequency"]
    return frequency, s11_db(frequency, plot[voltage], plot[current], z0)


def worst_from_rawfile(path, voltage, current, band=BAND, z0=Z0):
    plot = rawfile.read_plot(path, "ac")
    frequency, values_db = from_plot(plot, voltage, current, z0)
    return worst(frequency, values_db, band)
