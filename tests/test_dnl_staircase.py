import numpy as np
import pytest

from benches import dnl

CLOCK = 1.45e-9
DELAY = 20.2e-12


def pwl_points(text):
    fields = text.split()
    return np.array([float(time) for time in fields[0::2]]), fields[1::2]


def test_staircase_rises_through_zero():
    assert np.all(np.diff(dnl.LEADS) > 0)
    # the tap slope is read at the centre step, which must be the zero lead
    assert dnl.LEADS[int(np.argmin(np.abs(dnl.LEADS)))] == pytest.approx(0.0, abs=1e-15)


def test_fine_steps_around_zero_and_coarse_ends():
    steps = np.diff(dnl.LEADS)
    fine = steps < 2.5e-12
    assert steps[fine] == pytest.approx(np.full(np.sum(fine), 2e-12), abs=1e-15)
    # one run of fine steps, with zero inside it
    assert np.all(np.diff(np.flatnonzero(fine)) == 1)
    assert dnl.LEADS[np.flatnonzero(fine)[0]] < 0 < dnl.LEADS[np.flatnonzero(fine)[-1] + 1]
    assert dnl.LEADS[0] == pytest.approx(-40e-12, abs=1e-15)
    assert dnl.LEADS[-1] == pytest.approx(40e-12, abs=1e-15)
    assert dnl.LEADS[2] == pytest.approx(dnl.FINE_LEADS[0], abs=1e-15)
    assert dnl.LEADS[-3] == pytest.approx(dnl.FINE_LEADS[1], abs=1e-15)


def test_every_corner_has_its_constants():
    assert set(dnl.LEAF_DELAY) == set(dnl.SAMPLING_DELAY) == set(dnl.TAP_OUTPUT_DELAY)


@pytest.mark.parametrize("ramp", [40e-12, 70e-12, 100e-12])
@pytest.mark.parametrize("rising", [True, False])
def test_input_swaps_keep_time_order(ramp, rising):
    times, _ = pwl_points(dnl.input_swaps(ramp, DELAY, rising, CLOCK))
    assert np.all(np.diff(times) > 0)


def test_each_step_crosses_at_its_lead():
    ramp = 70e-12
    times, values = pwl_points(dnl.input_swaps(ramp, DELAY, True, CLOCK))
    assert values[1::4] == ["0"] * dnl.LEADS.size
    assert values[2::4] == ["{vdd}"] * dnl.LEADS.size
    crossings = 0.5 * (times[1::4] + times[2::4])
    expected = CLOCK + np.arange(dnl.LEADS.size) * dnl.PERIOD + DELAY - dnl.LEADS
    assert crossings == pytest.approx(expected, abs=1e-15)
    assert times[2::4] - times[1::4] == pytest.approx(np.full(dnl.LEADS.size, ramp), abs=1e-15)
    # a falling input mirrors the rising one
    _, falling = pwl_points(dnl.input_swaps(ramp, DELAY, False, CLOCK))
    assert falling[1::4] == ["{vdd}"] * dnl.LEADS.size


def test_larger_lead_crosses_earlier_in_its_step():
    times, _ = pwl_points(dnl.input_swaps(70e-12, DELAY, True, CLOCK))
    after_edge = 0.5 * (times[1::4] + times[2::4]) - CLOCK - np.arange(dnl.LEADS.size) * dnl.PERIOD
    assert np.all(np.diff(after_edge) < 0)
    assert after_edge[0] > DELAY > after_edge[-1]


@pytest.mark.parametrize("corner", sorted(dnl.SAMPLING_DELAY))
def test_every_crossing_inside_the_searched_window(corner):
    sampling = dnl.SAMPLING_DELAY[corner]
    # at the SAFF pins a step crosses sampling - lead after its leaf edge
    after_leaf = sampling - dnl.LEADS
    assert np.all(after_leaf > -dnl.WINDOW * dnl.PERIOD)
    assert np.all(after_leaf < dnl.SAMPLE_AT * dnl.PERIOD)


def test_garbled_tap_buffer_fails(tmp_path, monkeypatch):
    cell = tmp_path / "tdc_tap_buffer.spice"
    text = dnl.TAP_BUFFER.read_text()
    cell.write_text("\n".join(line for line in text.splitlines() if not line.startswith("XMN4")))
    monkeypatch.setattr(dnl, "TAP_BUFFER", cell)
    with pytest.raises(SystemExit, match="XMN4"):
        dnl.tap_output_cell()
