#!/usr/bin/env python3
"""Sampler column alone: stop arrival at the SAFF clocks, each slot's time offset and input load."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from dnl import Staircase  # noqa: E402
from tdcmeas import probes  # noqa: E402
from tdcmeas.linearity import MeasurementError  # noqa: E402

TAPS = probes.TAPS
# Input ramp of the tap output copies, the line's own at each corner from the dnl bench's
# transitions deck with no mismatch (extracted line and sampler).
INPUT_RAMP = {"typical": 46.2e-12, "slow": 67.8e-12, "fast": 35.5e-12}
# Without mismatch every slot should turn over near the same lead, so a fine staircase around it
# resolves a systematic offset to a quarter of a picosecond. The first edge reaches the leaves
# about 1 ps later than the ones after it, so it takes a step far below the fine ones.
LEADS = np.r_[-30e-12, np.arange(-6e-12, 6e-12 + 1e-15, 0.5e-12)]
# The line's wiring on t and c, to ground and between the two, the same at every tap of its
# extraction. The line is not in this configuration, and its load sets the tap outputs' delay.
LINE_WIRING = [(1.501e-15, 1.453e-15, 0.213e-15)] * TAPS
LEAF = np.arange(TAPS) // 4


def input_load(netlist):
    """Drawn wiring on inp (t) and inn (c) of SAFF 1 and SAFF 2, in farads."""
    capacitors = probes.cell_capacitors(netlist, "tdc_sampler")
    return {net: probes.wire_capacitance(capacitors, net) for net in ("t1", "c1", "t2", "c2")}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    if corner not in INPUT_RAMP:
        sys.exit(f"the input ramp is known for {sorted(INPUT_RAMP)} only, not {corner}")

    try:
        load = input_load(netlist)
    except (OSError, MeasurementError) as error:
        sys.exit(f"cannot read the sampler's wiring: {error}")
    staircase = Staircase(folder, header, netlist, corner, vdd, INPUT_RAMP[corner], LINE_WIRING, LEADS, loads=True)
    arrival = staircase.arrivals[LEAF]
    offset = staircase.thresholds - np.mean(staircase.thresholds)

    print(f"stop_arrival_ps = {np.mean(arrival) * 1e12:.2f}")
    print(f"stop_spread_ps = {np.ptp(arrival) * 1e12:.3f}")
    print(f"offset_spread_ps = {np.ptp(offset) * 1e12:.3f}")
    print(f"offset_worst_ps = {np.max(np.abs(offset)) * 1e12:.3f}")
    print(f"offset_odd_even_ps = {(np.mean(offset[0::2]) - np.mean(offset[1::2])) * 1e12:.3f}")
    for net, value in load.items():
        print(f"wiring_{net}_ff = {value * 1e15:.3f}")
    print(f"input_load_mismatch_ff = {max(abs(load['t1'] - load['c1']), abs(load['t2'] - load['c2'])) * 1e15:.3f}")
    print("arrival by leaf, ps: " + " ".join(f"{value * 1e12:.2f}" for value in staircase.arrivals))
    print("offset by slot, ps: " + " ".join(f"{value * 1e12:.2f}" for value in offset))
    print(*staircase.figures(), sep="\n")


if __name__ == "__main__":
    main()
