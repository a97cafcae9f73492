#!/usr/bin/env python3
"""Sweep figures from the probes and q bits that sweep.sp leaves in its run folder.

Every conversion j is probed on its own: its start and stop pin edges, each tap buffer's
crossing, each SAFF's clock arrival, and q 1.0 ns after stop. Each code is checked against the
transitions of its own conversion, and the bits bound how much later odd SAFFs sample than even
ones. LSB and INL come from the conversions at accurate settings that follow the sweep. With
--lsb-only the deck has no accurate part, and its LSB comes from the conversions after the first
after idle, whose edge runs slow. With --fine-only only the figures of the accurate part are
printed, for the time-step check of that part.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tdcmeas import linearity, probes, sweep  # noqa: E402

GUARD = 3e-12


def conversions(indexed, tag=""):
    steps = sorted(indexed.get("skew" + tag, {}))
    if not steps or steps != list(range(len(steps))):
        raise linearity.MeasurementError(f"conversions of skew{tag} missing or out of order")
    return steps


def transition_table(indexed, tag=""):
    return probes.conversion_transitions(indexed, len(conversions(indexed, tag)), tag)


def main(folder, lsb_only, fine_only):
    _, indexed = probes.read_probes(folder / "run.log")
    table = transition_table(indexed)
    if lsb_only:
        if len(table) < 2:
            raise linearity.MeasurementError("the LSB needs a conversion after the first")
        print(f"lsb_ps = {linearity.lsb(table[1:].mean(axis=0)) * 1e12:.3f}")
        print(f"lsb_first_ps = {linearity.lsb(table[0]) * 1e12:.3f}")
        return

    fine = transition_table(indexed, "_fine")
    accurate = fine.mean(axis=0)
    print(f"lsb_ps = {linearity.lsb(accurate) * 1e12:.3f}")
    if len(fine) > 1:
        print(f"lsb_fine_spread_ps = {np.ptp([linearity.lsb(row) for row in fine]) * 1e12:.3f}")
    print(f"lsb_first_ps = {linearity.lsb(table[0]) * 1e12:.3f}")
    print(f"inl_lsb = {abs(linearity.worst(linearity.endpoint_inl(accurate))):.4f}")
    print(f"dnl_lsb = {abs(linearity.worst(linearity.dnl(accurate))):.4f}")
    if fine_only:
        return

    steps = conversions(indexed)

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

    print(f"lsb_codes_ps = {step * 1e12:.3f}")
    print(f"lsb_conversion_spread_ps = {(each.max() - each.min()) * 1e12:.3f}")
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
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--lsb-only", action="store_true", help="no accurate part, LSB only")
    mode.add_argument("--fine-only", action="store_true", help="figures of the accurate part only")
    arguments = parser.parse_args()
    main(Path(os.environ.get("SIGNOFF_DIR", ".")), arguments.lsb_only, arguments.fine_only)
