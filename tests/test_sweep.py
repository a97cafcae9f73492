import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tdcmeas import probes, sweep
from tdcmeas.linearity import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TRANSITIONS = 40e-12 * np.arange(1, 32)
SKEWS = [-100e-12 + 60e-12 * j for j in range(32)]


def ideal_rows():
    return [[1 if k < sweep.expected_code(skew, TRANSITIONS) else 0 for k in range(31)] for skew in SKEWS]


def test_thermometer_code_and_bubble():
    assert sweep.thermometer_code([1, 1, 0, 0]) == (2, False)
    assert sweep.thermometer_code([1, 0, 1, 0]) == (2, True)
    assert sweep.thermometer_code([0, 1, 1, 1]) == (3, True)


def test_ideal_sweep_has_no_order_error():
    assert sum(sweep.order_errors(SKEWS, ideal_rows(), TRANSITIONS, 3e-12)) == 0


def test_bubble_and_falling_code_are_counted():
    rows = ideal_rows()
    rows[10][2] = 0
    rows[20] = rows[19][:]
    rows[21] = [1] * 3 + [0] * 28
    errors = sweep.order_errors(SKEWS, rows, TRANSITIONS, 3e-12)
    assert errors[10] and errors[21]
    assert not errors[0]


def test_inverted_code_is_caught():
    rows = [[1 - bit for bit in row] for row in ideal_rows()]
    assert sum(sweep.order_errors(SKEWS, rows, TRANSITIONS, 3e-12)) >= 28


def test_code_off_by_one_near_a_transition_is_excused():
    rows = ideal_rows()
    # step 3 lies exactly on transition 2 (80 ps)
    rows[3] = [1, 1] + [0] * 29
    assert not sweep.order_errors(SKEWS, rows, TRANSITIONS, 3e-12)[3]
    assert sweep.order_errors(SKEWS, rows, TRANSITIONS, 0.0)[3]


def test_transitions_subtract_clock_arrival():
    indexed = {
        "on": {0: 10e-9},
        "off": {0: 20e-9},
        "tap": {(0, k): 10e-9 + 100e-12 + 40e-12 * k for k in range(1, 32)},
        "clock": {(0, k): 20e-9 + 130e-12 for k in range(1, 32)},
    }
    times = probes.conversion_transitions(indexed, 1)[0]
    assert times[0] == pytest.approx(10e-12, abs=1e-15)
    assert times[30] == pytest.approx(1210e-12, abs=1e-15)


def test_conversion_transitions_use_each_conversion_edges():
    indexed = {"on": {0: 10e-9, 1: 20e-9}, "off": {0: 10.2e-9, 1: 20.5e-9}, "tap": {}, "clock": {}}
    for j, (on, off) in enumerate([(10e-9, 10.2e-9), (20e-9, 20.5e-9)]):
        for k in range(1, 32):
            indexed["tap"][(j, k)] = on + 100e-12 + 40e-12 * k + 2e-12 * j
            indexed["clock"][(j, k)] = off + 130e-12
    table = probes.conversion_transitions(indexed, 2)
    assert table[0, 0] == pytest.approx(10e-12, abs=1e-15)
    assert table[1, 30] == pytest.approx(1212e-12, abs=1e-15)
    del indexed["clock"][(1, 5)]
    with pytest.raises(MeasurementError):
        probes.conversion_transitions(indexed, 2)


def test_missing_probe_fails():
    indexed = {
        "on": {0: 0.0},
        "off": {0: 0.0},
        "tap": {(0, k): 1e-9 for k in range(1, 31)},
        "clock": {(0, k): 1e-9 for k in range(1, 32)},
    }
    with pytest.raises(MeasurementError):
        probes.conversion_transitions(indexed, 1)
    indexed["tap"][(0, 31)] = 1e-9
    del indexed["on"][0]
    with pytest.raises(MeasurementError):
        probes.conversion_transitions(indexed, 1)


def test_garbled_probe_line_fails():
    with pytest.raises(MeasurementError):
        probes.read_probes(CASES / "garbled_probe.txt")


def test_short_bit_table_fails():
    with pytest.raises(MeasurementError):
        probes.read_bits(CASES / "short_bits.txt", [1e-9])


def run_post(folder, *options):
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "sweep_post.py"), *options],
        env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
        capture_output=True,
        text=True,
    )


def test_post_script_on_ideal_case(tmp_path):
    made = subprocess.run([sys.executable, str(CASES / "make_sweep_case.py"), str(tmp_path)], capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    # LSB and INL from both accurate conversions, the first edge and codes from the 32 steps
    assert float(figures["lsb_ps"]) == pytest.approx(40.0, abs=0.01)
    assert float(figures["lsb_fine_spread_ps"]) == pytest.approx(0.16, abs=0.01)
    assert float(figures["lsb_first_ps"]) == pytest.approx(44.44, abs=0.05)
    assert float(figures["lsb_codes_ps"]) == pytest.approx(40.4 * (1 + 0.1 / 32), abs=0.01)
    assert float(figures["inl_lsb"]) == pytest.approx(0.0, abs=1e-3)
    # within the sampling delay fit, which the 60 ps steps resolve to about 10 ps
    assert float(figures["first_transition_lsb"]) == pytest.approx(47.0 / 40.0, abs=0.25)
    assert int(figures["span_codes"]) == 31
    assert int(figures["order_errors"]) == 0
    # the case's SAFFs sample 30 ps after their clock pins
    assert float(figures["sampling_delay_ps"]) == pytest.approx(30.0, abs=10.0)
    # every SAFF of the case samples alike
    assert float(figures["odd_even_delay_min_ps"]) <= 0 <= float(figures["odd_even_delay_max_ps"])


def test_post_script_fails_without_input(tmp_path):
    assert run_post(tmp_path).returncode != 0


def test_post_script_fails_without_the_accurate_transient(tmp_path):
    made = subprocess.run([sys.executable, str(CASES / "make_sweep_case.py"), str(tmp_path)], capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    log = tmp_path / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True) if "_fine " not in line))
    assert run_post(tmp_path).returncode != 0


def rows_for(transitions):
    return [[1 if k < sweep.expected_code(skew, transitions) else 0 for k in range(31)] for skew in SKEWS]


@pytest.mark.parametrize("delay", [35e-12, -35e-12, 12e-12])
def test_sampling_delay_found_with_its_sign(delay):
    # the SAFFs sample `delay` after their clock pins, so their codes follow transitions - delay
    codes = [sweep.thermometer_code(row)[0] for row in rows_for(TRANSITIONS - delay)]
    found = sweep.sampling_delay(SKEWS, codes, TRANSITIONS, 40e-12)
    assert found == pytest.approx(delay, abs=10e-12)
    assert sum(sweep.order_errors(SKEWS, rows_for(TRANSITIONS - delay), TRANSITIONS - found, 3e-12)) == 0


def test_sampling_delay_does_not_hide_an_inverted_code():
    rows = [[1 - bit for bit in row] for row in rows_for(TRANSITIONS - 30e-12)]
    codes = [sweep.thermometer_code(row)[0] for row in rows]
    found = sweep.sampling_delay(SKEWS, codes, TRANSITIONS, 40e-12)
    assert sum(sweep.order_errors(SKEWS, rows, TRANSITIONS - found, 3e-12)) >= 28


def test_sampling_delay_garbled_input_fails():
    with pytest.raises(MeasurementError):
        sweep.sampling_delay(SKEWS, [0] * 31, TRANSITIONS, 40e-12)
    with pytest.raises(MeasurementError):
        sweep.sampling_delay(SKEWS, [0] * 32, TRANSITIONS, 0.0)


def test_post_script_lsb_only_mode_leaves_out_the_first_conversion(tmp_path):
    made = subprocess.run([sys.executable, str(CASES / "make_sweep_case.py"), str(tmp_path)], capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    log = tmp_path / "run.log"
    # no accurate part: the 32 steps alone, whose conversion 0 runs 10 % slow
    kept = [line for line in log.read_text().splitlines() if "_fine " not in line]
    log.write_text("\n".join(kept) + "\n")
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "sweep_post.py"), "--lsb-only"],
        env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["lsb_ps"]) == pytest.approx(40.4, abs=0.01)
    assert float(figures["lsb_first_ps"]) > 43.0
    assert "order_errors" not in figures


def test_late_conversions_counts_undecided_and_changed_bits():
    rows = [[1, 1, 0, 0], [1, 0, 0, 0], [0, 0, 0, 0]]
    levels = [[1.2, 1.2, 0.0, 0.0], [1.2, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0]]
    assert list(sweep.late_conversions(levels, rows, 1.2)) == [0, 0, 0]
    levels[0][3] = 0.6  # still deciding two bits past the code's edge
    levels[2][2] = 1.2  # decided 1, then 0 by the sample time, away from the edge
    assert list(sweep.late_conversions(levels, rows, 1.2)) == [2, 0, 2]
    assert list(sweep.late_conversions(levels[::-1], rows[::-1], 1.2)) == [2, 0, 2]


def test_late_bit_at_the_code_edge_is_counted_apart():
    rows = [[1, 1, 0, 0], [1, 1, 1, 0]]
    levels = [[1.2, 0.5, 0.0, 0.0], [1.2, 1.2, 1.2, 0.0]]
    assert list(sweep.late_conversions(levels, rows, 1.2)) == [1, 0]
    levels[1][3] = 0.7  # bit just above code 3: the edge too
    assert list(sweep.late_conversions(levels, rows, 1.2)) == [1, 1]
    levels[1][0] = 0.1  # and a bit deep inside the code: late
    assert list(sweep.late_conversions(levels, rows, 1.2)) == [1, 2]


def test_late_conversions_garbled_input_fails():
    with pytest.raises(MeasurementError):
        sweep.late_conversions([[1.2, 0.0]], [[1, 0, 0]], 1.2)
    with pytest.raises(MeasurementError):
        sweep.late_conversions([[1.2, float("nan")]], [[1, 0]], 1.2)
    with pytest.raises(MeasurementError):
        sweep.late_conversions([[1.2, 0.0]], [[1, 0]], 0.0)


def test_post_script_fails_without_valid_probes(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_sweep_case.py"), str(tmp_path)], check=True)
    log = tmp_path / "run.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("probe valid 5 ")) + "\n")
    assert run_post(tmp_path).returncode != 0


def test_near_transition_marks_steps_within_the_guard():
    near = sweep.near_transition([79e-12, 100e-12, 125e-12], TRANSITIONS, 2e-12)
    assert list(near) == [True, False, False]


def test_metastable_step_is_not_compared_with_the_transitions():
    rows = ideal_rows()
    # step 12 (620 ps) reads one code high, as a SAFF at its own transition can
    rows[12] = [1] * 16 + [0] * 15
    marks = np.zeros(32, dtype=bool)
    assert sweep.order_errors(SKEWS, rows, TRANSITIONS, 3e-12, marks)[12]
    marks[12] = True
    assert not sweep.order_errors(SKEWS, rows, TRANSITIONS, 3e-12, marks)[12]
    # two codes off is more than one SAFF at its transition can do
    rows[12] = [1] * 17 + [0] * 14
    assert sweep.order_errors(SKEWS, rows, TRANSITIONS, 3e-12, marks)[12]
    # a bubble still counts
    rows[12] = [1] * 16 + [0] * 15
    rows[12][3] = 0
    assert sweep.order_errors(SKEWS, rows, TRANSITIONS, 3e-12, marks)[12]
    with pytest.raises(MeasurementError):
        sweep.order_errors(SKEWS, rows, TRANSITIONS, 3e-12, marks[:5])


# 1 ps steps, offset by half a step so that no stop lands on a transition
FINE = [-100.5e-12 + 1e-12 * j for j in range(1400)]


def parity_rows(odd_delay, even_delay):
    """Bits of SAFFs that sample odd_delay (SAFF 1, 3, ...) or even_delay after their clock."""
    delays = np.where(np.arange(31) % 2 == 0, odd_delay, even_delay)
    return [[1 if TRANSITIONS[k] < skew + delays[k] else 0 for k in range(31)] for skew in FINE]


@pytest.mark.parametrize("odd, even", [(50e-12, 45e-12), (45e-12, 50e-12)])
def test_parity_step_found_with_its_sign(odd, even):
    low, high = sweep.sampling_bounds(FINE, parity_rows(odd, even), TRANSITIONS)
    step_low, step_high = sweep.parity_step(low, high)
    assert step_low <= odd - even <= step_high
    assert step_high - step_low < 2.5e-12


def test_sampling_bounds_of_one_saff():
    # transition 1 at 40 ps, a SAFF sampling 10 ps late: 1 from a stop of 30 ps on
    low, high = sweep.sampling_bounds(FINE, parity_rows(10e-12, 10e-12), TRANSITIONS)
    assert low[0] == pytest.approx(10e-12, abs=0.51e-12)
    assert high[0] == pytest.approx(10e-12, abs=0.51e-12)
    assert low[0] <= 10e-12 <= high[0]


def test_sampling_bounds_garbled_input_fails():
    rows = parity_rows(10e-12, 10e-12)
    with pytest.raises(MeasurementError):
        sweep.sampling_bounds(FINE[:-1], rows, TRANSITIONS)
    with pytest.raises(MeasurementError):
        sweep.sampling_bounds(FINE, [row[:-1] for row in rows], TRANSITIONS)
    with pytest.raises(MeasurementError):
        sweep.sampling_bounds(FINE, [[2] * 31] + rows[1:], TRANSITIONS)


def test_parity_step_needs_both_bounds():
    # the coarse sweep's first step reads 0 everywhere, so with only it no SAFF has a low bound
    low, high = sweep.sampling_bounds(SKEWS[:1], ideal_rows()[:1], TRANSITIONS)
    with pytest.raises(MeasurementError):
        sweep.parity_step(low, high)


def test_post_script_fine_only_mode_reads_the_accurate_part(tmp_path):
    made = subprocess.run([sys.executable, str(CASES / "make_sweep_case.py"), str(tmp_path)], capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    result = run_post(tmp_path, "--fine-only")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    # both accurate conversions count, 0.2 % slow and 0.2 % fast, so 40 ps and not 39.92 ps
    assert float(figures["lsb_ps"]) == pytest.approx(40.0, abs=0.01)
    assert float(figures["lsb_first_ps"]) == pytest.approx(44.44, abs=0.05)
    assert "order_errors" not in figures
    # no accurate part: nothing to read
    log = tmp_path / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True) if "_fine " not in line))
    assert run_post(tmp_path, "--fine-only").returncode != 0


def test_post_script_modes_exclude_each_other(tmp_path):
    made = subprocess.run([sys.executable, str(CASES / "make_sweep_case.py"), str(tmp_path)], capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "sweep_post.py"), "--lsb-only", "--fine-only"],
        env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
        capture_output=True,
        text=True,
    )
    assert result.returncode != 0
