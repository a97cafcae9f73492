import pytest

from tdcmeas import probes
from tdcmeas.linearity import MeasurementError

LINE = """* two taps of a line
.subckt tdc_delay_line in t1 c1 t2 c2 vdd vss
X1 t1 x1 vss vss sg13_lv_nmos w=0.6u l=0.13u
Cw1 t1 vss 1.2e-15
Cw2 t1 c1 0.2f
Cw3 c1 vdd 1.1f
Cw4 t2 vss 9e-15
.ends
.subckt other t1 vss
C1 t1 vss 1p
.ends
"""


def netlist(tmp_path, text=LINE):
    path = tmp_path / "line.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, value", [("2.1e-16", 2.1e-16), ("9.5f", 9.5e-15), ("1MEG", 1e6), (".5p", 5e-13)])
def test_spice_values(text, value):
    assert probes.spice_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "f", "1.2.3", "3fF", "nan"])
def test_garbled_spice_values_fail(text):
    with pytest.raises(MeasurementError):
        probes.spice_value(text)


def test_wire_capacitance_of_one_cell(tmp_path):
    line = probes.cell_capacitors(netlist(tmp_path), "tdc_delay_line")
    assert probes.wire_capacitance(line, "t1") == pytest.approx(1.4e-15)
    assert probes.wire_capacitance(line, "t1", "c1") == pytest.approx(0.2e-15)
    assert probes.wire_capacitance(line, "c1", "t1") == pytest.approx(0.2e-15)
    assert probes.wire_capacitance(line, "c1") == pytest.approx(1.3e-15)
    other = probes.cell_capacitors(netlist(tmp_path), "other")
    assert probes.wire_capacitance(other, "t1") == pytest.approx(1e-12)


def test_wire_capacitance_garbled_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError):
        probes.cell_capacitors(netlist(tmp_path), "tdc_saff")
    with pytest.raises(MeasurementError):
        probes.cell_capacitors(netlist(tmp_path, LINE + LINE), "tdc_delay_line")
    with pytest.raises(MeasurementError):
        probes.cell_capacitors(netlist(tmp_path, LINE.replace("1.1f", "1.1 fF")), "tdc_delay_line")
    with pytest.raises(MeasurementError):
        probes.cell_capacitors(netlist(tmp_path, LINE.replace("c1 vdd 1.1f", "c1 vdd")), "tdc_delay_line")
