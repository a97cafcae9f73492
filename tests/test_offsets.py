import numpy as np
import pytest

from tdcmeas import offsets
from tdcmeas.linearity import MeasurementError

LEVELS = np.arange(-60e-3, 61e-3, 3e-3)


def decisions_for(threshold):
    return (LEVELS > threshold).astype(int)


@pytest.mark.parametrize("threshold", [-20e-3, 0.0, 13e-3])
def test_threshold_found_within_half_a_step(threshold):
    found = offsets.flip_threshold(LEVELS, decisions_for(threshold))
    assert found == pytest.approx(threshold, abs=1.5e-3)


def test_threshold_sign_is_kept():
    assert offsets.flip_threshold(LEVELS, decisions_for(20e-3)) > 15e-3
    assert offsets.flip_threshold(LEVELS, decisions_for(-20e-3)) < -15e-3


def test_threshold_out_of_range_fails():
    with pytest.raises(MeasurementError):
        offsets.flip_threshold(LEVELS, np.ones(LEVELS.size, dtype=int))
    with pytest.raises(MeasurementError):
        offsets.flip_threshold(LEVELS, np.zeros(LEVELS.size, dtype=int))


def test_garbled_staircase_fails():
    with pytest.raises(MeasurementError):
        offsets.flip_threshold(LEVELS[::-1], decisions_for(0.0))
    with pytest.raises(MeasurementError):
        offsets.flip_threshold(LEVELS, decisions_for(0.0)[:-1])


def test_lead_moves_one_transition():
    crossings = 40e-12 * np.arange(1, 32)
    leads = np.full(31, 3e-12)
    # a lead common to every SAFF moves nothing
    assert offsets.worst_dnl(crossings, leads) == pytest.approx(0.0, abs=1e-9)
    # SAFF 11 needs its input 8 ps earlier: transition 11 comes 8 ps later, code 10 grows
    leads[10] += 8e-12
    values = offsets.dnl_with_leads(crossings, leads)
    assert values[9] == pytest.approx(0.2, abs=1e-9)
    assert values[10] == pytest.approx(-0.2, abs=1e-9)
    leads[10] -= 16e-12
    assert offsets.dnl_with_leads(crossings, leads)[9] == pytest.approx(-0.2, abs=1e-9)


def test_garbled_leads_fail():
    with pytest.raises(MeasurementError):
        offsets.worst_dnl(40e-12 * np.arange(1, 32), np.zeros(30))
    with pytest.raises(MeasurementError):
        offsets.worst_dnl(40e-12 * np.arange(1, 32), np.full(31, np.nan))


STAIR = np.arange(-45e-3, 46e-3, 3e-3)


def q_rows(thresholds, high=1.08):
    return [[high if level > threshold else 0.0 for level in STAIR] for threshold in thresholds]


def test_staircase_thresholds_from_sampled_q():
    found = offsets.staircase_thresholds(q_rows([-31e-3, 16e-3]), STAIR, 1.08)
    assert found[0] == pytest.approx(-31.5e-3, abs=1.6e-3)
    assert found[1] == pytest.approx(16.5e-3, abs=1.6e-3)
    # unequal thresholds in the other order keep their rows
    found = offsets.staircase_thresholds(q_rows([16e-3, -31e-3]), STAIR, 1.08)
    assert found[0] > found[1]


def test_staircase_never_or_always_one_fails():
    with pytest.raises(MeasurementError):
        offsets.staircase_thresholds(q_rows([60e-3]), STAIR, 1.08)
    with pytest.raises(MeasurementError):
        offsets.staircase_thresholds(q_rows([-60e-3]), STAIR, 1.08)


def test_undecided_step_at_the_threshold_is_its_level():
    rows = q_rows([-31e-3, 16e-3])
    # SAFF 0 still deciding at the first level above its threshold, SAFF 1 at its last 0
    first_one = int(np.argmax(np.array(rows[0]) > 0))
    rows[0][first_one] = 0.4
    rows[1][int(np.argmax(np.array(rows[1]) > 0)) - 1] = 0.7
    found = offsets.staircase_thresholds(rows, STAIR, 1.08)
    assert found[0] == pytest.approx(STAIR[first_one])
    assert found[1] == pytest.approx(15e-3, abs=1.6e-3)


def test_staircase_garbled_samples_fail():
    rows = q_rows([0.0])
    rows[0][3] = 0.5
    with pytest.raises(MeasurementError):
        offsets.staircase_thresholds(rows, STAIR, 1.08)
    rows = q_rows([0.0])
    index = int(np.argmax(np.array(rows[0]) > 0))
    rows[0][index] = rows[0][index - 1] = 0.5
    with pytest.raises(MeasurementError):
        offsets.staircase_thresholds(rows, STAIR, 1.08)
    # undecided at the first or last step: the threshold may lie outside the staircase
    rows = q_rows([-60e-3, 60e-3])
    rows[0][0] = 0.5
    with pytest.raises(MeasurementError):
        offsets.staircase_thresholds(rows[:1], STAIR, 1.08)
    rows[1][-1] = 0.5
    with pytest.raises(MeasurementError):
        offsets.staircase_thresholds(rows[1:], STAIR, 1.08)
    with pytest.raises(MeasurementError):
        offsets.staircase_thresholds([row[:-1] for row in q_rows([0.0])], STAIR, 1.08)
    with pytest.raises(MeasurementError):
        offsets.staircase_thresholds([[float("nan")] * STAIR.size], STAIR, 1.08)


def test_measured_thresholds_use_each_saffs_own_leads():
    rows = q_rows([-31e-3, 16e-3])
    own = np.array([STAIR + 5e-3, STAIR - 2e-3])
    found = offsets.measured_thresholds(rows, own, 1.08)
    assert found[0] == pytest.approx(-26.5e-3, abs=1.6e-3)
    assert found[1] == pytest.approx(14.5e-3, abs=1.6e-3)


def test_measured_thresholds_garbled_leads_fail():
    rows = q_rows([-31e-3, 16e-3])
    with pytest.raises(MeasurementError):
        offsets.measured_thresholds(rows, np.array([STAIR]), 1.08)
    with pytest.raises(MeasurementError):
        offsets.measured_thresholds(rows, np.array([STAIR, STAIR[::-1]]), 1.08)
    with pytest.raises(MeasurementError):
        offsets.measured_thresholds(rows, np.array([STAIR, np.full(STAIR.size, np.nan)]), 1.08)


def test_lead_moves_one_point_of_the_inl():
    crossings = 40e-12 * np.arange(1, 32)
    leads = np.zeros(31)
    leads[15] = 8e-12
    inl = offsets.inl_with_leads(crossings, leads)
    assert inl[15] == pytest.approx(0.2, abs=1e-9)
    assert np.abs(np.delete(inl, 15)).max() == pytest.approx(0.0, abs=1e-9)
    leads[15] = -8e-12
    assert offsets.inl_with_leads(crossings, leads)[15] == pytest.approx(-0.2, abs=1e-9)
    # a lead at an end moves the endpoint line instead: 30 LSB of 40 ps become 1208 ps
    leads[:] = 0.0
    leads[30] = 8e-12
    inl = offsets.inl_with_leads(crossings, leads)
    assert inl[15] == pytest.approx(-15 * 8e-12 / 30 / (1208e-12 / 30), abs=1e-9)
    with pytest.raises(MeasurementError):
        offsets.inl_with_leads(crossings, leads[:-1])


def probe_table(steps, skip=None):
    indexed = {"q": {}, "lead": {}, "cross": {}}
    for k in range(1, 32):
        for i in range(steps):
            if (k, i) == skip:
                continue
            indexed["q"][(k, i)] = 1.08 * (i >= k % steps)
            indexed["lead"][(k, i)] = 1e-12 * (i - k)
            indexed["cross"][(k, i)] = 1e-9 * i + 1e-12 * k
    return indexed


def test_staircase_probes_a_row_a_saff():
    q, lead, cross = offsets.staircase_probes(probe_table(4), 4)
    assert q.shape == lead.shape == cross.shape == (31, 4)
    assert lead[0] == pytest.approx(1e-12 * (np.arange(4) - 1))
    assert lead[30] == pytest.approx(1e-12 * (np.arange(4) - 31))
    assert cross[2, 1] == pytest.approx(1e-9 + 3e-12)
    # the step count follows the lead probes when not given
    assert offsets.staircase_probes(probe_table(5))[1].shape == (31, 5)


def test_staircase_probe_missing_fails():
    with pytest.raises(MeasurementError):
        offsets.staircase_probes(probe_table(4, skip=(17, 2)), 4)
    with pytest.raises(MeasurementError):
        offsets.staircase_probes(probe_table(4), 5)
    with pytest.raises(MeasurementError):
        offsets.staircase_probes({})


def test_thresholds_outside_a_range_are_counted():
    assert offsets.outside([-12e-12, -9e-12, 0.0, 15e-12, 16e-12], -11e-12, 15e-12) == 2
    assert offsets.outside([16e-12, -12e-12], -11e-12, 15e-12) == 2
    assert offsets.outside([-11e-12, 15e-12], -11e-12, 15e-12) == 0


@pytest.mark.parametrize("values, low, high", [([], -1, 1), ([0.0, float("nan")], -1, 1), ([0.0], 1, -1)])
def test_garbled_thresholds_or_range_fail(values, low, high):
    with pytest.raises(MeasurementError):
        offsets.outside(values, low, high)
