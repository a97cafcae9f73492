#!/usr/bin/env python3
"""Sweep figures from the probes and q bits that sweep.sp leaves in its run folder."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tdcmeas import linearity, probes, sweep  # noqa: E402

GUARD = 3e-12


def main(folder):
    scalars, indexed = probes.read_probes(folder / "run.log")
    transitions = probes.transition_times(scalars, indexed)
    steps = sorted(indexed.get("skew", {}))
    if not steps or steps != list(range(len(steps))):
        raise linearity.MeasurementError("sweep steps missing or out of order")
    skews = list(probes.series(indexed, "skew", steps))
    samples = probes.series(indexed, "sample", steps)
    rows = probes.read_bits(folder / "q_bits.txt", samples)
    codes = [sweep.thermometer_code(bits)[0] for bits in rows]
    errors = sweep.order_errors(skews, rows, transitions, GUARD)
    step = linearity.lsb(transitions)

    print(f"lsb_ps = {step * 1e12:.3f}")
    print(f"inl_lsb = {abs(linearity.worst(linearity.endpoint_inl(transitions))):.4f}")
    print(f"dnl_lsb = {abs(linearity.worst(linearity.dnl(transitions))):.4f}")
    print(f"first_transition_lsb = {transitions[0] / step:.3f}")
    print(f"span_codes = {sweep.span(codes)}")
    print(f"order_errors = {sum(errors)}")
    print("codes: " + " ".join(str(code) for code in codes))


if __name__ == "__main__":
    main(Path(os.environ.get("SIGNOFF_DIR", ".")))
