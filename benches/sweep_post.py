#!/usr/bin/env python3
"""Sweep figures from the probes and q bits that sweep.sp leaves in its run folder.

Every conversion j is probed on its own: its start and stop pin edges, each tap buffer's
crossing and each SAFF's clock arrival. LSB and INL come from the transitions averaged over
the conversions; each conversion's code is checked against its own transitions.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tdcmeas import linearity, probes, sweep  # noqa: E402

GUARD = 3e-12


def main(folder):
    _, indexed = probes.read_probes(folder / "run.log")
    steps = sorted(indexed.get("skew", {}))
    if not steps or steps != list(range(len(steps))):
        raise linearity.MeasurementError("sweep steps missing or out of order")
    skews = list(probes.series(indexed, "skew", steps))
    samples = probes.series(indexed, "sample", steps)
    table = probes.conversion_transitions(indexed, len(steps))
    rows = probes.read_bits(folder / "q_bits.txt", samples)
    codes = [sweep.thermometer_code(bits)[0] for bits in rows]

    transitions = table.mean(axis=0)
    step = linearity.lsb(transitions)
    delay = sweep.sampling_delay(skews, codes, table, step)
    errors = sweep.order_errors(skews, rows, table - delay, GUARD)
    each = np.array([linearity.lsb(row) for row in table])

    print(f"lsb_ps = {step * 1e12:.3f}")
    print(f"lsb_first_ps = {each[0] * 1e12:.3f}")
    print(f"lsb_conversion_spread_ps = {(each.max() - each.min()) * 1e12:.3f}")
    print(f"inl_lsb = {abs(linearity.worst(linearity.endpoint_inl(transitions))):.4f}")
    print(f"dnl_lsb = {abs(linearity.worst(linearity.dnl(transitions))):.4f}")
    print(f"sampling_delay_ps = {delay * 1e12:.2f}")
    print(f"first_transition_lsb = {(transitions[0] - delay) / step:.3f}")
    print(f"span_codes = {sweep.span(codes)}")
    print(f"order_errors = {sum(errors)}")
    print("codes: " + " ".join(str(code) for code in codes))


if __name__ == "__main__":
    main(Path(os.environ.get("SIGNOFF_DIR", ".")))
