#!/usr/bin/env python3
"""Engine reset in Icarus: output bits left unknown after reset, and ten events counted after it,
for each way of driving rst_n low that the datasheet allows and for rst_n low from time zero."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tdcmeas import histogram, icarus  # noqa: E402
from tdcmeas.linearity import MeasurementError  # noqa: E402

# rst_n falling from 1 or from X, or low from time zero with a stop pulse during reset
DRIVEN = ("falling", "from_unknown", "stop_pulse")
# low from time zero with no edge, which RTL simulation cannot reset
UNDRIVEN = "no_edge"
EVENTS = 10
CODE = 7


def read_case(lines, case):
    """Unknown output bits, code and sdo read-out that the bench printed for one case."""
    found = {}
    for line in lines:
        fields = line.split()
        if len(fields) == 3 and fields[0] in ("unknown", "code", "readout") and fields[1] == case:
            if fields[0] in found:
                sys.exit(f"the reset bench printed {fields[0]} twice for {case}")
            found[fields[0]] = fields[2]
    if len(found) != 3:
        sys.exit(f"the reset bench printed {sorted(found)} for {case}, not unknown, code and readout")
    try:
        unknown = int(found["unknown"])
    except ValueError:
        sys.exit(f"unreadable unknown count for {case}: {found['unknown']}")
    return unknown, found["code"], found["readout"]


def counted(code, bits):
    """Events in bin CODE, and events that went anywhere else or a wrong code, from one case."""
    expected = np.zeros(histogram.BINS, dtype=np.int64)
    expected[CODE] = EVENTS
    try:
        bins, reject = histogram.decode(bits)
    except MeasurementError:
        return 0, 1
    misplaced = int(np.sum(np.abs(np.delete(bins, CODE)))) + reject + int(code != str(CODE))
    return int(bins[CODE]), misplaced


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    program = icarus.compile_bench(folder, "reset", [ROOT / "benches" / "reset_tb.sv", ROOT / "rtl" / "tdc_cde.sv"])

    unknown_outputs, missed = 0, 0
    for case in DRIVEN + (UNDRIVEN,):
        lines = icarus.run_bench(folder, f"reset_{case}", program, [f"case={case}"])
        unknown, code, bits = read_case(lines, case)
        events, misplaced = counted(code, bits)
        print(f"events_counted_{case} = {events}")
        if case == UNDRIVEN:
            print(f"unknown_outputs_{case} = {unknown}")
            continue
        unknown_outputs += unknown
        missed += EVENTS - events + misplaced

    print(f"events_missed = {missed}")
    print(f"unknown_outputs = {unknown_outputs}")
    if missed:
        sys.exit(f"{missed} events miscounted after a reset driven as the datasheet says")


if __name__ == "__main__":
    main()
