"""Code-density histogram read from the engine's sdo stream, and its DNL."""

import numpy as np

from .linearity import MeasurementError

BINS = 32
WIDTH = 16
FIRST_CODE = 1
LAST_CODE = 30


def decode(bits, bins=BINS, width=WIDTH):
    """Bin counts and the reject count from sdo samples, one a clock.

    The stream is zeros up to the start bit, a 1, then each bin and the reject count, most
    significant bit first. Returns (counts of the bins, reject count).
    """
    text = "".join(str(bit) for bit in bits)
    if not text:
        raise MeasurementError("no sdo samples")
    if set(text) - {"0", "1"}:
        raise MeasurementError(f"sdo samples hold other symbols than 0 and 1: {sorted(set(text) - {'0', '1'})}")
    start = start_index(text)
    words = bins + 1
    data = text[start + 1:start + 1 + words * width]
    if len(data) < words * width:
        raise MeasurementError(f"{len(data)} bits after the start bit, need {words * width}")
    values = np.array([int(data[k * width:(k + 1) * width], 2) for k in range(words)], dtype=np.int64)
    return values[:bins], int(values[bins])


def start_index(bits):
    """Sample index of the start bit, the first 1."""
    text = "".join(str(bit) for bit in bits)
    index = text.find("1")
    if index < 0:
        raise MeasurementError("no start bit in the sdo samples")
    return index


def dnl(counts, first=FIRST_CODE, last=LAST_CODE):
    """DNL of codes first to last in LSB: H_k / mean(H_first..H_last) - 1."""
    values = np.asarray(counts, dtype=float)
    if values.ndim != 1 or values.size <= last:
        raise MeasurementError(f"need counts of codes 0 to at least {last}, got {values.size}")
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise MeasurementError("counts hold a negative or non-finite value")
    inner = values[first:last + 1]
    mean = float(np.mean(inner))
    if mean <= 0:
        raise MeasurementError(f"codes {first} to {last} hold no events")
    return inner / mean - 1.0


def dnl_error(measured, programmed):
    """Worst |measured - programmed| DNL, in LSB."""
    left = np.asarray(measured, dtype=float)
    right = np.asarray(programmed, dtype=float)
    if left.ndim != 1 or left.shape != right.shape or left.size == 0:
        raise MeasurementError(f"DNL lengths differ or are empty: {left.shape} against {right.shape}")
    difference = np.abs(left - right)
    if not np.all(np.isfinite(difference)):
        raise MeasurementError("DNL holds a missing or non-finite value")
    return float(np.max(difference))
