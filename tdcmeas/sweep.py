"""Order checks of the acceptance sweep."""

import numpy as np

from .linearity import MeasurementError


def thermometer_code(bits):
    """Return (code, bubble) for bits q[0], q[1], ... where q[k] is 1 once the edge passed tap k+1."""
    values = [int(bit) for bit in bits]
    if any(bit not in (0, 1) for bit in values):
        raise MeasurementError(f"bits must be 0 or 1, got {values}")
    code = sum(values)
    bubble = values != [1] * code + [0] * (len(values) - code)
    return code, bubble


def expected_code(stop_time, transitions):
    return int(np.sum(np.asarray(transitions) < stop_time))


def order_errors(stop_times, bit_rows, transitions, guard):
    """Steps with a bubble, a code below the previous step's, or a code that
    disagrees with the probed transitions. A step within `guard` of a
    transition is not compared with the transitions."""
    if len(stop_times) != len(bit_rows) or not stop_times:
        raise MeasurementError("stop times and conversions do not pair up")
    if list(stop_times) != sorted(stop_times):
        raise MeasurementError("stop times must increase along the sweep")
    marks = np.asarray(transitions, dtype=float)
    if marks.size == 0 or not np.all(np.isfinite(marks)):
        raise MeasurementError("transition times missing")
    errors = []
    previous = None
    for stop_time, bits in zip(stop_times, bit_rows):
        code, bubble = thermometer_code(bits)
        wrong = bubble or (previous is not None and code < previous)
        if np.min(np.abs(marks - stop_time)) >= guard:
            wrong = wrong or code != expected_code(stop_time, marks)
        errors.append(bool(wrong))
        previous = code
    return errors


def span(codes):
    if not codes:
        raise MeasurementError("no codes")
    return max(codes) - min(codes)
