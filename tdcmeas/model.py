"""Code transitions of the model from the staircase of codes that its bench writes."""

import numpy as np

from .linearity import MeasurementError
from .probes import TAPS


def read_staircase(path):
    """Skews in seconds and codes from a file of `skew_ps code` lines, one a step. Any other
    line fails, a blank one too."""
    skews, codes = [], []
    try:
        handle = open(path, encoding="utf-8")
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            try:
                if len(fields) != 2:
                    raise ValueError
                skew, code = float(fields[0]), int(fields[1])
            except ValueError:
                raise MeasurementError(f"{path} line {number} is not `skew_ps code`: {line.strip()!r}") from None
            if not np.isfinite(skew):
                raise MeasurementError(f"{path} line {number} has a non-finite skew")
            skews.append(skew * 1e-12)
            codes.append(code)
    if len(skews) < 2:
        raise MeasurementError(f"{path} holds fewer than two steps")
    return np.array(skews), np.array(codes, dtype=int)


def staircase_transitions(skews, codes, max_step=None, top=TAPS):
    """Skew at which the code first reaches k, for k = 1 to top.

    The skews must increase, by at most max_step when it is given, and the code must start at
    0, end at top and rise one code at a time: a code that falls back (a bubble) or skips one
    (a missing code) fails.
    """
    steps = np.asarray(skews, dtype=float)
    found = np.asarray(codes)
    if steps.ndim != 1 or steps.shape != found.shape or steps.size < 2:
        raise MeasurementError("staircase skews and codes do not pair up")
    if not np.all(np.isfinite(steps)) or not np.all(np.diff(steps) > 0):
        raise MeasurementError("staircase skews must be finite and increase")
    if max_step is not None and np.max(np.diff(steps)) > max_step * (1 + 1e-6):
        raise MeasurementError(f"a staircase step exceeds {max_step * 1e12:g} ps")
    if not np.issubdtype(found.dtype, np.integer):
        raise MeasurementError("staircase codes must be integers")
    if found[0] != 0 or found[-1] != top:
        raise MeasurementError(f"the staircase runs from code {found[0]} to {found[-1]}, not 0 to {top}")
    rises = np.diff(found)
    if np.any(rises < 0):
        at = steps[1:][rises < 0][0]
        raise MeasurementError(f"the code falls at {at * 1e12:.1f} ps (a bubble)")
    if np.any(rises > 1):
        at = steps[1:][rises > 1][0]
        raise MeasurementError(f"the code skips one at {at * 1e12:.1f} ps (a missing code)")
    return steps[1:][rises == 1]
