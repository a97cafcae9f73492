"""Order checks of the acceptance sweep."""

import numpy as np

from .linearity import MeasurementError
from .probes import undecided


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


def per_step(transitions, steps):
    """Transitions as one row a step: a single row is used for every step."""
    marks = np.asarray(transitions, dtype=float)
    if marks.ndim == 1:
        marks = np.tile(marks, (steps, 1))
    if marks.ndim != 2 or marks.shape[0] != steps or marks.shape[1] == 0:
        raise MeasurementError("transition rows do not pair up with the steps")
    if not np.all(np.isfinite(marks)):
        raise MeasurementError("transition times missing")
    return marks


def near_transition(stop_times, transitions, guard):
    """Steps whose stop lies within `guard` of one of their transitions, where a SAFF may be
    metastable."""
    rows = per_step(transitions, len(stop_times))
    return np.min(np.abs(rows - np.asarray(stop_times, dtype=float)[:, None]), axis=1) < guard


def order_errors(stop_times, bit_rows, transitions, guard, metastable=None):
    """Steps with a bubble, a code below the previous step's, or a code that
    disagrees with the probed transitions (one row for all steps, or one row a
    step). A step within `guard` of a transition is not compared with them, and
    one marked in `metastable` (its edge SAFF resolved after the valid time) may
    differ from them by one code."""
    if len(stop_times) != len(bit_rows) or not len(stop_times):
        raise MeasurementError("stop times and conversions do not pair up")
    if list(stop_times) != sorted(stop_times):
        raise MeasurementError("stop times must increase along the sweep")
    rows = per_step(transitions, len(stop_times))
    near = near_transition(stop_times, rows, guard)
    marked = np.zeros(len(stop_times), dtype=bool) if metastable is None else np.asarray(metastable, dtype=bool)
    if marked.shape != near.shape:
        raise MeasurementError("metastable marks do not pair up with the steps")
    errors = []
    previous = None
    for stop_time, bits, marks, close, edge in zip(stop_times, bit_rows, rows, near, marked):
        code, bubble = thermometer_code(bits)
        wrong = bubble or (previous is not None and code < previous)
        # a metastable edge SAFF can move the code by one, no more
        if edge:
            wrong = wrong or abs(code - expected_code(stop_time, marks)) > 1
        elif not close:
            wrong = wrong or code != expected_code(stop_time, marks)
        errors.append(bool(wrong))
        previous = code
    return errors


def sampling_delay(stop_times, codes, transitions, lsb, step=0.1e-12):
    """Delay from a SAFF's clock pin to the instant at which it samples, fitted to the codes.

    The probes time each tap buffer's crossing and each SAFF's clock pin, but a SAFF samples its
    inputs a fixed time after its clock pin, so the code of skew s counts the transitions below
    s + delay. The delay is searched within two LSBs either way, and the middle of the delays
    that leave the fewest disagreements is returned.
    """
    skews = np.asarray(stop_times, dtype=float)
    found = np.asarray(codes, dtype=int)
    if skews.size == 0 or skews.size != found.size:
        raise MeasurementError("stop times and codes do not pair up")
    if not (np.isfinite(lsb) and lsb > 0):
        raise MeasurementError("LSB garbled")
    marks = per_step(transitions, skews.size)
    delays = np.arange(-2 * lsb, 2 * lsb + step / 2, step)
    expected = (marks[None, :, :] < skews[None, :, None] + delays[:, None, None]).sum(axis=2)
    misses = (expected != found[None, :]).sum(axis=1)
    best = delays[misses == misses.min()]
    return float(np.median(best))


def sampling_bounds(stop_times, bit_rows, transitions):
    """Per SAFF, the sampling delays that agree with its bits over the sweep.

    Bit k of step j is 1 when transition k lies below stop + delay, so a 1 bounds the SAFF's
    delay from below by T_jk - s_j and a 0 bounds it from above. Returns the (low, high) arrays,
    -inf or inf where no bit bounds that side.
    """
    skews = np.asarray(stop_times, dtype=float)
    bits = np.asarray(bit_rows)
    marks = per_step(transitions, skews.size)
    if bits.shape != marks.shape or not np.isin(bits, (0, 1)).all():
        raise MeasurementError("bits must be 0 or 1, one row a step and one column a transition")
    margins = marks - skews[:, None]
    low = np.where(bits == 1, margins, -np.inf).max(axis=0)
    high = np.where(bits == 0, margins, np.inf).min(axis=0)
    return low, high


def parity_step(low, high):
    """Bounds on the sampling delay of odd SAFFs (1, 3, ...) minus that of even ones, from the
    per-SAFF bounds. Both must be finite: a SAFF that never read both values bounds nothing."""
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    if low.shape != high.shape or low.size < 2 or not (np.isfinite(low).all() and np.isfinite(high).all()):
        raise MeasurementError("every SAFF needs a bound on each side")
    return low[0::2].max() - high[1::2].min(), high[0::2].min() - low[1::2].max()


def span(codes):
    if not codes:
        raise MeasurementError("no codes")
    return max(codes) - min(codes)


def late_conversions(levels, rows, high):
    """Per conversion: 0 when q read at the time it is promised valid agrees with q read later
    at the sample time, 2 when a bit was between levels or differed (late), and 1 when the only
    such bits sit at the edge of the final thermometer code (bit code - 1 or bit code).

    A stop right at a transition leaves that transition's SAFF near metastable, and it may
    resolve late whatever the design, so edge bits are marked apart from late ones.
    """
    early = np.asarray(levels, dtype=float)
    final = np.asarray(rows, dtype=int)
    if early.ndim != 2 or early.shape != final.shape or not np.all(np.isfinite(early)) or not high > 0:
        raise MeasurementError("q levels at the valid time garbled or not one row a conversion")
    marks = []
    for volts, bits in zip(early, final):
        code, _ = thermometer_code(bits)
        wrong = np.flatnonzero(undecided(volts, high) | ((volts > high / 2).astype(int) != bits))
        if wrong.size == 0:
            marks.append(0)
        elif set(wrong.tolist()) <= {code - 1, code}:
            marks.append(1)
        else:
            marks.append(2)
    return np.array(marks, dtype=int)
