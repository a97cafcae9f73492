"""SAFF offsets from a differential staircase, and DNL with them."""

import numpy as np

from .linearity import MeasurementError, dnl, worst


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


def dnl_with_offsets(crossings, voltage_offsets, slopes):
    """DNL of codes 1 to 30 from transition times, SAFF input offsets and input slopes.

    A SAFF with offset v turns over v / slope after its inputs cross.
    """
    times = np.asarray(crossings, dtype=float)
    offsets = np.asarray(voltage_offsets, dtype=float)
    rates = np.asarray(slopes, dtype=float)
    if not times.size == offsets.size == rates.size:
        raise MeasurementError("crossings, offsets and slopes differ in length")
    if not np.all(rates > 0):
        raise MeasurementError("input slopes must be positive")
    return dnl(times + offsets / rates)


def worst_dnl(crossings, voltage_offsets, slopes):
    return abs(worst(dnl_with_offsets(crossings, voltage_offsets, slopes)))


def staircase_thresholds(flip_times, first_edge, period, levels):
    """Thresholds of SAFFs clocked once a period on a rising staircase, from their first 1.

    The level of clock edge i (0-based, edge i at first_edge + i * period) is levels[i], and q
    rises within the period after the edge that first decides 1.
    """
    steps = np.asarray(levels, dtype=float)
    times = np.asarray(flip_times, dtype=float)
    if period <= 0 or not np.all(np.isfinite(times)):
        raise MeasurementError("flip times or clock period garbled")
    thresholds = []
    for time in times:
        edge = int(np.floor((time - first_edge) / period + 1e-3))
        if edge < 0 or edge >= steps.size:
            raise MeasurementError("a SAFF flipped outside the staircase")
        decisions = np.r_[np.zeros(edge, dtype=int), np.ones(steps.size - edge, dtype=int)]
        thresholds.append(flip_threshold(steps, decisions))
    return np.array(thresholds)
