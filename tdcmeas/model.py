"""The model's parameter file, its code transitions from the staircase that its bench writes, and
its transitions with the class forced against a forced-class sweep of the whole circuit."""

import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import icarus, linearity, probes
from .linearity import MeasurementError
from .probes import TAPS

# Cell delay on 2 and on 4 legs over that on 3, from the extracted sweeps of a clean-clone CI:
# fast detected (2 legs) 35.933 ps over forced typical 25.307 ps, slow detected (4 legs)
# 47.233 ps over forced typical 60.623 ps. They matter only when the model's class is overridden.
LEG_RATIO_2 = 1.420
LEG_RATIO_4 = 0.779
COLUMNS = ("rise_ps", "fall_ps", "first_rise_ps", "arrival_ps", "offset_ps")
# the part of each delay column that no leg switches, in the columns' order
UNSWITCHED = ("unswitched_rise_ps", "unswitched_fall_ps", "unswitched_first_rise_ps")
SCALARS = ("class", "leg_ratio_2", "leg_ratio_4", "stop_out_ps", "q_delay_ps") + UNSWITCHED
ROOT = Path(__file__).resolve().parents[1]
# first transition of the model with the class forced, against the forced-class sweep
FORCED_FIRST_LIMIT_LSB = 0.1
# the forced class's staircase, wide enough for a slow die on 3 legs (about 61 ps a code)
FORCED_SKEWS_PS = (-200.0, 2500.0)


def write_parameters(path, source, corner_class, stop_out_ps, q_delay_ps, taps, unswitched_ps):
    """The file that tdc_model reads: the class, the leg ratios, the stop_out and q delays, the
    unswitched part of the rise, fall and first-rise delays, and a line a tap with the five
    columns of taps (rise, fall, first rise, arrival, offset) in picoseconds. Columns that are
    not 31 finite values, a garbled class or delay, or an unswitched part that is not positive
    and short of its column's tap 1 fail."""
    table = np.asarray(taps, dtype=float)
    if table.shape != (len(COLUMNS), TAPS) or not np.all(np.isfinite(table)):
        raise MeasurementError(f"model parameters need {len(COLUMNS)} columns of {TAPS} finite delays")
    if corner_class not in (0, 1, 2) or not (stop_out_ps > 0 and q_delay_ps > 0):
        raise MeasurementError("model class, stop_out delay or q delay garbled")
    held = np.asarray(unswitched_ps, dtype=float)
    if held.shape != (len(UNSWITCHED),) or not np.all(np.isfinite(held)):
        raise MeasurementError(f"model parameters need {len(UNSWITCHED)} finite unswitched delays")
    if not np.all((held > 0) & (held < table[:len(UNSWITCHED), 0])):
        raise MeasurementError("an unswitched delay is not positive or not short of its tap 1 delay")
    lines = [
        f"# anktdc model parameters, written by {source}",
        f"class {corner_class}",
        f"leg_ratio_2 {LEG_RATIO_2:.3f}",
        f"leg_ratio_4 {LEG_RATIO_4:.3f}",
        f"stop_out_ps {stop_out_ps:.3f}",
        f"q_delay_ps {q_delay_ps:.3f}",
        "# start pin to the line's input, plus the mean tap buffer delay",
        *[f"{key} {value:.3f}" for key, value in zip(UNSWITCHED, held)],
        "# k " + " ".join(COLUMNS),
    ]
    lines += [f"tap {k + 1} " + " ".join(f"{value:.3f}" for value in table[:, k]) for k in range(TAPS)]
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")


def read_parameters(path):
    """The scalars by key and the tap table (columns by COLUMNS, ps) of a parameter file. A key
    that is unknown, missing or given twice, or a tap that is missing, repeated or short of a
    column, fails."""
    scalars, rows = {}, {}
    try:
        handle = open(path, encoding="utf-8")
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            try:
                if fields[0] == "tap" and len(fields) == 2 + len(COLUMNS):
                    tap = int(fields[1])
                    if tap in rows or not 1 <= tap <= TAPS:
                        raise ValueError
                    rows[tap] = [float(value) for value in fields[2:]]
                elif fields[0] in SCALARS and len(fields) == 2 and fields[0] not in scalars:
                    scalars[fields[0]] = float(fields[1])
                else:
                    raise ValueError
            except ValueError:
                raise MeasurementError(f"{path} line {number} is garbled: {line.strip()!r}") from None
    missing = [key for key in SCALARS if key not in scalars]
    if missing or sorted(rows) != list(range(1, TAPS + 1)):
        raise MeasurementError(f"{path} lacks {missing or 'a tap line'}")
    return scalars, np.array([rows[k] for k in range(1, TAPS + 1)]).T


def unswitched_delay(line_input, taps, cells):
    """Delay from the start pin that no leg switches: to the line's input, plus the mean tap
    buffer delay from each cell output's mid-supply crossing (cells) to its t/c crossing (taps),
    all timed from the same start edge. A line input that is not positive or not ahead of cell 0's
    output, or a tap that crosses before its cell, fails."""
    entry = float(line_input)
    crossings = np.asarray(taps, dtype=float)
    outputs = np.asarray(cells, dtype=float)
    if crossings.shape != (TAPS,) or outputs.shape != (TAPS,):
        raise MeasurementError(f"need {TAPS} tap and {TAPS} cell output times")
    if not (np.isfinite(entry) and np.all(np.isfinite(crossings)) and np.all(np.isfinite(outputs))):
        raise MeasurementError("a line input, tap or cell output time is missing or not finite")
    if not 0 < entry < outputs[0]:
        raise MeasurementError("the line's input does not switch between the start pin and cell 1's output")
    buffers = crossings - outputs
    if np.any(buffers <= 0):
        raise MeasurementError(f"tap {int(np.argmin(buffers)) + 1} crosses before its cell output")
    return entry + float(np.mean(buffers))


def forced_circuit_transitions(indexed):
    """Transitions of a forced-class sweep as its probes give them (tap crossing less SAFF clock
    arrival, no sampling delay), averaged over the conversions after the first after idle."""
    conversions = sorted(indexed.get("skew", {}))
    if len(conversions) < 2 or conversions != list(range(len(conversions))):
        raise MeasurementError("the forced sweep needs a conversion after the first, numbered from 0")
    return probes.conversion_transitions(indexed, len(conversions))[1:].mean(axis=0)


def forced_first_error(model_transitions, circuit_transitions, sampling_delay):
    """First transition of the model less the circuit's, in the circuit's LSB. The model's
    transitions include the SAFF sampling delay and the circuit's probed ones do not."""
    model_times = np.asarray(model_transitions, dtype=float)
    circuit_times = np.asarray(circuit_transitions, dtype=float)
    if model_times.shape != (TAPS,) or circuit_times.shape != (TAPS,) or not np.isfinite(sampling_delay):
        raise MeasurementError(f"need {TAPS} model and {TAPS} circuit transitions and a sampling delay")
    return float((model_times[0] + sampling_delay - circuit_times[0]) / linearity.lsb(circuit_times))


def run_staircase(folder, parameters, first_ps, last_ps, step_ps, ovr_code=None):
    """The model's staircase in Icarus, the class forced to ovr_code (as cls codes it) when
    given; returns skews (s) and codes."""
    folder = Path(folder)
    sources = [ROOT / "model" / "tdc_model.sv", ROOT / "benches" / "model_tb.sv"]
    steps = folder / "staircase.txt"
    program = icarus.compile_bench(folder, "model_tb", sources)
    arguments = [f"tdc_params={Path(parameters).resolve()}", f"first={first_ps}", f"last={last_ps}",
                 f"step={step_ps}", f"out={steps.resolve()}"]
    if ovr_code is not None:
        arguments.append(f"ovr_code={ovr_code}")
    lines = icarus.run_bench(folder, "model_tb", program, arguments)
    if not any(line.startswith("steps ") and " bubbles 0 " in line for line in lines):
        raise MeasurementError(f"the model read a bubble or printed no summary; see {folder / 'model_tb.log'}")
    return read_staircase(steps)


def compare_forced(model_run, forced_run, folder, step_ps=0.1):
    """Figures of the model with the class forced as in forced_run, on the parameter file of
    model_run, against that run's probed transitions."""
    scalars, table = read_parameters(Path(model_run) / "model_params.txt")
    deck = Path(forced_run) / "run.sp"
    if probes.spice_parameter(deck, "force") != 1:
        raise MeasurementError(f"{deck} does not force the class")
    ovr_code = int(probes.spice_parameter(deck, "ovr_code"))
    if ovr_code not in (0, 2, 3):
        raise MeasurementError(f"{deck} forces class code {ovr_code}, which is not a class")
    _, indexed = probes.read_probes(Path(forced_run) / "run.log")
    circuit = forced_circuit_transitions(indexed)
    skews, codes = run_staircase(folder, Path(model_run) / "model_params.txt", *FORCED_SKEWS_PS, step_ps, ovr_code)
    model = staircase_transitions(skews, codes, step_ps * 1e-12)
    sampling = table[COLUMNS.index("offset_ps"), 0] * 1e-12
    return {
        "forced_first_error_lsb": forced_first_error(model, circuit, sampling),
        "forced_lsb_model_ps": linearity.lsb(model) * 1e12,
        "forced_lsb_circuit_ps": linearity.lsb(circuit) * 1e12,
        "forced_worst_error_lsb": linearity.worst(model + sampling - circuit) / linearity.lsb(circuit),
        "file_class": int(scalars["class"]),
        "forced_code": ovr_code,
    }


def read_staircase(path):
    """Skews in seconds and codes from a file of `skew_ps code` lines, one a step. Any other
    line fails, a blank one too."""
    skews, codes = [], []
    try:
        handle = open(path, encoding="utf-8")
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            try:
                if len(fields) != 2:
                    raise ValueError
                skew, code = float(fields[0]), int(fields[1])
            except ValueError:
                raise MeasurementError(f"{path} line {number} is not `skew_ps code`: {line.strip()!r}") from None
            if not np.isfinite(skew):
                raise MeasurementError(f"{path} line {number} has a non-finite skew")
            skews.append(skew * 1e-12)
            codes.append(code)
    if len(skews) < 2:
        raise MeasurementError(f"{path} holds fewer than two steps")
    return np.array(skews), np.array(codes, dtype=int)


def staircase_transitions(skews, codes, max_step=None, top=TAPS):
    """Skew at which the code first reaches k, for k = 1 to top.

    The skews must increase, by at most max_step when it is given, and the code must start at
    0, end at top and rise one code at a time: a code that falls back (a bubble) or skips one
    (a missing code) fails.
    """
    steps = np.asarray(skews, dtype=float)
    found = np.asarray(codes)
    if steps.ndim != 1 or steps.shape != found.shape or steps.size < 2:
        raise MeasurementError("staircase skews and codes do not pair up")
    if not np.all(np.isfinite(steps)) or not np.all(np.diff(steps) > 0):
        raise MeasurementError("staircase skews must be finite and increase")
    if max_step is not None and np.max(np.diff(steps)) > max_step * (1 + 1e-6):
        raise MeasurementError(f"a staircase step exceeds {max_step * 1e12:g} ps")
    if not np.issubdtype(found.dtype, np.integer):
        raise MeasurementError("staircase codes must be integers")
    if found[0] != 0 or found[-1] != top:
        raise MeasurementError(f"the staircase runs from code {found[0]} to {found[-1]}, not 0 to {top}")
    rises = np.diff(found)
    if np.any(rises < 0):
        at = steps[1:][rises < 0][0]
        raise MeasurementError(f"the code falls at {at * 1e12:.1f} ps (a bubble)")
    if np.any(rises > 1):
        at = steps[1:][rises > 1][0]
        raise MeasurementError(f"the code skips one at {at * 1e12:.1f} ps (a missing code)")
    return steps[1:][rises == 1]


def main():
    parser = argparse.ArgumentParser(description="the model with the class forced against a forced-class sweep")
    parser.add_argument("model_run", help="run folder of the model bench, holding model_params.txt")
    parser.add_argument("forced_run", help="run folder of sweep_forced at the same corner, holding run.sp and run.log")
    parser.add_argument("--step-ps", type=float, default=0.1)
    arguments = parser.parse_args()
    with tempfile.TemporaryDirectory() as folder:
        try:
            figures = compare_forced(arguments.model_run, arguments.forced_run, folder, arguments.step_ps)
        except MeasurementError as error:
            sys.exit(f"no comparison: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if abs(figures["forced_first_error_lsb"]) > FORCED_FIRST_LIMIT_LSB:
        sys.exit(f"the forced first transition is {figures['forced_first_error_lsb']:+.3f} LSB off, "
                 f"over {FORCED_FIRST_LIMIT_LSB} LSB")


if __name__ == "__main__":
    main()
