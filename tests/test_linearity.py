import numpy as np
import pytest

from tdcmeas import linearity
from tdcmeas.linearity import MeasurementError

IDEAL = 40e-12 * np.arange(1, 32)


def test_lsb_of_ideal_line():
    assert linearity.lsb(IDEAL + 7e-12) == pytest.approx(40e-12, rel=1e-9)


def test_lsb_is_not_doubled_or_halved():
    assert linearity.lsb(2 * IDEAL) == pytest.approx(80e-12, rel=1e-9)


def test_endpoint_inl_keeps_sign_and_place():
    times = IDEAL.copy()
    times[15] += 0.5 * 40e-12
    inl = linearity.endpoint_inl(times)
    assert inl[15] == pytest.approx(0.5, abs=1e-9)
    assert inl[0] == pytest.approx(0.0) and inl[-1] == pytest.approx(0.0)
    times[15] -= 1.0 * 40e-12
    assert linearity.endpoint_inl(times)[15] == pytest.approx(-0.5, abs=1e-9)


def test_worst_picks_largest_magnitude_in_either_order():
    assert linearity.worst([0.3, -0.7]) == -0.7
    assert linearity.worst([-0.7, 0.3]) == -0.7
    assert linearity.worst([0.7, -0.3]) == 0.7
    assert linearity.worst([-0.3, 0.7]) == 0.7


def test_dnl_of_one_wide_code():
    times = IDEAL.copy()
    times[10:] += 12e-12
    values = linearity.dnl(times)
    assert values.size == 30
    assert values[9] == pytest.approx(52 / 40.4 - 1, abs=1e-9)
    assert values[0] == pytest.approx(40 / 40.4 - 1, abs=1e-9)


@pytest.mark.parametrize("times", [[], [1e-12, 2e-12], [1e-12, np.nan, 3e-12], [3e-12, 2e-12, 1e-12]])
def test_bad_transitions_fail(times):
    with pytest.raises(MeasurementError):
        linearity.lsb(times)
