#!/usr/bin/env python3
"""DNL of one mismatch draw: transitions probed on the macro, SAFF offsets from a staircase.

Two short ngspice runs a sample, both on the sample's seed:
- transitions.sp: the macro in reset with its class forced, one start edge and, after the
  edge has left tap 31, one stop edge. Each tap buffer's true/complement crossing, its
  differential slope there, and each SAFF's stop-tree clock arrival are probed.
- offsets.sp: 31 separate SAFFs, clocked once a step on a rising differential staircase
  around mid-supply; q is sampled late in each step.

The offsets come from separate SAFFs because the macro's own SAFFs cannot be put on a
staircase without disturbing the taps. Their devices are drawn independently of the macro's
in either case, so the sample's DNL has the same statistics as one die's.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tdcmeas import linearity, offsets, probes  # noqa: E402

TAPS = probes.TAPS
# a step a clock period; at slow a SAFF with its inputs static at mid-supply needs more than
# 0.5 ns of clock high to decide 42 mV, so each step gets about 0.7 ns
PERIOD = 1.5e-9
FIRST_EDGE = 1e-9
# 10 mV is 0.3 ps on a tap's 35 mV/ps. The window is wide and off-centre: at slow the SAFF's
# input offset had a sigma of 17 mV about a mean of +13 mV (1213 SAFFs of 40 mismatch samples)
LEVELS = np.arange(-85e-3, 115e-3 + 1e-6, 10e-3)
SAMPLE_AT = 0.9  # q read 0.9 period after each rising clock edge
SLOPE_SPAN = 2e-12
LIMIT_LSB = 0.6
PARENTS = ["tdc_core", "tdc_delay_line", "tdc_saff_array", "tdc_det_line"]
CLASS_CODE = {"0": (0, 0), "1": (1, 0), "2": (1, 1)}


def staircase(sign):
    """PWL of half the differential level, stepping while the clock is low."""
    points = [(0.0, sign * LEVELS[0] / 2)]
    for index, level in enumerate(LEVELS):
        change = FIRST_EDGE + (index - 0.5) * PERIOD
        if index:
            points.append((change, sign * LEVELS[index - 1] / 2))
            points.append((change + 20e-12, sign * level / 2))
    return " ".join(f"{time:.4e} {value:.5f}" for time, value in points)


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
        "* macro held in reset with its class forced, one conversion",
        "* The stop comes after the start edge has left tap 31 at every corner; the probes time",
        "* each tap and each SAFF clock on their own, so the code itself is not used.",
        "Vstart start_src 0 pwl(0 0 0.3n 0 0.35n {vdd})",
        "Vstop stop_src 0 pwl(0 0 2.35n 0 2.4n {vdd})",
        "Xdrv_start start_pin start_src vddd 0 sg13g2_buf_4",
        "Xdrv_stop stop_pin stop_src vddd 0 sg13g2_buf_4",
        f"Vovr1 ovr1 0 {{{ovr1} * vdd}}",
        f"Vovr0 ovr0 0 {{{ovr0} * vdd}}",
        "Xcore start_pin stop_pin 0 0 vdd ovr1 ovr0",
        "+ " + " ".join(f"q{k}" for k in range(TAPS)),
        "+ cls1 cls0 stop_out vdd 0 tdc_core",
        "",
        ".option method=trap reltol=1e-3 trtol=1",
        ".tran 10p 3.0n",
        ".control",
        "set num_threads=1",
        "save start_pin stop_pin half "
        + " ".join(f"xcore.t{k} xcore.c{k}" for k in range(1, TAPS + 1))
        + " " + " ".join(f"xcore.ck{k}" for k in range(8)),
        "run",
        "let mid = v(half)[0]",
        "meas tran t_start when v(start_pin)=$&mid rise=1",
        "meas tran t_stop when v(stop_pin)=$&mid rise=1",
        'echo "probe on 0 $&t_start"',
        'echo "probe off 0 $&t_stop"',
        "let k = 1",
        f"while k < {TAPS + 1}",
        "  let difference = v(xcore.t$&k) - v(xcore.c$&k)",
        "  meas tran t_tap when v(xcore.t$&k)=v(xcore.c$&k) cross=1 from=$&t_start",
        f"  let before = t_tap - {SLOPE_SPAN / 2:.3e}",
        f"  let after = t_tap + {SLOPE_SPAN / 2:.3e}",
        "  meas tran v_before find difference at=$&before",
        "  meas tran v_after find difference at=$&after",
        f"  let slope = abs(v_after - v_before) / {SLOPE_SPAN:.3e}",
        "  let leaf = floor((k - 1) / 4)",
        "  meas tran t_clock when v(xcore.ck$&leaf)=$&mid rise=1 from=$&t_stop",
        '  echo "probe tap 0 $&k $&t_tap"',
        '  echo "probe slope $&k $&slope"',
        '  echo "probe clock 0 $&k $&t_clock"',
        "  let k = k + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def offsets_deck(header, netlist):
    end = FIRST_EDGE + len(LEVELS) * PERIOD
    lines = [
        *preamble("anktdc dnl sample, SAFF offsets on a staircase", header, netlist),
        "* 31 SAFFs on one clock, each step's level set while the clock is low. The clock is a",
        "* source with 40 ps edges: one kit buffer on all 31 SAFFs rose over about 400 ps at",
        "* slow, peaked near 0.9 V and fired none of them.",
        f"Vclk clk_off 0 pulse(0 {{vdd}} {FIRST_EDGE - 20e-12:.4e} 40p 40p {PERIOD / 2 - 40e-12:.4e} {PERIOD:.4e})",
        f"Vplus plus half pwl({staircase(+1)})",
        f"Vminus minus half pwl({staircase(-1)})",
        *[f"Xoffset{k} clk_off plus minus qo{k} qob{k} vdd 0 tdc_saff" for k in range(1, TAPS + 1)],
        "",
        ".option method=trap reltol=1e-3 trtol=1",
        f".tran 10p {end:.4e}",
        ".control",
        "set num_threads=1",
        "save " + " ".join(f"qo{k}" for k in range(1, TAPS + 1)),
        "run",
        "let k = 1",
        f"while k < {TAPS + 1}",
        "  let i = 0",
        f"  while i < {len(LEVELS)}",
        f"    let at = {FIRST_EDGE:.4e} + (i + {SAMPLE_AT}) * {PERIOD:.4e}",
        "    meas tran q_at find v(qo$&k) at=$&at",
        '    echo "probe q $&k $&i $&q_at"',
        "    let i = i + 1",
        "  end",
        "  let k = k + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    """Run one deck in the sample's folder; any ngspice failure ends the sample."""
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode:
        sys.exit(f"ngspice failed with {result.returncode}; see {log}")
    for line in log.read_text(errors="replace").splitlines():
        if line.lower().startswith("error"):
            sys.exit(f"ngspice reported: {line}; see {log}")
    return probes.read_probes(log)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    ovr1, ovr0 = CLASS_CODE[os.environ["SIGNOFF_EXPECTED_CLASS"]]
    vdd = float(os.environ["SIGNOFF_VDD"])

    _, indexed = simulate(folder, "transitions", transitions_deck(header, netlist, ovr1, ovr0))
    transitions = probes.conversion_transitions(indexed, 1)[0]
    slopes = probes.series(indexed, "slope", range(1, TAPS + 1))

    _, indexed = simulate(folder, "offsets", offsets_deck(header, netlist))
    q_levels = [probes.series(indexed, "q", [(k, i) for i in range(len(LEVELS))]) for k in range(1, TAPS + 1)]
    thresholds = offsets.staircase_thresholds(q_levels, LEVELS, vdd)
    worst = offsets.worst_dnl(transitions, thresholds, slopes)

    print(f"lsb_ps = {linearity.lsb(transitions) * 1e12:.3f}")
    print(f"offset_sigma_mv = {np.std(thresholds) * 1e3:.3f}")
    print(f"offset_sigma_ps = {np.std(thresholds / slopes) * 1e12:.4f}")
    print(f"dnl_worst_lsb = {worst:.4f}")
    print(f"pass = {int(worst <= LIMIT_LSB)}")


if __name__ == "__main__":
    main()
