#!/usr/bin/env python3
"""Code-density engine with the macro model in Icarus: the histogram's DNL against the DNL
programmed into the model, and the engine's self-checks."""

import os
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tdcmeas import histogram, icarus, linearity, model  # noqa: E402
from tdcmeas.linearity import MeasurementError  # noqa: E402

# all times in integer femtoseconds
PS = 1_000
NS = 1_000_000
CLOCK = 10 * NS
FIRST_CLOCK_RISE = CLOCK // 2
# Start runs 30 ppm slow of clk, so the stop edges meet every clk phase.
START_PERIOD = 10 * NS + 300
START_HIGH = 5 * NS
START_PHASE = 3_217 * PS
MIN_GAP = 40 * NS
TAPS = 31
SATURATED = 2**histogram.WIDTH - 1
READ_CYCLES = 1 + (histogram.BINS + 1) * histogram.WIDTH + 16
# falling clk edges from shift_en rising to the start bit, at most
START_BIT_LATEST = 5
RESET_CYCLES = 5
# the model switches to the corner's class 4.0 cycles after release
SETTLE_CYCLES = 12

DNL_EVENTS = 65_536
DNL_WINDOW = (-100 * PS, 1_800 * PS)
PERIOD_EVENTS = 4_096
SATURATION_EVENTS = SATURATED + 5
# shift_en rises this long after the last stop, with counting stopped at once
FLIGHT_DELAYS = [1_300 * PS + j * 3_700 * PS for j in range(10)]
FLIGHT_EVENTS = 4
SEED = 11
COUNTERS = ("code_checks", "code_errors", "code_early_errors", "unknown_samples", "idle_ones")


@dataclass
class Corner:
    name: str
    file_class: int
    lsb_ps: float
    first_transition_lsb: float
    arrival_ps: float
    offset_ps: float
    stop_out_ps: float
    q_delay_ps: float
    saturates: str


# The slow set's stop_out delay is the macro's slowest, at the slow corner.
CORNERS = [
    Corner("typical", 1, 37.6, 1.2, 285.0, 45.0, 310.0, 240.0, "bin"),
    Corner("slow", 2, 54.0, 2.0, 440.0, 70.0, 540.3, 380.0, "reject"),
]


class Taps:
    """Tap delays that give a known DNL, and the model's equations on them.

    Transitions land on odd femtoseconds and every stop skew on even ones, so no event sits on a
    transition, where the model's comparison and this one could round apart.
    """

    def __init__(self, corner, rng):
        lsb = corner.lsb_ps * PS
        odd_even = np.where(np.arange(1, TAPS) % 2, 0.15, -0.15)
        pattern = odd_even + rng.uniform(-0.15, 0.15, TAPS - 1)
        pattern -= pattern.mean()
        ideal = corner.first_transition_lsb * lsb + np.r_[0.0, np.cumsum(lsb * (1.0 + pattern))]
        self.arrival = 10 * np.round((corner.arrival_ps + rng.uniform(-1.5, 1.5, TAPS)) * 100).astype(np.int64)
        self.offset = 10 * np.round((corner.offset_ps + rng.uniform(-1.5, 1.5, TAPS)) * 100).astype(np.int64)
        self.rise = (np.round(ideal).astype(np.int64) + self.arrival + self.offset) | 1
        self.fall = self.rise + 4 * PS
        self.first_rise = np.round(self.rise * 1.04).astype(np.int64)
        self.transitions = self.rise - self.arrival - self.offset
        self.fall_transitions = self.fall - self.arrival - self.offset
        self.corner = corner

    def write(self, path):
        delays = np.array([self.rise, self.fall, self.first_rise, self.arrival, self.offset]) / PS
        # The class is never forced here, so the unswitched part only has to lie ahead of tap 1.
        unswitched = delays[:3, 0] - 2 * self.corner.lsb_ps
        model.write_parameters(path, f"benches/engine.py, {self.corner.name} delay set", self.corner.file_class,
                               self.corner.stop_out_ps, self.corner.q_delay_ps, delays, unswitched)

    def programmed_dnl(self):
        return linearity.dnl(self.transitions.astype(float))

    def conversion(self, t_stop):
        """(reject, code) of a stop at t_stop on the start train."""
        period = (t_stop - START_PHASE) // START_PERIOD
        skew = t_stop - (START_PHASE + period * START_PERIOD)
        if period < 1 or skew in (0, START_HIGH):
            raise ValueError(f"stop at {t_stop} fs meets a start edge or the first conversion")
        q = skew >= self.transitions
        if skew > START_HIGH:
            q &= ~(skew - START_HIGH >= self.fall_transitions)
        return bool(not q[0] and q[1:].any()), int(q.sum())


class Plan:
    """Commands for the bench, with the counts, codes and read-outs they must give."""

    def __init__(self, taps):
        self.taps = taps
        self.stop_out = round(taps.corner.stop_out_ps * PS)
        self.lines = [f"0 start {START_PHASE} {START_PERIOD} {START_HIGH}", "0 count 0", "0 shift 0"]
        self.last = 0
        self.now = 0
        self.last_stop = -MIN_GAP
        self.counting = False
        self.bins = np.zeros(histogram.BINS, dtype=np.int64)
        self.reject = 0
        self.code = 0
        self.before_last = None
        self.checks = 0
        self.events = Counter()
        self.rejects = Counter()
        self.readouts = {}
        self.losses_allowed = 0

    def command(self, time, text):
        if time < self.last:
            raise ValueError(f"command {text!r} at {time} fs comes before {self.last} fs")
        self.lines.append(f"{time} {text}")
        self.last = time

    def reset(self):
        self.command(self.now, "reset 0")
        edge = self.now + RESET_CYCLES * CLOCK
        release = FIRST_CLOCK_RISE + -(-(edge - FIRST_CLOCK_RISE) // CLOCK) * CLOCK + 1 * NS
        self.command(release, "reset 1")
        self.now = release + SETTLE_CYCLES * CLOCK
        self.bins[:] = 0
        self.reject = 0
        self.code = 0

    def count(self, on):
        self.command(self.now, f"count {int(on)}")
        self.now += 5 * CLOCK
        self.counting = on

    def stop(self, skew, segment, check=True):
        earliest = max(self.now, self.last_stop + MIN_GAP)
        period = -(-(earliest - START_PHASE - skew) // START_PERIOD)
        t_stop = START_PHASE + period * START_PERIOD + skew
        reject, code = self.taps.conversion(t_stop)
        self.before_last = (self.bins.copy(), self.reject, self.code)
        if self.counting:
            if reject:
                self.reject = min(self.reject + 1, SATURATED)
            else:
                self.bins[code] = min(self.bins[code] + 1, SATURATED)
                self.code = code
        self.checks += 2 * check
        if check:
            self.command(t_stop, f"stop {self.code} {self.before_last[2]}")
        else:
            self.command(t_stop, "stop -1 -1")
        self.last_stop = self.now = t_stop
        self.events[segment] += 1
        self.rejects[segment] += reject
        return code

    def readout(self, name, count_off, shift_on, in_flight=False, stops=()):
        """Counting off, shifting on, sdo read, shifting off; stops may come during the read.

        The engine counts an event only if count_en is still high at the first clk edge after
        its stop input (the macro's stop_out) rises, so an event in flight may be lost only where
        count_en fell by that edge.
        """
        self.command(self.last_stop + count_off, "count 0")
        start = self.last_stop + shift_on
        self.command(start, "shift 1")
        self.command(start, f"read {name} {READ_CYCLES}")
        self.counting = False
        lost = in_flight and self.last_stop + count_off <= first_edge_after(self.last_stop + self.stop_out)
        self.losses_allowed += lost
        self.readouts[name] = {
            "expected": (self.bins.copy(), self.reject, self.code),
            "alternative": self.before_last if lost else None,
        }
        end = start + (READ_CYCLES + 2) * CLOCK
        self.now = start
        for skew in stops:
            if self.last_stop + 2 * MIN_GAP > end:
                break
            self.stop(skew, "during read-out", check=False)
        self.command(end, "shift 0")
        self.now = end + 10 * CLOCK

    def write(self, path):
        self.command(self.now, "end")
        Path(path).write_text("\n".join(self.lines) + "\n")


def first_edge_after(time):
    """The first rising clk edge strictly after time (fs)."""
    return FIRST_CLOCK_RISE + ((time - FIRST_CLOCK_RISE) // CLOCK + 1) * CLOCK


def even(values):
    return 2 * (np.asarray(values, dtype=np.int64) // 2)


def interior(taps, code, rng):
    """An even skew well inside code 1..30."""
    low, high = taps.transitions[code - 1] + PS, taps.transitions[code] - PS
    return int(even(rng.integers(low, high)))


def plan_corner(taps, rng):
    plan = Plan(taps)

    # DNL from the tester's window
    plan.reset()
    plan.count(True)
    skews = even(rng.integers(*DNL_WINDOW, size=DNL_EVENTS))
    skews[skews == 0] = 2
    for skew in skews:
        plan.stop(int(skew), "dnl")
    plan.readout("dnl", 60 * NS, 150 * NS)

    # stop anywhere in the start period
    plan.reset()
    plan.count(True)
    skews = even(rng.integers(2, START_PERIOD, size=PERIOD_EVENTS))
    skews[(skews == 0) | (skews == START_HIGH)] += 2
    for skew in skews:
        plan.stop(int(skew), "period")
    plan.readout("period", 60 * NS, 150 * NS)

    # read-out begun with the last event in flight, at varied phases against clk
    for index, delay in enumerate(FLIGHT_DELAYS):
        plan.reset()
        plan.count(True)
        for _ in range(FLIGHT_EVENTS):
            plan.stop(interior(taps, int(rng.integers(1, 31)), rng), "in flight")
        last = int(rng.integers(1, 31))
        while last == plan.code:
            last = int(rng.integers(1, 31))
        plan.stop(interior(taps, last, rng), "in flight", check=False)
        during = even(rng.integers(*DNL_WINDOW, size=200)) + 2 if index % 2 else ()
        plan.readout(f"flight{index}", delay, delay, in_flight=True, stops=during)

    # one counter past full scale
    plan.reset()
    plan.count(True)
    for code in (16, 18, 16):
        plan.stop(interior(taps, code, rng), "saturation")
    if taps.corner.saturates == "bin":
        skew = int(even((taps.transitions[16] + taps.transitions[17]) // 2))
    else:
        skew = START_HIGH + int(even((taps.fall_transitions[9] + taps.fall_transitions[10]) // 2))
    for _ in range(SATURATION_EVENTS):
        plan.stop(skew, "saturation")
    plan.stop(interior(taps, 18, rng), "saturation")
    plan.readout("saturation", 60 * NS, 150 * NS)
    return plan


def parse_log(lines):
    readouts, codes, counters = {}, {}, {}
    for line in lines:
        fields = line.split()
        if len(fields) == 3 and fields[0] == "readout":
            readouts[fields[1]] = fields[2]
        elif len(fields) == 3 and fields[0] == "code_at":
            codes[fields[1]] = fields[2]
        elif len(fields) == 2 and fields[0] in COUNTERS:
            counters[fields[0]] = int(fields[1])
    return readouts, codes, counters


def judge_readout(bits, code_text, expected, alternative, failures):
    """Count what is wrong with one read-out; return its decoded bins, or None."""
    unknown = sum(symbol not in "01" for symbol in bits)
    if unknown:
        failures["unknown sdo samples in read-outs"] += unknown
        return None
    try:
        start = histogram.start_index(bits)
        bins, reject = histogram.decode(bits)
    except MeasurementError:
        failures["read-outs without a whole start bit and chain"] += 1
        return None
    if start > START_BIT_LATEST:
        failures["start bits later than expected"] += 1
    if "1" in bits[start + 1 + (histogram.BINS + 1) * histogram.WIDTH:]:
        failures["ones after the reject count"] += 1
    try:
        code = int(code_text)
    except ValueError:
        code = None
    if alternative is not None and code == alternative[2] and code != expected[2]:
        expected = alternative
    if code != expected[2]:
        failures["code[4:0] at read-out"] += 1
    failures["bin counts"] += int(np.sum(bins != expected[0]))
    failures["reject counts"] += int(reject != expected[1])
    return bins


def run_corner(folder, program, corner, failures):
    rng = np.random.default_rng([SEED, CORNERS.index(corner)])
    taps = Taps(corner, rng)
    params = folder / f"params_{corner.name}.txt"
    commands = folder / f"commands_{corner.name}.txt"
    taps.write(params)
    plan = plan_corner(taps, rng)
    plan.write(commands)

    lines = icarus.run_bench(folder, f"engine_{corner.name}", program,
                             [f"tdc_params={params.name}", f"commands={commands.name}"])
    readouts, codes, counters = parse_log(lines)
    missing = [name for name in COUNTERS if name not in counters]
    if missing:
        sys.exit(f"the {corner.name} run printed no {', '.join(missing)}")

    failures["code[4:0] after events"] += counters["code_errors"]
    failures["code[4:0] changed before its window"] += counters["code_early_errors"]
    failures["code checks not made"] += abs(plan.checks - counters["code_checks"])
    failures["unknown sdo or code samples"] += counters["unknown_samples"]
    failures["sdo at 1 while not shifting"] += counters["idle_ones"]

    decoded = {}
    for name, record in plan.readouts.items():
        if name not in readouts or name not in codes:
            failures["read-outs missing"] += 1
            continue
        decoded[name] = judge_readout(readouts[name], codes[name], *record.values(), failures)

    dnl_error = None
    if decoded.get("dnl") is not None:
        dnl_error = histogram.dnl_error(histogram.dnl(decoded["dnl"]), taps.programmed_dnl())
    return plan, dnl_error


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    sources = [ROOT / "benches" / "engine_tb.sv", ROOT / "model" / "tdc_model.sv", ROOT / "rtl" / "tdc_cde.sv"]
    program = icarus.compile_bench(folder, "engine", sources)

    failures = Counter()
    errors = {}
    for corner in CORNERS:
        plan, errors[corner.name] = run_corner(folder, program, corner, failures)
        for segment, count in plan.events.items():
            print(f"events_{segment.replace(' ', '_').replace('-', '_')}_{corner.name} = {count}")
        print(f"rejects_period_{corner.name} = {plan.rejects['period']}")
        print(f"flight_losses_allowed_{corner.name} = {plan.losses_allowed}")
        if errors[corner.name] is not None:
            print(f"dnl_error_{corner.name}_lsb = {errors[corner.name]:.4f}")

    print("failures by check: " + (", ".join(f"{name} {count}" for name, count in failures.items() if count) or "none"))
    print(f"failures = {sum(failures.values())}")
    if any(error is None for error in errors.values()):
        sys.exit("a DNL read-out could not be decoded, so no dnl_error_lsb")
    print(f"dnl_error_lsb = {max(errors.values()):.4f}")


if __name__ == "__main__":
    main()
