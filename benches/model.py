#!/usr/bin/env python3
"""Model bench: delays from a short whole-circuit run at the corner, then the model's staircase.

The run launches three conversions 10 ns apart with the class forced to the corner's. As in the
sweep, the first two run at the loose settings and the last at the accurate ones, and its stop
comes after tap 31. The model's delays come from the last, its first-edge delays from the first,
and the falling start edge from the second, so the run ends once q has settled. The stops step up
by 1 ns (code 0, mid-scale, code 31), so every q bit rises once, and the last conversion times
the SAFF clock to q. The line's input and every cell output are timed as well, for the part of the
delays that no leg switches. The model then runs in Icarus with its stop stepped by 1 ps over the
full range.
"""


import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from dnl import SAMPLING_DELAY  # noqa: E402
from tdcmeas import icarus, linearity, probes, spice  # noqa: E402
from tdcmeas.model import read_staircase, staircase_transitions, unswitched_delay, write_parameters  # noqa: E402

TAPS = probes.TAPS
CONVERSIONS = 3
LEAD_IN = 12e-9
STOP_FIRST = -0.18e-9
STOP_STEP = 1.0e-9
# forced class as cls codes it, by the corner's detector class
OVR_CODE = {"0": 0, "1": 2, "2": 3}
PARENTS = ["tdc_core", "tdc_converter", "tdc_det_line"]
SKEW_FIRST_PS, SKEW_LAST_PS, SKEW_STEP_PS = -200.0, 1900.0, 1.0


def bench_lines():
    """The whole-circuit bench shared with the sweeps, its includes made absolute; the cells
    come from signoff's netlist and the parents below."""
    lines = []
    for line in (ROOT / "benches" / "core_bench.inc").read_text().splitlines():
        if line.startswith(".include ../cells/"):
            continue
        if line.startswith(".include "):
            line = f".include {ROOT / 'benches' / line.split()[1]}"
        lines.append(line)
    return lines


def deck(header, netlist, ovr_code):
    end = LEAD_IN + 0.1e-9 + (CONVERSIONS - 1) * 10e-9 + 3.6e-9
    mid_q = " ".join(f"q{bit}" for bit in range(TAPS))
    taps = " ".join(f"xcore.xconv.t{k} xcore.xconv.c{k}" for k in range(1, TAPS + 1))
    leaves = " ".join(f"xcore.xconv.xsampler.ck{leaf}" for leaf in range(8))
    cells = " ".join(f"xcore.xconv.xline.tap{k}" for k in range(1, TAPS + 1))
    lines = [
        "anktdc model bench, three conversions with the class forced",
        f".include {header}",
        f".include {netlist}",
        *[f".include {ROOT / 'cells' / (name + '.spice')}" for name in PARENTS],
        f".param force=1 ovr_code={ovr_code} lead_in={LEAD_IN:.4e}"
        f" stop_first={STOP_FIRST:.4e} stop_step={STOP_STEP:.4e}",
        *bench_lines(),
        "",
        "* the accurate settings start 0.4 ns before the last start edge",
        f"Bswitch switch 0 V={{time - (lead_in + {(CONVERSIONS - 1) * 10}n - 0.4n)}}",
        f".tran 0.5n {end:.4e} 0 0.5n",
        ".control",
        "set num_threads=1",
        f"save start_pin stop_pin stop_out half switch xcore.xconv.start_r {mid_q} {taps} {leaves} {cells}",
        "stop when v(switch) > 0",
        "run",
        "delete all",
        "option reltol=5e-4 trtol=0.5",
        "resume",
        "let mid = v(half)[0]",
        f"let last = {CONVERSIONS - 1}",
        "let j = 0",
        f"while j < {CONVERSIONS}",
        "  let edge = j + 1",
        "  meas tran t_on when v(start_pin)=$&mid rise=$&edge",
        "  if j < last",
        "    meas tran t_down when v(start_pin)=$&mid fall=$&edge",
        "  end",
        "  meas tran t_off when v(stop_pin)=$&mid rise=$&edge",
        "  * the line's input and each cell output, for the part of the delays that no leg switches",
        "  meas tran t_in when v(xcore.xconv.start_r)=$&mid rise=1 from=$&t_on",
        "  let line_in = t_in - t_on",
        '  echo "probe line_in $&j $&line_in"',
        "  if j < last",
        "    meas tran t_in when v(xcore.xconv.start_r)=$&mid fall=1 from=$&t_down",
        "    let line_in = t_in - t_down",
        '    echo "probe line_in_fall $&j $&line_in"',
        "  end",
        "  let k = 1",
        f"  while k < {TAPS + 1}",
        "    meas tran t_rise when v(xcore.xconv.t$&k)=v(xcore.xconv.c$&k) cross=1 from=$&t_on",
        "    let t_fall = -1",
        "    if j < last",
        "      meas tran t_fall when v(xcore.xconv.t$&k)=v(xcore.xconv.c$&k) cross=1 from=$&t_down",
        "    end",
        "    meas tran t_cell when v(xcore.xconv.xline.tap$&k)=$&mid cross=1 from=$&t_on",
        "    let cell = t_cell - t_on",
        '    echo "probe cell $&j $&k $&cell"',
        "    if j < last",
        "      meas tran t_cell when v(xcore.xconv.xline.tap$&k)=$&mid cross=1 from=$&t_down",
        "      let cell = t_cell - t_down",
        '      echo "probe cell_fall $&j $&k $&cell"',
        "    end",
        "    let leaf = floor((k - 1) / 4)",
        "    meas tran t_clock when v(xcore.xconv.xsampler.ck$&leaf)=$&mid rise=1 from=$&t_off",
        "    let rise = t_rise - t_on",
        "    let fall = t_fall - t_down",
        "    let arrival = t_clock - t_off",
        '    echo "probe rise $&j $&k $&rise"',
        "    if j < last",
        '      echo "probe fall $&j $&k $&fall"',
        "    end",
        '    echo "probe arrival $&j $&k $&arrival"',
        "    let k = k + 1",
        "  end",
        "  * q bits that rise after this stop, timed from their SAFF's clock",
        "  if j > 0",
        "    let bit = 0",
        f"    while bit < {TAPS}",
        "      let settled = t_off + 1.5n",
        "      meas tran q_before find v(q$&bit) at=$&t_off",
        "      meas tran q_after find v(q$&bit) at=$&settled",
        "      if q_before < mid and q_after > mid",
        "        let leaf = floor(bit / 4)",
        "        meas tran t_clock when v(xcore.xconv.xsampler.ck$&leaf)=$&mid rise=1 from=$&t_off",
        "        meas tran t_q when v(q$&bit)=$&mid rise=1 from=$&t_off",
        "        let q_delay = t_q - t_clock",
        '        echo "probe q_delay $&j $&bit $&q_delay"',
        "      end",
        "      let bit = bit + 1",
        "    end",
        "  end",
        "  let j = j + 1",
        "end",
        f"meas tran t_off when v(stop_pin)=$&mid rise={CONVERSIONS}",
        f"meas tran t_out when v(stop_out)=$&mid rise={CONVERSIONS}",
        "let stop_out_delay = t_out - t_off",
        'echo "probe stop_out $&stop_out_delay"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_model(folder, parameters):
    """Compile and run the model's staircase bench; returns skews (s) and codes."""
    sources = [ROOT / "model" / "tdc_model.sv", ROOT / "benches" / "model_tb.sv"]
    steps = folder / "staircase.txt"
    program = icarus.compile_bench(folder, "model_tb", sources)
    lines = icarus.run_bench(folder, "model_tb", program, [
        f"tdc_params={parameters}", f"first={SKEW_FIRST_PS}", f"last={SKEW_LAST_PS}",
        f"step={SKEW_STEP_PS}", f"out={steps}"])
    if not any(line.startswith("steps ") and " bubbles 0 " in line for line in lines):
        sys.exit(f"the model read a bubble or printed no summary; see {folder / 'model_tb.log'}")
    return read_staircase(steps)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner_class = os.environ["SIGNOFF_EXPECTED_CLASS"]
    corner = os.environ["SIGNOFF_CORNER"]
    if corner_class not in OVR_CODE:
        sys.exit(f"unknown class {corner_class}")
    if corner not in SAMPLING_DELAY:
        sys.exit(f"the SAFF sampling delay is known for {sorted(SAMPLING_DELAY)} only, not {corner}")

    scalars, indexed = spice.run_deck(folder, "delays", deck(header, netlist, OVR_CODE[corner_class]))
    last, first = CONVERSIONS - 1, 0
    keys = lambda j: [(j, k) for k in range(1, TAPS + 1)]  # noqa: E731
    rise = probes.series(indexed, "rise", keys(last))
    fall = probes.series(indexed, "fall", keys(last - 1))
    first_rise = probes.series(indexed, "rise", keys(first))
    arrival = probes.series(indexed, "arrival", keys(last))
    first_arrival = probes.series(indexed, "arrival", keys(first))
    rose = indexed.get("q_delay", {})
    if sorted({bit for _, bit in rose}) != list(range(TAPS)) or "stop_out" not in scalars:
        sys.exit("q or stop_out did not switch as the stops step up; see delays.log")
    # The last stop comes long after every tap has switched, so its SAFFs decide at full input.
    # The one beside the mid-scale stop can resolve late, and the sweep's q_valid row covers it.
    q_delays = np.array([delay for (j, _), delay in rose.items() if j == last])
    # The nominal SAFF turns over this long after its clock; the dnl bench measures each SAFF's
    # offset from it under mismatch. The odd-even sampling step is not in the model.
    offset = np.full(TAPS, SAMPLING_DELAY[corner])
    # Under a forced class only the cells scale. The start path and the tap buffers are held,
    # each edge with its own conversion's line input and cell outputs.
    line_in = probes.series(indexed, "line_in", [last, first])
    line_in_fall = probes.series(indexed, "line_in_fall", [last - 1])
    unswitched = [
        unswitched_delay(line_in[0], rise, probes.series(indexed, "cell", keys(last))),
        unswitched_delay(line_in_fall[0], fall, probes.series(indexed, "cell_fall", keys(last - 1))),
        unswitched_delay(line_in[1], first_rise, probes.series(indexed, "cell", keys(first))),
    ]

    parameters = folder / "model_params.txt"
    write_parameters(parameters, "benches/model.py from its whole-circuit run", int(corner_class),
                     scalars["stop_out"] * 1e12, float(q_delays.max()) * 1e12,
                     np.array([rise, fall, first_rise, arrival, offset]) * 1e12, np.array(unswitched) * 1e12)
    skews, codes = run_model(folder, parameters)
    transitions = staircase_transitions(skews, codes, SKEW_STEP_PS * 1e-12)
    circuit = rise - arrival - offset
    first_edge = first_rise - first_arrival - offset
    inl = linearity.endpoint_inl(transitions)

    print(f"lsb_ps = {linearity.lsb(transitions) * 1e12:.3f}")
    print(f"inl_lsb = {abs(linearity.worst(inl)):.4f}")
    print(f"dnl_lsb = {abs(linearity.worst(linearity.dnl(transitions))):.4f}")
    print(f"lsb_delays_ps = {linearity.lsb(circuit) * 1e12:.3f}")
    print(f"lsb_first_edge_ps = {linearity.lsb(first_edge) * 1e12:.3f}")
    print(f"first_edge_slow_pct = {(linearity.lsb(first_edge) / linearity.lsb(circuit) - 1) * 100:.2f}")
    print(f"first_transition_lsb = {transitions[0] / linearity.lsb(transitions):.3f}")
    print(f"stop_skew_ps = {np.ptp(arrival) * 1e12:.3f}")
    print(f"q_delay_ps = {q_delays.max() * 1e12:.1f}")
    print(f"stop_out_delay_ps = {scalars['stop_out'] * 1e12:.1f}")
    print(f"line_input_ps = {line_in[0] * 1e12:.1f}")
    print(f"unswitched_ps = {unswitched[0] * 1e12:.1f}")
    print(f"lsb_falling_start_ps = {linearity.lsb(fall - arrival - offset) * 1e12:.3f}")
    print("model INL by transition, LSB: " + " ".join(f"{value:.3f}" for value in inl))


if __name__ == "__main__":
    main()
