#!/usr/bin/env python3
"""DNL of one mismatch draw: transitions probed on the macro, SAFF timing offsets from a staircase.

Two short ngspice runs a sample, both on the sample's seed:
- transitions.sp: the converter with its class forced, one start edge and, after the edge
  has left tap 31, one stop edge. Each tap buffer's true/complement crossing, its
  differential slope there, and each SAFF's stop-tree clock arrival are probed.
- offsets.sp: a second sampler column, clocked through its own input buffer and tree from a kit
  driver, one edge a step. Each SAFF's inputs come from its own copy of the tap buffer's output
  inverters, loaded with the line's wiring, whose inputs swap in each step at the tap slope and
  a little earlier than in the step before; q is read late in each step. Each step's lead is
  measured at the SAFF's own pins against its own leaf clock, and the lead at which a SAFF turns
  to 1 is its timing offset, which moves its transition.

The offsets come from a second column because the macro's own SAFFs cannot be stepped without
disturbing the taps. Its devices are drawn independently of the macro's in either case, so
the sample's DNL has the same statistics as one die's.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tdcmeas import linearity, offsets, probes, spice  # noqa: E402

TAPS = probes.TAPS
PERIOD = 0.7e-9  # a step a clock period; the SAFF decides within its 330 ps of clock high
FIRST_EDGE = 1e-9
# Time from a leaf clock's mid-point to the input crossing at which a SAFF of this bench turns
# over, with no mismatch, and the delay of the tap output copies from their input's mid-point
# to the crossing at their outputs, both read from this bench's nominal offsets deck on the
# extracted sampler column: the staircase is centred on them.
SAMPLING_DELAY = {"typical": 49.7e-12, "slow": 74.0e-12, "fast": 34.1e-12}
TAP_OUTPUT_DELAY = {"typical": 30.6e-12, "slow": 49.0e-12, "fast": 21.0e-12}
# Leaf clock mid-point after the stop source's, through the kit driver and the column's own input
# buffer and tree, with no mismatch, from the same deck. The staircase is timed from it, not from
# the macro's leaves: the two columns draw their mismatch apart, so the macro's arrival says
# nothing of the copy's and only adds its own spread. Edges after the first come about 2 ps sooner
# than the first, since the 350 ps low phase leaves the tree and SAFFs short of settled. These
# figures are for those later edges.
LEAF_DELAY = {"typical": 324.0e-12, "slow": 511.1e-12, "fast": 223.2e-12}
# How far ahead of the sampling instant the inputs cross: 2 ps a step (0.04 LSB at slow) from
# -10 ps to +14 ps, where the mismatch moves the thresholds, coarser beyond. A static staircase at
# mid-supply was tried first: at slow some SAFFs did not decide within a clock phase, and about
# one SAFF a sample read the same from -85 mV to +115 mV.
FINE_LEADS, FINE_STEP = (-10e-12, 14e-12), 2e-12
LEADS = np.r_[-40e-12, -18e-12, np.arange(FINE_LEADS[0], FINE_LEADS[1] + 1e-15, FINE_STEP), 20e-12, 40e-12]
SAMPLE_AT = 0.9  # q read 0.9 period after each rising leaf clock
WINDOW = 0.15  # each step's input crossing is searched from this share of a period before its leaf clock
SLOPE_SPAN = 2e-12
LIMIT_LSB = offsets.LIMIT_LSB
PARENTS = ["tdc_converter"]
CLASS_CODE = {"0": (0, 0), "1": (1, 0), "2": (1, 1)}
TAP_BUFFER = ROOT / "cells" / "tdc_tap_buffer.spice"
TAP_OUTPUTS = ("XMN2", "XMP2", "XMN4", "XMP4")
TAP_OUTPUT_PORTS = ("x", "y", "t", "c", "vdd", "vss")


def input_swaps(ramp, delay, rising, clock=FIRST_EDGE, leads=LEADS):
    """PWL of one input: in step i it swaps across ramp seconds, crossing mid-supply at
    delay - leads[i] after the step's clock edge (the first at clock), and swaps back while the
    clock is low."""
    low, high = ("0", "{vdd}") if rising else ("{vdd}", "0")
    points = [(0.0, low)]
    for index, lead in enumerate(leads):
        edge = clock + index * PERIOD
        cross = edge + delay - lead
        back = edge + 0.6 * PERIOD
        points += [(cross - ramp / 2, low), (cross + ramp / 2, high), (back, high), (back + 100e-12, low)]
    return " ".join(f"{time:.5e} {value}" for time, value in points)


def tap_output_cell():
    """Subcircuit of the tap buffer's two output inverters, copied from the cell file so that a
    change of their sizes follows."""
    found = {}
    for line in TAP_BUFFER.read_text().splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0] in TAP_OUTPUTS:
            found[fields[0]] = fields
    missing = [name for name in TAP_OUTPUTS if name not in found]
    if missing:
        sys.exit(f"{TAP_BUFFER} has no {', '.join(missing)}")
    for name, fields in found.items():
        if len(fields) < 6 or not set(fields[1:5]) <= set(TAP_OUTPUT_PORTS):
            sys.exit(f"{name} in {TAP_BUFFER} is not an output inverter device on {TAP_OUTPUT_PORTS}")
    return [
        f".subckt dnl_tap_output {' '.join(TAP_OUTPUT_PORTS)}",
        *[" ".join(found[name]) for name in TAP_OUTPUTS],
        ".ends dnl_tap_output",
    ]


def tap_wiring(netlist):
    """Capacitance of the line's wiring on t and c of each tap to ground and between the two,
    from the netlist that signoff simulates (none on the schematic)."""
    wiring = []
    try:
        line = probes.cell_capacitors(netlist, "tdc_delay_line")
    except (OSError, linearity.MeasurementError) as error:
        sys.exit(f"cannot read the line's wiring: {error}")
    for k in range(1, TAPS + 1):
        coupling = probes.wire_capacitance(line, f"t{k}", f"c{k}")
        true = probes.wire_capacitance(line, f"t{k}") - coupling
        complement = probes.wire_capacitance(line, f"c{k}") - coupling
        wiring.append((true, complement, coupling))
    return wiring


def slope_lines(true, complement, at, indent):
    """Control lines that leave in slope the t/c differential slope over SLOPE_SPAN around at."""
    lines = [
        f"let difference = v({true}) - v({complement})",
        f"let before = {at} - {SLOPE_SPAN / 2:.3e}",
        f"let after = {at} + {SLOPE_SPAN / 2:.3e}",
        "meas tran v_before find difference at=$&before",
        "meas tran v_after find difference at=$&after",
        f"let slope = abs(v_after - v_before) / {SLOPE_SPAN:.3e}",
    ]
    return [indent + line for line in lines]


def preamble(title, header, netlist, parents=()):
    """Title, the sample's models and cells, the supplies and the mid-supply reference."""
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        *[f".include {ROOT / 'cells' / (name + '.spice')}" for name in parents],
        "Vdd vdd 0 {vdd}",
        "Vddd vddd 0 {vdd}",
        "Bhalf half 0 V={vdd/2}",
        "",
    ]


def transitions_deck(header, netlist, ovr1, ovr0):
    lines = [
        *preamble("anktdc dnl sample, transitions of the macro", header, netlist, PARENTS),
        "* converter with its class forced through the sequencer held in reset, one conversion",
        "* The idle detector line is left out. The stop comes after the start edge has left tap 31",
        "* at every corner; the probes time each tap and each SAFF clock on their own, so the code",
        "* itself is not used.",
        "Vstart start_src 0 pwl(0 0 0.1n 0 0.15n {vdd})",
        "Vstop stop_src 0 pwl(0 0 2.15n 0 2.2n {vdd})",
        "Xdrv_start start_pin start_src vddd 0 sg13g2_buf_4",
        "Xdrv_stop stop_pin stop_src vddd 0 sg13g2_buf_4",
        f"Vovr1 ovr1 0 {{{ovr1} * vdd}}",
        f"Vovr0 ovr0 0 {{{ovr0} * vdd}}",
        "Xsequencer 0 0 0 0 vdd ovr1 ovr0 launch pre_b cls1 cls0 en3 en3_b en4 en4_b vdd 0 tdc_sequencer",
        "Xconv start_pin stop_pin en3 en3_b en4 en4_b",
        "+ " + " ".join(f"q{k}" for k in range(TAPS)),
        "+ stop_out vdd 0 tdc_converter",
        "",
        "* The operating point fails direct Newton and both gmin stepping methods; source stepping",
        "* finds it, so it starts there: the same point in a few per cent of the iterations.",
        "* Sparse, not KLU: with KLU, source stepping failed on a mismatch sample at slow, and KLU",
        "* after dynamic gmin stepping converged on every sample but took as long.",
        ".option method=trap reltol=1e-3 trtol=1 noopiter gminsteps=0 sparse",
        ".tran 10p 2.8n",
        ".control",
        "set num_threads=1",
        "save start_pin stop_pin half "
        + " ".join(f"xconv.t{k} xconv.c{k}" for k in range(1, TAPS + 1))
        + " " + " ".join(f"xconv.xsampler.ck{k}" for k in range(8)),
        "run",
        "let mid = v(half)[0]",
        "meas tran t_start when v(start_pin)=$&mid rise=1",
        "meas tran t_stop when v(stop_pin)=$&mid rise=1",
        'echo "probe on 0 $&t_start"',
        'echo "probe off 0 $&t_stop"',
        "let k = 1",
        f"while k < {TAPS + 1}",
        "  meas tran t_tap when v(xconv.t$&k)=v(xconv.c$&k) cross=1 from=$&t_start",
        *slope_lines("xconv.t$&k", "xconv.c$&k", "t_tap", "  "),
        "  let leaf = floor((k - 1) / 4)",
        "  meas tran t_clock when v(xconv.xsampler.ck$&leaf)=$&mid rise=1 from=$&t_stop",
        '  echo "probe tap 0 $&k $&t_tap"',
        '  echo "probe slope $&k $&slope"',
        '  echo "probe clock 0 $&k $&t_clock"',
        "  let k = k + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def offsets_deck(header, netlist, ramp, sampling, output_delay, clock, wiring, leads=LEADS, loads=False):
    """The staircase on a sampler column. wiring is the line's capacitance on t and c of each tap,
    or None where the line is not in the netlist; loads puts flip-flop inputs on q."""
    end = clock + len(leads) * PERIOD
    centre = int(np.argmin(np.abs(leads)))
    taps = []
    for k in range(1, TAPS + 1):
        # odd taps rise and even taps fall, as in the macro
        x, y = ("fall", "rise") if k % 2 else ("rise", "fall")
        taps.append(f"Xtap{k} {x} {y} t{k} c{k} vdd 0 dnl_tap_output")
        if wiring is not None:
            true, complement, coupling = wiring[k - 1]
            taps += [
                f"Cwt{k} t{k} 0 {true:.4e}",
                f"Cwc{k} c{k} 0 {complement:.4e}",
                f"Cwtc{k} t{k} c{k} {coupling:.4e}",
            ]
    lines = [
        *preamble("anktdc SAFF timing offsets on a staircase", header, netlist),
        *tap_output_cell(),
        "",
        "* stop edges through a kit driver into the column's input buffer and tree",
        f"Vstop stop_src 0 pulse(0 {{vdd}} {FIRST_EDGE - 20e-12:.4e} 40p 40p {PERIOD / 2 - 40e-12:.4e} {PERIOD:.4e})",
        "Xdrv_stop stop_pin stop_src vddd 0 sg13g2_buf_4",
        "Xsampler vdd 0 stop_pin stop_out",
        "+ 0 vdd " + " ".join(f"t{k} c{k}" for k in range(1, TAPS + 1)) + " 0 vdd",
        "+ " + " ".join(f"q{bit}" for bit in range(TAPS)),
        "+ tdc_sampler",
        "",
        *([
            "* q into the engine's flip-flop inputs",
            f".include {ROOT / 'benches' / 'flop_input.inc'}",
            *[f"Xload{bit} q{bit} vddd 0 flop_input" for bit in range(TAPS)],
            "",
        ] if loads else []),
        "* Every SAFF has its own tap output inverters, so its kickback meets their output",
        "* resistance and the line's wiring. Only the inverters' inputs are shared ideal sources.",
        f"Vrise rise 0 pwl({input_swaps(ramp, sampling - output_delay, True, clock, leads)})",
        f"Vfall fall 0 pwl({input_swaps(ramp, sampling - output_delay, False, clock, leads)})",
        *taps,
        "",
        "* Each latch starts at 0, as the first step leaves it. At slow, one that the operating point",
        "* had left at 1 was still flipping when its clock fell and read between levels.",
        ".ic " + " ".join(f"v(q{bit})=0" for bit in range(TAPS)),
        ".option method=trap reltol=1e-3 trtol=1 sparse",
        f".tran 10p {end:.4e}",
        ".control",
        "set num_threads=1",
        "save half stop_pin " + " ".join(f"xsampler.ck{leaf}" for leaf in range(8)) + " "
        + " ".join(f"t{k} c{k}" for k in range(1, TAPS + 1)) + " " + " ".join(f"q{bit}" for bit in range(TAPS)),
        "run",
        "let mid = v(half)[0]",
        "let low = 0.2 * mid",
        "let high = 1.8 * mid",
        f"meas tran t_stop when v(stop_pin)=$&mid rise=1",
        "let leaf = 0",
        "while leaf < 8",
        f"  meas tran t_leaf_rise trig v(xsampler.ck$&leaf) val=$&low rise=1 td={FIRST_EDGE - 100e-12:.4e}"
        f" targ v(xsampler.ck$&leaf) val=$&high rise=1 td={FIRST_EDGE - 100e-12:.4e}",
        "  meas tran t_arrival when v(xsampler.ck$&leaf)=$&mid rise=1",
        "  let arrival = t_arrival - t_stop",
        '  echo "probe leaf_rise $&leaf $&t_leaf_rise"',
        '  echo "probe arrival $&leaf $&arrival"',
        "  let leaf = leaf + 1",
        "end",
        "let k = 1",
        f"while k < {TAPS + 1}",
        "  let leaf = floor((k - 1) / 4)",
        "  let bit = k - 1",
        "  let i = 0",
        f"  while i < {len(leads)}",
        "    * A failed measure keeps its last value in a loop, so each starts from -1, which",
        "    * lands the lead far outside a period and fails the sample.",
        "    let t_leaf = -1",
        "    let t_cross = -1",
        f"    let edge = {FIRST_EDGE:.4e} + i * {PERIOD:.4e}",
        "    meas tran t_leaf when v(xsampler.ck$&leaf)=$&mid rise=1 from=$&edge",
        f"    let start = t_leaf - {WINDOW * PERIOD:.4e}",
        "    meas tran t_cross when v(t$&k)=v(c$&k) cross=1 from=$&start",
        f"    let lead = t_leaf + {sampling:.4e} - t_cross",
        f"    let at = t_leaf + {SAMPLE_AT} * {PERIOD:.4e}",
        "    meas tran q_at find v(q$&bit) at=$&at",
        '    echo "probe lead $&k $&i $&lead"',
        '    echo "probe cross $&k $&i $&t_cross"',
        '    echo "probe q $&k $&i $&q_at"',
        f"    if i eq {centre}",
        *slope_lines("t$&k", "c$&k", "t_cross", "      "),
        '      echo "probe slope $&k $&slope"',
        "    end",
        "    let i = i + 1",
        "  end",
        "  let k = k + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Staircase:
    """Thresholds of a sampler column on a staircase of leads, with the probes behind them."""

    def __init__(self, folder, header, netlist, corner, vdd, ramp, wiring, leads=LEADS, loads=False):
        if corner not in SAMPLING_DELAY:
            sys.exit(f"the staircase is centred for {sorted(SAMPLING_DELAY)} only, not {corner}")
        self.sampling, self.output_delay = SAMPLING_DELAY[corner], TAP_OUTPUT_DELAY[corner]
        self.clock = FIRST_EDGE + LEAF_DELAY[corner]
        self.leads = leads
        deck = offsets_deck(header, netlist, ramp, self.sampling, self.output_delay, self.clock, wiring, leads, loads)
        _, indexed = spice.run_deck(folder, "offsets", deck)
        q_levels, self.lead_levels, self.crossings = offsets.staircase_probes(indexed, len(leads))
        if np.any(np.abs(self.lead_levels) > PERIOD / 2):
            sys.exit("an input crossing or a leaf clock was not found in its step; see offsets.log")
        self.thresholds = offsets.measured_thresholds(q_levels, self.lead_levels, vdd)
        self.tap_ramp = 2 * vdd / float(np.mean(probes.series(indexed, "slope", range(1, TAPS + 1))))
        self.leaf_rise = probes.series(indexed, "leaf_rise", range(8))
        self.arrivals = probes.series(indexed, "arrival", range(8))

    def figures(self):
        scheduled_clocks = self.clock + np.arange(len(self.leads)) * PERIOD
        scheduled = scheduled_clocks + self.sampling - self.output_delay - self.leads
        leaf_clocks = self.lead_levels + self.crossings - self.sampling
        odd, even = self.thresholds[0::2], self.thresholds[1::2]
        return [
            f"tap_ramp_ps = {self.tap_ramp * 1e12:.2f}",
            f"tap_output_delay_ps = {float(np.mean(self.crossings - scheduled)) * 1e12:.2f}",
            f"clock_error_ps = {float(np.mean(leaf_clocks - scheduled_clocks)) * 1e12:.2f}",
            f"leaf_rise_ps = {float(np.mean(self.leaf_rise)) * 1e12:.2f}",
            f"offset_mean_ps = {np.mean(self.thresholds) * 1e12:.3f}",
            f"offset_sigma_ps = {np.std(self.thresholds) * 1e12:.3f}",
            f"offset_odd_mean_ps = {np.mean(odd) * 1e12:.3f}",
            f"offset_even_mean_ps = {np.mean(even) * 1e12:.3f}",
            f"offset_odd_spread_ps = {np.ptp(odd) * 1e12:.3f}",
            f"offset_even_spread_ps = {np.ptp(even) * 1e12:.3f}",
            "offsets by SAFF, ps: " + " ".join(f"{lead * 1e12:.2f}" for lead in self.thresholds),
        ]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    ovr1, ovr0 = CLASS_CODE[os.environ["SIGNOFF_EXPECTED_CLASS"]]
    vdd = float(os.environ["SIGNOFF_VDD"])

    _, indexed = spice.run_deck(folder, "transitions", transitions_deck(header, netlist, ovr1, ovr0))
    transitions = probes.conversion_transitions(indexed, 1)[0]
    slopes = probes.series(indexed, "slope", range(1, TAPS + 1))
    arrivals = probes.series(indexed, "clock", [(0, k) for k in range(1, TAPS + 1)])
    clock_delay = float(np.mean(arrivals)) - probes.series(indexed, "off", [0])[0]

    # both inputs swap across the full supply, so the differential slope is 2 vdd / ramp
    ramp = 2 * vdd / float(np.mean(slopes))
    wiring = tap_wiring(netlist)
    staircase = Staircase(folder, header, netlist, os.environ["SIGNOFF_CORNER"], vdd, ramp, wiring)
    worst = offsets.worst_dnl(transitions, staircase.thresholds)
    # A threshold on the coarse steps is known only to 4 ps or worse, so the sample fails.
    coarse = offsets.outside(staircase.thresholds, FINE_LEADS[0] - FINE_STEP / 2, FINE_LEADS[1] + FINE_STEP / 2)

    print(f"lsb_ps = {linearity.lsb(transitions) * 1e12:.3f}")
    print(f"input_ramp_ps = {ramp * 1e12:.2f}")
    print(f"tap_wiring_ff = {float(np.mean(np.sum(wiring, axis=1))) * 1e15:.3f}")
    print(f"clock_delay_ps = {clock_delay * 1e12:.2f}")
    print(*staircase.figures(), sep="\n")
    print(f"coarse_thresholds = {coarse}")
    print(f"dnl_worst_lsb = {worst:.4f}")
    print(f"pass = {int(worst <= LIMIT_LSB and coarse == 0)}")


if __name__ == "__main__":
    main()
