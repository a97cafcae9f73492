import numpy as np
import pytest

from tdcmeas import histogram
from tdcmeas.linearity import MeasurementError

PATTERN = 0.3 * np.sin(np.arange(30)) * np.where(np.arange(30) % 2, 1.0, -0.5)


def stream(values, lead=3, tail=4):
    """sdo samples: zeros, the start bit, each value MSB first, zeros."""
    return "0" * lead + "1" + "".join(format(int(value), "016b") for value in values) + "0" * tail


def counts_for(pattern, mean=2000):
    middle = np.round(mean * (1.0 + pattern)).astype(int)
    return np.r_[517, middle, 4409]


def test_known_histogram_decodes_whole():
    counts = counts_for(PATTERN)
    bins, reject = histogram.decode(stream(np.r_[counts, 77]))
    assert np.array_equal(bins, counts)
    assert reject == 77


def test_known_dnl_within_rounding():
    bins, _ = histogram.decode(stream(np.r_[counts_for(PATTERN), 0]))
    measured = histogram.dnl(bins)
    assert measured.size == 30
    assert histogram.dnl_error(measured, PATTERN - np.mean(PATTERN)) < 2e-3


def test_value_and_bit_order():
    values = np.zeros(33, dtype=int)
    values[0], values[31], values[32] = 0x8001, 0xFFFF, 0x0003
    bins, reject = histogram.decode(stream(values, lead=0))
    assert bins[0] == 0x8001 and bins[31] == 0xFFFF and reject == 3
    swapped = "1" + "".join(format(int(value), "016b")[::-1] for value in values)
    bins, reject = histogram.decode(swapped)
    assert bins[0] == 0x8001 and reject == 0xC000


def test_doubled_count_is_seen():
    counts = counts_for(PATTERN)
    doubled = counts.copy()
    doubled[10] *= 2
    measured = histogram.dnl(histogram.decode(stream(np.r_[doubled, 0]))[0])
    assert histogram.dnl_error(measured, PATTERN - np.mean(PATTERN)) > 0.9


def test_missing_start_bit_misreads():
    counts = counts_for(PATTERN)
    text = stream(np.r_[counts, 5], lead=0)[1:] + "0" * 16
    bins, _ = histogram.decode(text)
    assert not np.array_equal(bins, counts)


def test_start_index():
    assert histogram.start_index("0001011") == 3
    with pytest.raises(MeasurementError):
        histogram.start_index("0000")


def test_worst_error_in_either_order():
    programmed = np.zeros(4)
    assert histogram.dnl_error([0.05, -0.2, 0.0, 0.01], programmed) == pytest.approx(0.2)
    assert histogram.dnl_error([-0.01, 0.0, -0.2, 0.05], programmed) == pytest.approx(0.2)
    assert histogram.dnl_error([0.2, -0.05, 0.0, 0.0], programmed) == pytest.approx(0.2)
    assert histogram.dnl_error([0.0, 0.0, 0.05, -0.3], [0.0, 0.0, 0.05, -0.2]) == pytest.approx(0.1)


@pytest.mark.parametrize("bits", ["", "0000000", "01" + "0" * 100, "01" + "x" * 528, "001" + "2" * 528])
def test_missing_or_garbled_stream_fails(bits):
    with pytest.raises(MeasurementError):
        histogram.decode(bits)


def test_bad_counts_fail():
    with pytest.raises(MeasurementError):
        histogram.dnl(np.ones(20))
    with pytest.raises(MeasurementError):
        histogram.dnl(np.r_[1.0, np.zeros(31)])
    with pytest.raises(MeasurementError):
        histogram.dnl(np.r_[1.0, np.full(30, np.nan), 1.0])


def test_bad_dnl_pairs_fail():
    with pytest.raises(MeasurementError):
        histogram.dnl_error(np.zeros(30), np.zeros(29))
    with pytest.raises(MeasurementError):
        histogram.dnl_error([], [])
    with pytest.raises(MeasurementError):
        histogram.dnl_error([0.0, np.nan], [0.0, 0.0])
