"""LSB, endpoint INL and DNL from code transition times."""

import numpy as np


class MeasurementError(ValueError):
    """Raised when the input cannot give a figure."""


def _transitions(times):
    values = np.asarray(times, dtype=float)
    if values.ndim != 1 or values.size < 3:
        raise MeasurementError(f"need at least 3 transition times, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("transition times contain a missing or non-finite value")
    if not np.all(np.diff(values) > 0):
        raise MeasurementError("transition times are not strictly increasing")
    return values


def lsb(times):
    """Endpoint LSB: (t_last - t_first) / (count - 1)."""
    values = _transitions(times)
    return (values[-1] - values[0]) / (values.size - 1)


def endpoint_inl(times):
    """INL of each transition in LSB, against the line through the first and last."""
    values = _transitions(times)
    step = lsb(values)
    ideal = values[0] + step * np.arange(values.size)
    return (values - ideal) / step


def worst(values):
    """The entry of largest magnitude, with its sign."""
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise MeasurementError("no finite values to pick a worst from")
    return float(array[np.argmax(np.abs(array))])


def dnl(times):
    """DNL of the codes between consecutive transitions, in the endpoint LSB.

    Transition k (1-based) starts code k, so 31 transitions give codes 1 to 30.
    """
    values = _transitions(times)
    return np.diff(values) / lsb(values) - 1.0
