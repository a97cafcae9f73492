#!/usr/bin/env python3
"""DNL of one mismatch draw: transitions probed on the macro, SAFF offsets from a staircase.

Both circuits sit in one ngspice run, so they share the sample's mismatch draw.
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
PERIOD = 0.5e-9
FIRST_EDGE = 1e-9
LEVELS = np.arange(-45e-3, 45e-3 + 1e-6, 3e-3)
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


def deck(header, netlist, ovr1, ovr0):
    stop_end = FIRST_EDGE + (len(LEVELS) + 1) * PERIOD
    lines = [
        "anktdc dnl sample",
        f".include {header}",
        f".include {netlist}",
        *[f".include {ROOT / 'cells' / (name + '.spice')}" for name in PARENTS],
        "Vdd vdd 0 {vdd}",
        "Vddd vddd 0 {vdd}",
        "Bhalf half 0 V={vdd/2}",
        "",
        "* macro held in reset with its class forced, one conversion",
        "* The stop comes after the start edge has left tap 31 at every corner; the probes time",
        "* each tap and each SAFF clock on their own, so the code itself is not used.",
        "Vstart start_src 0 pwl(0 0 0.3n 0 0.35n {vdd})",
        "Vstop stop_src 0 pwl(0 0 2.6n 0 2.65n {vdd})",
        "Xdrv_start start_pin start_src vddd 0 sg13g2_buf_4",
        "Xdrv_stop stop_pin stop_src vddd 0 sg13g2_buf_4",
        f"Vovr1 ovr1 0 {{{ovr1} * vdd}}",
        f"Vovr0 ovr0 0 {{{ovr0} * vdd}}",
        "Xcore start_pin stop_pin 0 0 vdd ovr1 ovr0",
        "+ " + " ".join(f"q{k}" for k in range(TAPS)),
        "+ cls1 cls0 stop_out vdd 0 tdc_core",
        "",
        "* offset staircase on 31 separate SAFFs of the same draw, clocked while the conversion runs",
        f"Vclk clk_src 0 pulse(0 {{vdd}} {FIRST_EDGE - 50e-12:.4e} 50p 50p {PERIOD / 2 - 50e-12:.4e} {PERIOD:.4e})",
        "Xdrv_clk clk_off clk_src vddd 0 sg13g2_buf_4",
        f"Vplus plus half pwl({staircase(+1)})",
        f"Vminus minus half pwl({staircase(-1)})",
        *[f"Xoffset{k} clk_off plus minus qo{k} qob{k} vdd 0 tdc_saff" for k in range(1, TAPS + 1)],
        "",
        ".option method=trap reltol=1e-3 trtol=1",
        f".tran 0.5n {stop_end:.4e}",
        ".control",
        "set num_threads=1",
        "save start_pin stop_pin clk_off half "
        + " ".join(f"xcore.t{k} xcore.c{k} qo{k}" for k in range(1, TAPS + 1))
        + " " + " ".join(f"xcore.ck{k}" for k in range(8)),
        "run",
        "let mid = v(half)[0]",
        "meas tran t_start when v(start_pin)=$&mid rise=1",
        "meas tran t_stop when v(stop_pin)=$&mid rise=1",
        'echo "probe on 0 $&t_start"',
        'echo "probe off 0 $&t_stop"',
        f"meas tran t_edge when v(clk_off)=$&mid rise=1 from={FIRST_EDGE - PERIOD / 2:.4e}",
        'echo "probe edge $&t_edge"',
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
        f"  meas tran t_flip when v(qo$&k)=$&mid rise=1 from={FIRST_EDGE - 0.2e-9:.4e}",
        '  echo "probe tap 0 $&k $&t_tap"',
        '  echo "probe slope $&k $&slope"',
        '  echo "probe clock 0 $&k $&t_clock"',
        '  echo "probe flip $&k $&t_flip"',
        "  let k = k + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    ovr1, ovr0 = CLASS_CODE[os.environ["SIGNOFF_EXPECTED_CLASS"]]
    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ovr1, ovr0)
    (folder / "dnl.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "dnl.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode:
        sys.exit(f"ngspice failed with {result.returncode}; see {folder / 'run.log'}")
    for line in (folder / "run.log").read_text(errors="replace").splitlines():
        if line.lower().startswith("error"):
            sys.exit(f"ngspice reported: {line}")

    scalars, indexed = probes.read_probes(folder / "run.log")
    transitions = probes.conversion_transitions(indexed, 1)[0]
    slopes = probes.series(indexed, "slope", range(1, TAPS + 1))
    flips = probes.series(indexed, "flip", range(1, TAPS + 1))
    if "edge" not in scalars:
        sys.exit("probe edge missing from run.log")
    thresholds = offsets.staircase_thresholds(flips, scalars["edge"], PERIOD, LEVELS)
    worst = offsets.worst_dnl(transitions, thresholds, slopes)

    print(f"lsb_ps = {linearity.lsb(transitions) * 1e12:.3f}")
    print(f"offset_sigma_mv = {np.std(thresholds) * 1e3:.3f}")
    print(f"offset_sigma_ps = {np.std(thresholds / slopes) * 1e12:.4f}")
    print(f"dnl_worst_lsb = {worst:.4f}")
    print(f"pass = {int(worst <= LIMIT_LSB)}")


if __name__ == "__main__":
    main()
