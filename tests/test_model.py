import numpy as np
import pytest

from tdcmeas import linearity, model
from tdcmeas.linearity import MeasurementError

SKEWS_PS = np.arange(-200, 1901)
# transition k at 40 ps a code from 100 ps, with transition 16 moved 10 ps late
TRANSITIONS_PS = 100 + 40 * np.arange(31)
TRANSITIONS_PS[15] += 10


def codes_for(transitions_ps):
    return np.sum(SKEWS_PS[:, None] >= np.asarray(transitions_ps)[None, :], axis=1)


def write(path, skews_ps, codes):
    path.write_text("".join(f"{skew:.1f} {code}\n" for skew, code in zip(skews_ps, codes)))
    return path


def test_known_staircase(tmp_path):
    skews, codes = model.read_staircase(write(tmp_path / "staircase.txt", SKEWS_PS, codes_for(TRANSITIONS_PS)))
    found = model.staircase_transitions(skews, codes, max_step=1e-12)
    assert found == pytest.approx(TRANSITIONS_PS * 1e-12, abs=1e-15)
    # the late transition bows the endpoint INL up by a quarter LSB there only
    inl = linearity.endpoint_inl(found)
    assert inl[15] == pytest.approx(0.25, abs=1e-9)
    assert np.abs(np.delete(inl, 15)).max() == pytest.approx(0.0, abs=1e-9)


def test_early_transition_gives_negative_inl():
    transitions = TRANSITIONS_PS.copy()
    transitions[15] -= 20
    found = model.staircase_transitions(SKEWS_PS * 1e-12, codes_for(transitions))
    assert linearity.endpoint_inl(found)[15] == pytest.approx(-0.25, abs=1e-9)


def test_bubble_fails():
    codes = codes_for(TRANSITIONS_PS)
    codes[codes.tolist().index(12) + 1] = 11
    with pytest.raises(MeasurementError, match="bubble"):
        model.staircase_transitions(SKEWS_PS * 1e-12, codes)


def test_missing_code_fails():
    codes = codes_for(TRANSITIONS_PS)
    codes[codes == 12] = 13
    with pytest.raises(MeasurementError, match="missing code"):
        model.staircase_transitions(SKEWS_PS * 1e-12, codes)


def test_staircase_short_of_full_scale_fails():
    codes = np.minimum(codes_for(TRANSITIONS_PS), 30)
    with pytest.raises(MeasurementError):
        model.staircase_transitions(SKEWS_PS * 1e-12, codes)
    with pytest.raises(MeasurementError):
        model.staircase_transitions(SKEWS_PS * 1e-12, codes_for(TRANSITIONS_PS - 400))


def test_coarse_or_unordered_skews_fail():
    codes = codes_for(TRANSITIONS_PS)
    with pytest.raises(MeasurementError):
        model.staircase_transitions(SKEWS_PS[::2] * 1e-12, codes[::2], max_step=1e-12)
    with pytest.raises(MeasurementError):
        model.staircase_transitions(SKEWS_PS[::-1] * 1e-12, codes)


@pytest.mark.parametrize("line", ["12.0 4 extra\n", "12.0 four\n", "twelve 4\n", "12.0 4.5\n", "\n", "nan 4\n"])
def test_garbled_line_fails(tmp_path, line):
    path = write(tmp_path / "staircase.txt", SKEWS_PS, codes_for(TRANSITIONS_PS))
    lines = path.read_text().splitlines(keepends=True)
    lines[500] = line
    path.write_text("".join(lines))
    with pytest.raises(MeasurementError, match="line 501"):
        model.read_staircase(path)


def test_missing_or_empty_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model.read_staircase(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasurementError):
        model.read_staircase(tmp_path / "empty.txt")


def test_parameter_file_round_trip(tmp_path):
    taps = np.array([330.0 + 40.0 * np.arange(31) + column for column in range(5)])
    path = tmp_path / "params.txt"
    model.write_parameters(path, "a test", 2, 310.0, 240.0, taps, [250.0, 251.0, 252.0])
    lines = path.read_text().splitlines()
    assert "class 2" in lines and "stop_out_ps 310.000" in lines and "q_delay_ps 240.000" in lines
    assert "unswitched_rise_ps 250.000" in lines and "unswitched_first_rise_ps 252.000" in lines
    tap_lines = [line.split() for line in lines if line.startswith("tap ")]
    assert [int(fields[1]) for fields in tap_lines] == list(range(1, 32))
    assert np.allclose(np.array([[float(v) for v in fields[2:]] for fields in tap_lines]).T, taps)
    scalars, table = model.read_parameters(path)
    assert scalars["unswitched_fall_ps"] == 251.0 and scalars["leg_ratio_2"] == 1.42
    assert np.allclose(table, taps)


def test_parameter_file_refuses_garbled_input(tmp_path):
    taps = np.ones((5, 31))
    held = [0.5, 0.5, 0.5]
    with pytest.raises(MeasurementError):
        model.write_parameters(tmp_path / "p.txt", "a test", 1, 310.0, 240.0, taps[:, :30], held)
    with pytest.raises(MeasurementError):
        model.write_parameters(tmp_path / "p.txt", "a test", 3, 310.0, 240.0, taps, held)
    taps[2, 5] = np.nan
    with pytest.raises(MeasurementError):
        model.write_parameters(tmp_path / "p.txt", "a test", 1, 310.0, 240.0, taps, held)


@pytest.mark.parametrize("held", [[0.5, 0.5], [0.5, 0.5, np.nan], [0.5, 0.0, 0.5], [0.5, 0.5, 1.0], [1.2, 0.5, 0.5]])
def test_unswitched_part_must_lie_ahead_of_tap_1(tmp_path, held):
    with pytest.raises(MeasurementError):
        model.write_parameters(tmp_path / "p.txt", "a test", 1, 310.0, 240.0, np.ones((5, 31)), held)


@pytest.mark.parametrize("change", ["unknown key", "missing key", "repeated tap", "short tap", "repeated key"])
def test_garbled_parameter_file_fails(tmp_path, change):
    path = tmp_path / "params.txt"
    model.write_parameters(path, "a test", 1, 310.0, 240.0, np.ones((5, 31)) * 400.0, [300.0, 300.0, 300.0])
    lines = path.read_text().splitlines()
    if change == "unknown key":
        lines.append("leg_ratio_5 1.0")
    elif change == "missing key":
        lines = [line for line in lines if not line.startswith("unswitched_fall_ps")]
    elif change == "repeated tap":
        lines[-1] = lines[-2]
    elif change == "short tap":
        lines[-1] = lines[-1].rsplit(" ", 1)[0]
    else:
        lines.append("class 2")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        model.read_parameters(path)


# a line of 40 ps cells behind a 300 ps start path, tap buffers 50 ps and 56 ps on alternate taps
LINE_INPUT = 300e-12
CELLS = LINE_INPUT + 40e-12 * (np.arange(1, 32) + 1)
TAP_BUFFERS = np.where(np.arange(1, 32) % 2, 50e-12, 56e-12)


def test_unswitched_delay_known_line():
    held = model.unswitched_delay(LINE_INPUT, CELLS + TAP_BUFFERS, CELLS)
    assert held == pytest.approx(LINE_INPUT + np.mean(TAP_BUFFERS), abs=1e-16)
    assert held == pytest.approx(352.9032258065e-12, abs=1e-16)


@pytest.mark.parametrize("case", ["late input", "input at zero", "tap before cell", "short", "missing"])
def test_unswitched_delay_refuses_garbled_probes(case):
    line_input, taps, cells = LINE_INPUT, CELLS + TAP_BUFFERS, CELLS.copy()
    if case == "late input":
        line_input = cells[0] + 1e-12
    elif case == "input at zero":
        line_input = 0.0
    elif case == "tap before cell":
        cells[12] = taps[12] + 1e-12
    elif case == "short":
        cells = cells[:30]
    else:
        cells[3] = np.nan
    with pytest.raises(MeasurementError):
        model.unswitched_delay(line_input, taps, cells)


def test_forced_first_error_known_answer():
    circuit = 100e-12 + 25e-12 * np.arange(31)
    model_times = circuit - 30e-12 + 5e-12
    assert model.forced_first_error(model_times, circuit, 30e-12) == pytest.approx(0.2, abs=1e-9)
    assert model.forced_first_error(circuit - 30e-12 - 5e-12, circuit, 30e-12) == pytest.approx(-0.2, abs=1e-9)
    with pytest.raises(MeasurementError):
        model.forced_first_error(model_times[:30], circuit, 30e-12)
    with pytest.raises(MeasurementError):
        model.forced_first_error(model_times, circuit[::-1], 30e-12)
