import pytest

from tdcmeas import probes
from tdcmeas.linearity import MeasurementError


def test_figures_by_name(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("lsb_ps = 46.935\noffsets by SAFF, ps: -1.09 0.70\ndnl_worst_lsb = 0.2930\npass = 1\n")
    assert probes.read_figures(path) == {"lsb_ps": 46.935, "dnl_worst_lsb": 0.293, "pass": 1.0}


@pytest.mark.parametrize("text", ["dnl_worst_lsb = nan0.2\n", "dnl_worst_lsb = nan\n", "pass = 1\npass = 0\n"])
def test_garbled_or_repeated_figure_fails(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        probes.read_figures(path)


def test_parameter_from_header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".temp 105\n.param vdd=1.08\n.param expected_class=2 ramp=40p\n")
    assert probes.spice_parameter(path, "vdd") == pytest.approx(1.08)
    assert probes.spice_parameter(path, "ramp") == pytest.approx(40e-12)


@pytest.mark.parametrize("text", [".temp 105\n", ".param vdd=1.08\n.param vdd=1.2\n", ".param vdd=high\n"])
def test_parameter_missing_repeated_or_garbled_fails(tmp_path, text):
    path = tmp_path / "header.spice"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        probes.spice_parameter(path, "vdd")
