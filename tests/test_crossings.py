import pytest

from benches import crossings
from benches.crossings import RunError

SWEEP = (
    "sweep slow: lsb_ps=50.04, lsb_first_ps=50.1, inl_lsb=0.061, first_transition_lsb=0.512, "
    "span_codes=30, order_errors=0, class_read=2"
)


def test_sweep_line_parsed():
    output = "row inl, met on the schematic\n" + SWEEP + "\nNot a sign-off.\n"
    figures = crossings.parse(output, "sweep", "slow")
    assert figures["lsb_ps"] == pytest.approx(50.04)
    assert figures["first_transition_lsb"] == pytest.approx(0.512)
    assert figures["span_codes"] == 30
    assert figures["order_errors"] == 0
    assert figures["class_read"] == 2


def test_detector_needs_class_only():
    line = "detector fast: t24=3.0702e-09, class_error=0, invalid=0, class_read=0, tap24_ns=3.0702"
    assert crossings.parse(line, "detector", "fast")["t24"] == pytest.approx(3.0702e-9)


def test_garbled_figure_fails():
    with pytest.raises(RunError, match="garbled"):
        crossings.parse(SWEEP.replace("lsb_ps=50.04", "lsb_ps=5O.04"), "sweep", "slow")


def test_missing_figure_fails():
    with pytest.raises(RunError, match="span_codes"):
        crossings.parse(SWEEP.replace("span_codes=30, ", ""), "sweep", "slow")


def test_missing_line_fails():
    with pytest.raises(RunError):
        crossings.parse(SWEEP, "sweep", "typical")


def test_ranges_of_loop_measures_are_passed_over():
    # signoff prints a measure repeated in a control loop as its range
    line = SWEEP.replace("sweep slow: ", "sweep slow: t_on=5.2181e-08..3.6218e-07, ")
    figures = crossings.parse(line, "sweep", "slow")
    assert "t_on" not in figures
    assert figures["lsb_ps"] == pytest.approx(50.04)
    with pytest.raises(RunError, match="garbled"):
        crossings.parse(line.replace("3.6218e-07", "3.6x18e-07"), "sweep", "slow")


def test_update_replaces_only_the_rerun_row():
    known = {
        "a": {"process": "tt", "vdd": 1.32, "temp": 0},
        "b": {"process": "ss", "vdd": 1.08, "temp": 105},
    }
    first = crossings.table([(("sweep", "a"), ("signoff sim c sweep --corner a", {}, "timed out")),
                             (("sweep", "b"), ("signoff sim c sweep --corner b", {"lsb_ps": 47.9}, None))], known)
    earlier = crossings.kept_rows(first)
    assert list(earlier) == ["signoff sim c sweep --corner a", "signoff sim c sweep --corner b"]
    second = crossings.table([(("sweep", "a"), ("signoff sim c sweep --corner a", {"lsb_ps": 43.85, "class_read": 0}, None))],
                             known, earlier)
    rows = [line for line in second.splitlines() if line.endswith("` |")]
    assert rows[0].startswith("| tt, 1.32 V, 0 C | 0 | 43.85 |")
    assert rows[1] == earlier["signoff sim c sweep --corner b"]
    assert "run failed" not in second
