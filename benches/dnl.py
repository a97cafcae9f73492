#!/usr/bin/env python3
"""DNL of one mismatch draw: transitions probed on the macro, SAFF timing offsets from a staircase.

Two short ngspice runs a sample, both on the sample's seed:
- transitions.sp: the converter with its class forced, one start edge and, after the edge
  has left tap 31, one stop edge. Each tap buffer's true/complement crossing, its
  differential slope there, and each SAFF's stop-tree clock arrival are probed.
- offsets.sp: 31 separate SAFFs on one clock. In each step their inputs swap as a tap's do,
  with the mean probed slope, crossing a little earlier than in the step before; q is read
  late in each step. The step at which a SAFF turns to 1 is how far ahead of the common
  sampling instant its input must cross: its timing offset, which moves its transition.

The offsets come from separate SAFFs because the macro's own SAFFs cannot be stepped without
disturbing the taps. Their devices are drawn independently of the macro's in either case, so
the sample's DNL has the same statistics as one die's.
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
PERIOD = 0.7e-9  # a step a clock period; the SAFF decides within its 330 ps of clock high
FIRST_EDGE = 1e-9
# Time from the clock's mid-point to the input crossing at which a SAFF of this bench turns
# over, with no mismatch, read from this bench's offsets deck in 5 ps steps (schematic): the
# staircase is centred on it.
SAMPLING_DELAY = {"typical": 34e-12, "slow": 46.5e-12, "fast": 24e-12}
# How far ahead of that instant the inputs cross: 2 ps a step (0.04 LSB at slow) within 14 ps,
# coarser beyond. A static staircase at mid-supply was tried first: at slow some SAFFs did not
# decide within a clock phase, and about one SAFF a sample read the same from -85 mV to +115 mV.
LEADS = np.r_[-40e-12, -30e-12, -20e-12, np.arange(-14e-12, 14e-12 + 1e-15, 2e-12), 20e-12, 30e-12, 40e-12]
SAMPLE_AT = 0.9  # q read 0.9 period after each rising clock edge
SLOPE_SPAN = 2e-12
LIMIT_LSB = 0.6
PARENTS = ["tdc_converter", "tdc_saff_array"]
CLASS_CODE = {"0": (0, 0), "1": (1, 0), "2": (1, 1)}


def input_swaps(ramp, delay, rising):
    """PWL of one SAFF input: in step i it swaps across ramp seconds, crossing mid-supply at
    delay - LEADS[i] after the clock edge, and swaps back while the clock is low."""
    low, high = ("0", "{vdd}") if rising else ("{vdd}", "0")
    points = [(0.0, low)]
    for index, lead in enumerate(LEADS):
        edge = FIRST_EDGE + index * PERIOD
        cross = edge + delay - lead
        back = edge + 0.6 * PERIOD
        points += [(cross - ramp / 2, low), (cross + ramp / 2, high), (back, high), (back + 100e-12, low)]
    return " ".join(f"{time:.5e} {value}" for time, value in points)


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
        ".option method=trap reltol=1e-3 trtol=1 noopiter gminsteps=0",
        ".tran 10p 2.8n",
        ".control",
        "set num_threads=1",
        "save start_pin stop_pin half "
        + " ".join(f"xconv.t{k} xconv.c{k}" for k in range(1, TAPS + 1))
        + " " + " ".join(f"xconv.ck{k}" for k in range(8)),
        "run",
        "let mid = v(half)[0]",
        "meas tran t_start when v(start_pin)=$&mid rise=1",
        "meas tran t_stop when v(stop_pin)=$&mid rise=1",
        'echo "probe on 0 $&t_start"',
        'echo "probe off 0 $&t_stop"',
        "let k = 1",
        f"while k < {TAPS + 1}",
        "  let difference = v(xconv.t$&k) - v(xconv.c$&k)",
        "  meas tran t_tap when v(xconv.t$&k)=v(xconv.c$&k) cross=1 from=$&t_start",
        f"  let before = t_tap - {SLOPE_SPAN / 2:.3e}",
        f"  let after = t_tap + {SLOPE_SPAN / 2:.3e}",
        "  meas tran v_before find difference at=$&before",
        "  meas tran v_after find difference at=$&after",
        f"  let slope = abs(v_after - v_before) / {SLOPE_SPAN:.3e}",
        "  let leaf = floor((k - 1) / 4)",
        "  meas tran t_clock when v(xconv.ck$&leaf)=$&mid rise=1 from=$&t_stop",
        '  echo "probe tap 0 $&k $&t_tap"',
        '  echo "probe slope $&k $&slope"',
        '  echo "probe clock 0 $&k $&t_clock"',
        "  let k = k + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def offsets_deck(header, netlist, ramp, delay):
    end = FIRST_EDGE + len(LEADS) * PERIOD
    lines = [
        *preamble("anktdc dnl sample, SAFF timing offsets on a staircase", header, netlist),
        "* 31 SAFFs on one clock, a source with 40 ps edges whose mid-point is the step's edge:",
        "* one kit buffer on all 31 SAFFs rose over about 400 ps at slow and fired none of them.",
        f"Vclk clk_off 0 pulse(0 {{vdd}} {FIRST_EDGE - 20e-12:.4e} 40p 40p {PERIOD / 2 - 40e-12:.4e} {PERIOD:.4e})",
        f"Vplus plus 0 pwl({input_swaps(ramp, delay, True)})",
        f"Vminus minus 0 pwl({input_swaps(ramp, delay, False)})",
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
        f"  while i < {len(LEADS)}",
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

    # both inputs swap across the full supply, so the differential slope is 2 vdd / ramp
    ramp = 2 * vdd / float(np.mean(slopes))
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in SAMPLING_DELAY:
        sys.exit(f"the dnl bench's staircase is centred for {sorted(SAMPLING_DELAY)} only, not {corner}")
    delay = SAMPLING_DELAY[corner]
    _, indexed = simulate(folder, "offsets", offsets_deck(header, netlist, ramp, delay))
    q_levels = [probes.series(indexed, "q", [(k, i) for i in range(len(LEADS))]) for k in range(1, TAPS + 1)]
    leads = offsets.staircase_thresholds(q_levels, LEADS, vdd)
    worst = offsets.worst_dnl(transitions, leads)

    print(f"lsb_ps = {linearity.lsb(transitions) * 1e12:.3f}")
    print(f"input_ramp_ps = {ramp * 1e12:.2f}")
    print(f"offset_mean_ps = {np.mean(leads) * 1e12:.3f}")
    print(f"offset_sigma_ps = {np.std(leads) * 1e12:.3f}")
    print(f"dnl_worst_lsb = {worst:.4f}")
    print(f"pass = {int(worst <= LIMIT_LSB)}")


if __name__ == "__main__":
    main()
