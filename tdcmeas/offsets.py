"""SAFF thresholds from a staircase of decisions, and DNL with them."""

import numpy as np

from .linearity import MeasurementError, dnl, endpoint_inl, worst
from .probes import TAPS, series, undecided

LIMIT_LSB = 0.6


def flip_threshold(levels, decisions):
    """Input at which a comparator turns from 0 to 1 along an increasing staircase.

    The threshold is counted from the number of 0 decisions, so a single
    stray decision near the edge moves it by one step at most. A staircase
    that never reads 0 or never reads 1 has its threshold outside the range.
    """
    steps = np.asarray(levels, dtype=float)
    bits = np.asarray(decisions, dtype=int)
    if steps.size < 2 or steps.size != bits.size:
        raise MeasurementError("staircase levels and decisions do not pair up")
    if not np.all(np.diff(steps) > 0):
        raise MeasurementError("staircase levels must increase")
    if np.any((bits != 0) & (bits != 1)):
        raise MeasurementError("decisions must be 0 or 1")
    zeros = int(np.sum(bits == 0))
    if zeros == 0 or zeros == bits.size:
        raise MeasurementError("threshold outside the staircase")
    return 0.5 * (steps[zeros - 1] + steps[zeros])


def dnl_with_leads(crossings, leads):
    """DNL of codes 1 to 30 from transition times and SAFF timing thresholds.

    leads[k] is how far ahead of the SAFFs' common sampling instant its input must cross to
    read 1. A SAFF that needs its input earlier turns over later in stop-minus-start skew, so
    transition k moves by +leads[k]; the common instant shifts every transition alike.
    """
    return dnl(with_leads(crossings, leads))


def inl_with_leads(crossings, leads):
    """Endpoint INL of transitions 1 to 31, each moved by its SAFF's lead as in dnl_with_leads."""
    return endpoint_inl(with_leads(crossings, leads))


def with_leads(crossings, leads):
    times = np.asarray(crossings, dtype=float)
    ahead = np.asarray(leads, dtype=float)
    if times.size != ahead.size or not np.all(np.isfinite(ahead)):
        raise MeasurementError("crossings and leads differ in length or are garbled")
    return times + ahead


def worst_dnl(crossings, leads):
    return abs(worst(dnl_with_leads(crossings, leads)))


def staircase_thresholds(q_levels, levels, high):
    """Thresholds of SAFFs clocked once a step on a staircase of rising levels (a voltage, or
    how early the input crosses).

    q_levels holds one row a SAFF of its q voltage sampled late in each step, after the
    decision at that step's level; a q above 80 % of high is a 1, below 20 % a 0. One q in
    between, at the step where the 0s turn to 1s, is a SAFF still deciding at its own
    threshold, which is then taken as that step's level. Any other q in between fails.
    """
    table = np.asarray(q_levels, dtype=float)
    steps = np.asarray(levels, dtype=float)
    if high <= 0 or table.ndim != 2 or table.shape[1] != steps.size or not np.all(np.isfinite(table)):
        raise MeasurementError("sampled q levels garbled or not one a step")
    thresholds = []
    for row in table:
        ones = row > high / 2
        between = np.flatnonzero(undecided(row, high))
        if between.size == 0:
            thresholds.append(flip_threshold(steps, ones.astype(int)))
            continue
        index = int(between[0])
        if between.size > 1 or not 0 < index < steps.size - 1:
            raise MeasurementError("a SAFF q is between levels more than once or at an end of the staircase")
        if np.any(ones[:index]) or not np.all(ones[index + 1:]):
            raise MeasurementError("a SAFF q is between levels away from its threshold")
        thresholds.append(steps[index])
    return np.array(thresholds)


def outside(thresholds, low, high):
    """How many thresholds lie below low or above high."""
    values = np.asarray(thresholds, dtype=float)
    if low >= high or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("thresholds garbled or an empty range")
    return int(np.sum((values < low) | (values > high)))


def measured_thresholds(q_levels, lead_levels, high):
    """Thresholds as staircase_thresholds gives them, each SAFF on the leads measured at its own
    pins in each step (a row a SAFF) in place of one staircase for all."""
    table = np.asarray(lead_levels, dtype=float)
    q_table = np.asarray(q_levels, dtype=float)
    if table.ndim != 2 or table.shape != q_table.shape:
        raise MeasurementError("measured leads and sampled q levels do not pair up")
    return np.array([staircase_thresholds(q_table[k:k + 1], table[k], high)[0] for k in range(len(table))])


def staircase_probes(indexed, steps=None):
    """Sampled q, measured lead and input crossing of SAFFs 1 to 31 (a row each) in every step of
    the offsets deck, from its `probe q|lead|cross K I` lines. Without steps, the count is taken
    from the lead probes; a probe missing at any SAFF or step fails."""
    if steps is None:
        steps = 1 + max((i for _, i in indexed.get("lead", {})), default=-1)
    if steps < 2:
        raise MeasurementError("the offsets staircase needs at least two steps")
    keys = [[(k, i) for i in range(steps)] for k in range(1, TAPS + 1)]
    return tuple(np.array([series(indexed, kind, row) for row in keys]) for kind in ("q", "lead", "cross"))
