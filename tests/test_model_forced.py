import numpy as np
import pytest

from tdcmeas import icarus, model
from tdcmeas.linearity import MeasurementError

TAPS = 31
K = np.arange(1, TAPS + 1)
# a fast file (2 legs): 300 ps to the line's input, 36 ps cells, 50 ps tap buffers
LINE_INPUT, CELL, TAP_BUFFER = 300.0, 36.0, 50.0
ARRIVAL = 200.0 + 0.3 * np.sin(K)
OFFSET = 30.0
RISE = LINE_INPUT + CELL * (K + 1) + TAP_BUFFER
FALL = RISE + 6.0
FIRST_RISE = LINE_INPUT + 1.04 * CELL * (K + 1) + TAP_BUFFER
HELD = LINE_INPUT + TAP_BUFFER
TYPICAL_CODE = 2

BENCH = r"""
`timescale 1ps / 1fs
module forced_tb;
    logic start = 0, stop = 0, clk = 0, rst_n = 0, ovr_en = 1;
    logic [1:0] ovr_code = 2'b10;
    logic [30:0] q;
    logic [1:0] cls;
    logic stop_out;
    real first_skew, rise_skew, fall_skew;

    tdc_model dut (.start, .stop, .clk, .rst_n, .ovr_en, .ovr_code, .q, .cls, .stop_out);

    always #5000 clk = ~clk;

    task automatic convert(input real skew, input bit after_fall);
        start = 1;
        if (after_fall) begin
            #4000 start = 0;
            #(skew) stop = 1;
        end else begin
            #(skew) stop = 1;
        end
        #1500 $display("ones %0d", $countones(q));
        stop = 0;
        #(20000 - skew) start = 0;
        #10000;
    endtask

    initial begin
        if (!($value$plusargs("first=%f", first_skew) && $value$plusargs("rise=%f", rise_skew)
              && $value$plusargs("fall=%f", fall_skew)))
            $fatal(1, "forced_tb: needs +first= +rise= +fall=");
        #1000;
        convert(first_skew, 0);
        convert(rise_skew, 0);
        convert(fall_skew, 1);
        $display("bench done");
        $finish;
    end
endmodule
"""

CLASS_BENCH = r"""
`timescale 1ps / 1fs
module class_tb;
    logic start = 0, stop = 0, clk = 0, rst_n = 0;
    logic [30:0] q;
    logic [1:0] cls;
    logic stop_out;

    tdc_model dut (.start, .stop, .clk, .rst_n, .ovr_en(1'b0), .ovr_code(2'b00), .q, .cls, .stop_out);

    always #5000 clk = ~clk;

    initial begin
        #20000 @(posedge clk);
        #1000 rst_n = 1;
        // released 1 ns after edge 0, so edge 4 is 39 ns later
        #35000 $display("cls_3_6 %b", cls);
        #3900 $display("cls_3_69 %b", cls);
        #200 $display("cls_4_01 %b", cls);
        $display("bench done");
        $finish;
    end
endmodule
"""


def write_file(path, file_class=0, held=(HELD, HELD + 6.0, HELD + 12.0)):
    model.write_parameters(path, "a test", file_class, 300.0, 100.0,
                           [RISE, FALL, FIRST_RISE, ARRIVAL, np.full(TAPS, OFFSET)], held)
    return path


def scaled(delays, held, scale):
    return held + (delays - held) * scale


def run_bench(folder, parameters, first, rise, fall):
    bench = folder / "forced_tb.sv"
    bench.write_text(BENCH)
    program = icarus.compile_bench(folder, "forced_tb", [model.ROOT / "model" / "tdc_model.sv", bench])
    lines = icarus.run_bench(folder, "forced_tb", program, [
        f"tdc_params={parameters}", f"first={first}", f"rise={rise}", f"fall={fall}"])
    return [int(line.split()[1]) for line in lines if line.startswith("ones ")]


def test_forced_class_scales_from_the_line_input(tmp_path):
    scale = 1 / model.LEG_RATIO_2
    new = {name: scaled(delays, held, scale) - ARRIVAL - OFFSET
           for name, delays, held in (("first", FIRST_RISE, HELD + 12.0), ("rise", RISE, HELD), ("fall", FALL, HELD + 6.0))}
    old = {name: scaled(delays, delays[0], scale) - ARRIVAL - OFFSET
           for name, delays in (("first", FIRST_RISE), ("rise", RISE), ("fall", FALL))}
    for name in new:
        assert abs(old[name][2] - new[name][2]) > 5.0, "the case does not tell the two pivots apart"
    # 0.3 ps either side of the forced class's transition 3
    parameters = write_file(tmp_path / "params.txt")
    early = run_bench(tmp_path, parameters, *(new[name][2] - 0.3 for name in ("first", "rise", "fall")))
    late = run_bench(tmp_path, parameters, *(new[name][2] + 0.3 for name in ("first", "rise", "fall")))
    # the falling edge has left taps 1 to 3 at the late stop, the rising one reached all
    assert early == [2, 2, TAPS - 2]
    assert late == [3, 3, TAPS - 3]


def test_staircase_with_forced_class(tmp_path):
    parameters = write_file(tmp_path / "params.txt")
    skews, codes = model.run_staircase(tmp_path, parameters, -200.0, 1900.0, 0.1, ovr_code=TYPICAL_CODE)
    found = model.staircase_transitions(skews, codes, 0.1e-12) * 1e12
    expected = scaled(RISE, HELD, 1 / model.LEG_RATIO_2) - ARRIVAL - OFFSET
    assert np.max(np.abs(found - expected)) < 0.11
    # the file's own class leaves the delays alone
    skews, codes = model.run_staircase(tmp_path, parameters, -200.0, 1900.0, 0.1, ovr_code=0)
    found = model.staircase_transitions(skews, codes, 0.1e-12) * 1e12
    assert np.max(np.abs(found - (RISE - ARRIVAL - OFFSET))) < 0.11


def test_class_switches_at_four_cycles(tmp_path):
    bench = tmp_path / "class_tb.sv"
    bench.write_text(CLASS_BENCH)
    program = icarus.compile_bench(tmp_path, "class_tb", [model.ROOT / "model" / "tdc_model.sv", bench])
    lines = icarus.run_bench(tmp_path, "class_tb", program, [f"tdc_params={write_file(tmp_path / 'p.txt', 2)}"])
    read = dict(line.split() for line in lines if line.startswith("cls_"))
    assert read == {"cls_3_6": "10", "cls_3_69": "10", "cls_4_01": "11"}


def test_model_refuses_unswitched_part_past_tap_1(tmp_path):
    path = write_file(tmp_path / "params.txt")
    text = path.read_text().replace(f"unswitched_rise_ps {HELD:.3f}", f"unswitched_rise_ps {RISE[0] + 1:.3f}")
    path.write_text(text)
    with pytest.raises(SystemExit):
        model.run_staircase(tmp_path, path, -200.0, 1900.0, 1.0, ovr_code=TYPICAL_CODE)


def forced_run(folder, transitions, deck_line=".param force=1 ovr_code=2 lead_in=12n"):
    """A forced-class sweep's folder: deck and probes of two conversions with the given
    transitions (ps), the first with its own 3 % slow edge."""
    folder.mkdir()
    (folder / "run.sp").write_text(f"forced sweep fixture\n{deck_line}\n.end\n")
    lines = []
    for j, slow in enumerate((1.03, 1.0)):
        on, off = 12.1e-9 + j * 10e-9, 12.74e-9 + j * 10e-9
        lines += [f"probe on {j} {on:.6e}", f"probe off {j} {off:.6e}", f"probe skew {j} {off - on:.6e}"]
        for k in range(TAPS):
            lines.append(f"probe tap {j} {k + 1} {on + (ARRIVAL[k] + transitions[k] * slow) * 1e-12:.9e}")
            lines.append(f"probe clock {j} {k + 1} {off + ARRIVAL[k] * 1e-12:.9e}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def model_run(folder):
    folder.mkdir()
    write_file(folder / "model_params.txt")
    return folder


def test_compare_forced_known_circuit(tmp_path):
    truth = scaled(RISE, HELD, 1 / model.LEG_RATIO_2) - ARRIVAL
    (tmp_path / "icarus_run").mkdir()
    figures = model.compare_forced(model_run(tmp_path / "model"), forced_run(tmp_path / "forced", truth),
                                   tmp_path / "icarus_run")
    assert abs(figures["forced_first_error_lsb"]) < 0.01
    assert figures["forced_lsb_model_ps"] == pytest.approx(figures["forced_lsb_circuit_ps"], abs=0.01)
    assert figures["file_class"] == 0 and figures["forced_code"] == TYPICAL_CODE


def test_compare_forced_sees_a_scaled_tap_buffer(tmp_path):
    # a circuit whose tap buffers scale with the cells puts tap 1 early by 0.583 LSB
    truth = scaled(RISE, LINE_INPUT, 1 / model.LEG_RATIO_2) - ARRIVAL
    (tmp_path / "icarus_run").mkdir()
    figures = model.compare_forced(model_run(tmp_path / "model"), forced_run(tmp_path / "forced", truth),
                                   tmp_path / "icarus_run")
    lsb = CELL / model.LEG_RATIO_2
    assert figures["forced_first_error_lsb"] == pytest.approx(TAP_BUFFER * (1 - 1 / model.LEG_RATIO_2) / lsb, abs=0.01)
    assert figures["forced_first_error_lsb"] > model.FORCED_FIRST_LIMIT_LSB


@pytest.mark.parametrize("case", ["not forced", "no class", "missing probe", "one conversion"])
def test_compare_forced_refuses_garbled_runs(tmp_path, case):
    truth = scaled(RISE, HELD, 1 / model.LEG_RATIO_2) - ARRIVAL
    deck = {"not forced": ".param force=0 ovr_code=2", "no class": ".param force=1"}.get(case, ".param force=1 ovr_code=2")
    forced = forced_run(tmp_path / "forced", truth, deck)
    lines = (forced / "run.log").read_text().splitlines()
    if case == "missing probe":
        lines = [line for line in lines if not line.startswith("probe tap 1 17 ")]
    elif case == "one conversion":
        lines = [line for line in lines if line.split()[2] != "1"]
    (forced / "run.log").write_text("\n".join(lines) + "\n")
    (tmp_path / "icarus_run").mkdir()
    with pytest.raises(MeasurementError):
        model.compare_forced(model_run(tmp_path / "model"), forced, tmp_path / "icarus_run")
