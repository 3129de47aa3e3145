import numpy as np

from . import MeasurementError, PolarityError


def _pair(applied_dbm, readings):
    applied = np.asarray(applied_dbm, dtype=float)
    readings = np.asarray(readings, dtype=float)
    if applied.ndim != 1 or applied.shape != readings.shape or applied.size == 0:
        raise MeasurementError("powers and readings must be non-empty lists of equal length")
    if not (np.all(np.isfinite(applied)) and np.all(np.isfinite(readings))):
        raise MeasurementError("a power or reading is not finite")
    return applied, readings


def input_errors(applied_dbm, readings, law):
    """Inferred less applied power, in dB, for each reading."""
    applied, readings = _pair(applied_dbm, readings)
    return law.dbm(readings) - applied


def worst(errors):
    """Signed error of largest magnitude; of +e and -e the positive one is returned."""
    values = np.asarray(errors, dtype=float).ravel()
    if values.size == 0:
        raise MeasurementError("no errors to take the worst of")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("an error is not finite")

    magnitude = float(np.max(np.abs(values)))
    if magnitude == 0.0:
        return 0.0
    return magnitude if np.any(values == magnitude) else -magnitude


def check_rising(applied_dbm, readings):
    """Raise unless readings rise at every step of power; returns the smallest rise."""
    applied, readings = _pair(applied_dbm, readings)
    if applied.size < 2:
        raise MeasurementError("a rise needs at least two power levels")
    order = np.argsort(applied, kind="stable")
    applied, readings = applied[order], readings[order]
    if np.any(np.diff(applied) == 0):
        raise MeasurementError("an input power is repeated")

    steps = np.diff(readings)
    if np.all(steps < 0):
        raise PolarityError(
            "readings fall with power at every step; the output polarity is swapped"
        )
    bad = np.flatnonzero(steps <= 0)
    if bad.size:
        listing = ", ".join(
            f"{applied[index]:g} to {applied[index + 1]:g} dBm ({steps[index] * 1e3:+.4g} mV)"
            for index in bad
        )
        raise PolarityError(f"readings do not rise at every step: {listing}")
    return float(steps.min())
