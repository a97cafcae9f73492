#!/usr/bin/env python3
"""Sweep figures from the probes and q bits that sweep.sp leaves in its run folder.

Every conversion j is probed on its own: its start and stop pin edges, each tap buffer's
crossing, each SAFF's clock arrival, and q 1.0 ns after stop. LSB and INL come from the
transitions averaged over the conversions; each conversion's code is checked against its own
transitions. The bits also bound how much later odd SAFFs sample than even ones. With --forced
only the LSB is printed, from every conversion but the first after idle, whose edge runs slow.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tdcmeas import linearity, probes, sweep  # noqa: E402

GUARD = 3e-12


def main(folder, forced):
    _, indexed = probes.read_probes(folder / "run.log")
    steps = sorted(indexed.get("skew", {}))
    if not steps or steps != list(range(len(steps))):
        raise linearity.MeasurementError("sweep steps missing or out of order")
    table = probes.conversion_transitions(indexed, len(steps))

    if forced:
        if len(steps) < 2:
            raise linearity.MeasurementError("the forced run needs a conversion after the first")
        print(f"lsb_ps = {linearity.lsb(table[1:].mean(axis=0)) * 1e12:.3f}")
        print(f"lsb_first_ps = {linearity.lsb(table[0]) * 1e12:.3f}")
        return

    skews = list(probes.series(indexed, "skew", steps))
    samples = probes.series(indexed, "sample", steps)
    rows, high = probes.read_bits(folder / "q_bits.txt", samples)
    codes = [sweep.thermometer_code(bits)[0] for bits in rows]
    levels = [probes.series(indexed, "valid", [(j, bit) for bit in range(probes.TAPS)]) for j in steps]

    transitions = table.mean(axis=0)
    step = linearity.lsb(transitions)
    delay = sweep.sampling_delay(skews, codes, table, step)
    late = sweep.late_conversions(levels, rows, high)
    errors = sweep.order_errors(skews, rows, table - delay, GUARD, late == 1)
    step_low, step_high = sweep.parity_step(*sweep.sampling_bounds(skews, rows, table))
    each = np.array([linearity.lsb(row) for row in table])

    print(f"lsb_ps = {step * 1e12:.3f}")
    print(f"lsb_first_ps = {each[0] * 1e12:.3f}")
    print(f"lsb_conversion_spread_ps = {(each.max() - each.min()) * 1e12:.3f}")
    print(f"inl_lsb = {abs(linearity.worst(linearity.endpoint_inl(transitions))):.4f}")
    print(f"dnl_lsb = {abs(linearity.worst(linearity.dnl(transitions))):.4f}")
    print(f"sampling_delay_ps = {delay * 1e12:.2f}")
    print(f"odd_even_delay_min_ps = {step_low * 1e12:.2f}")
    print(f"odd_even_delay_max_ps = {step_high * 1e12:.2f}")
    print(f"first_transition_lsb = {(transitions[0] - delay) / step:.3f}")
    print(f"span_codes = {sweep.span(codes)}")
    print(f"order_errors = {sum(errors)}")
    print(f"q_late_conversions = {int(np.sum(late == 2))}")
    print(f"q_late_at_transition = {int(np.sum(late == 1))}")
    print("codes: " + " ".join(str(code) for code in codes))


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--forced", action="store_true", help="LSB only, first conversion left out")
    arguments = parser.parse_args()
    main(Path(os.environ.get("SIGNOFF_DIR", ".")), arguments.forced)
