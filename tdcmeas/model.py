"""The model's parameter file, and its code transitions from the staircase that its bench writes."""

import numpy as np

from .linearity import MeasurementError
from .probes import TAPS

# Cell delay on 2 and on 4 legs over that on 3, from the extracted sweeps of a clean-clone CI:
# fast detected (2 legs) 35.933 ps over forced typical 25.307 ps, slow detected (4 legs)
# 47.233 ps over forced typical 60.623 ps. They matter only when the model's class is overridden.
LEG_RATIO_2 = 1.420
LEG_RATIO_4 = 0.779
COLUMNS = ("rise_ps", "fall_ps", "first_rise_ps", "arrival_ps", "offset_ps")


def write_parameters(path, source, corner_class, stop_out_ps, q_delay_ps, taps):
    """The file that tdc_model reads: the class, the leg ratios, the stop_out and q delays, and a
    line a tap with the five columns of taps (rise, fall, first rise, arrival, offset) in
    picoseconds. Columns that are not 31 finite values, or a garbled class or delay, fail."""
    table = np.asarray(taps, dtype=float)
    if table.shape != (len(COLUMNS), TAPS) or not np.all(np.isfinite(table)):
        raise MeasurementError(f"model parameters need {len(COLUMNS)} columns of {TAPS} finite delays")
    if corner_class not in (0, 1, 2) or not (stop_out_ps > 0 and q_delay_ps > 0):
        raise MeasurementError("model class, stop_out delay or q delay garbled")
    lines = [
        f"# anktdc model parameters, written by {source}",
        f"class {corner_class}",
        f"leg_ratio_2 {LEG_RATIO_2:.3f}",
        f"leg_ratio_4 {LEG_RATIO_4:.3f}",
        f"stop_out_ps {stop_out_ps:.3f}",
        f"q_delay_ps {q_delay_ps:.3f}",
        "# k " + " ".join(COLUMNS),
    ]
    lines += [f"tap {k + 1} " + " ".join(f"{value:.3f}" for value in table[:, k]) for k in range(TAPS)]
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")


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
