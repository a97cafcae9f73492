"""Readers for what the benches write (probe lines in the log, sampled q bits) and for the
wiring capacitance in a netlist."""

import re

import numpy as np

from .linearity import MeasurementError

SPICE_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?$", re.IGNORECASE)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
PROBE = re.compile(r"^probe\s+(\w+)\s+(.*)$")
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
TAPS = 31


def read_probes(path):
    """Collect `probe KIND [INDEX [INDEX]] VALUE` lines. Any probe line that does not parse fails.

    Two indices (conversion, tap) are kept as a tuple key.
    """
    scalars, indexed = {}, {}
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            match = PROBE.match(line.strip())
            if not match:
                continue
            kind, rest = match.groups()
            fields = rest.split()
            try:
                if len(fields) == 1:
                    scalars[kind] = float(fields[0])
                elif len(fields) == 2:
                    indexed.setdefault(kind, {})[int(fields[0])] = float(fields[1])
                elif len(fields) == 3:
                    key = (int(fields[0]), int(fields[1]))
                    indexed.setdefault(kind, {})[key] = float(fields[2])
                else:
                    raise ValueError
            except ValueError:
                raise MeasurementError(f"unparsed probe line: {line.strip()!r}") from None
    return scalars, indexed


def read_figures(path):
    """The `name = value` lines that a bench prints, as floats by name. A value that is not a
    finite number, or a name printed twice, fails."""
    figures = {}
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if not match:
                continue
            name, text = match.groups()
            try:
                value = float(text)
                if not np.isfinite(value):
                    raise ValueError
            except ValueError:
                raise MeasurementError(f"unparsed figure line: {line.strip()!r}") from None
            if name in figures:
                raise MeasurementError(f"figure {name} printed twice in {path}")
            figures[name] = value
    return figures


def spice_parameter(path, name):
    """Value of `.param name=value` in a deck or header; missing, repeated or garbled fails."""
    found = []
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0].lower() != ".param":
                continue
            for field in fields[1:]:
                key, _, text = field.partition("=")
                if key.lower() == name.lower():
                    found.append(spice_value(text))
    if len(found) != 1:
        raise MeasurementError(f"parameter {name} found {len(found)} times in {path}")
    return found[0]


def series(indexed, kind, indices):
    """Values of one probe kind at the given indices, in order; a missing one fails."""
    table = indexed.get(kind, {})
    missing = [index for index in indices if index not in table]
    if missing:
        raise MeasurementError(f"probe {kind} missing at {missing}")
    values = np.array([table[index] for index in indices])
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"probe {kind} has a non-finite value")
    return values


def undecided(volts, high):
    """Where a logic voltage lies between 20 % and 80 % of its high level: neither 0 nor 1."""
    level = np.asarray(volts, dtype=float) / high
    return (level > 0.2) & (level < 0.8)


def conversion_transitions(indexed, conversions, tag=""):
    """Transition times of every conversion j: a row of T_k for k = 1..31, each taken as
    (tap_jk - start_j) - (clock_jk - stop_j) from the start and stop pin edges of conversion j.
    A tag picks the probes of another transient in the same log (on_fine, tap_fine, ...)."""
    starts = series(indexed, "on" + tag, range(conversions))
    stops = series(indexed, "off" + tag, range(conversions))
    table = np.empty((conversions, TAPS))
    for j in range(conversions):
        keys = [(j, k) for k in range(1, TAPS + 1)]
        taps = series(indexed, "tap" + tag, keys) - starts[j]
        clocks = series(indexed, "clock" + tag, keys) - stops[j]
        table[j] = taps - clocks
    return table


def read_bits(path, sample_times):
    """Sample q0..q30 from a wrdata table (one time column, then one column a bit) at each
    given time, thresholded at half the largest value seen. Returns the rows and that value."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if table.shape[1] != TAPS + 1 or table.shape[0] < 2:
        raise MeasurementError(f"{path} has {table.shape[1]} columns, expected {TAPS + 1}")
    time, bits = table[:, 0], table[:, 1:]
    supply = np.max(bits)
    if supply <= 0:
        raise MeasurementError(f"{path} has no high level")
    rows = []
    for sample in sample_times:
        if not time[0] <= sample <= time[-1]:
            raise MeasurementError(f"sample time {sample} outside the table")
        index = int(np.argmin(np.abs(time - sample)))
        if np.any(undecided(bits[index], supply)):
            raise MeasurementError(f"a q bit is between levels at {sample}")
        rows.append([int(value > supply / 2) for value in bits[index]])
    return rows, float(supply)


def spice_value(text):
    """A SPICE number with an optional scale suffix (2.1e-16, 9.5f, 1meg); anything else fails."""
    match = SPICE_VALUE.match(text)
    if not match:
        raise MeasurementError(f"not a SPICE value: {text!r}")
    number, suffix = match.groups()
    return float(number) * SCALE[suffix.lower() if suffix else None]


def cell_capacitors(path, cell):
    """Capacitors of subcircuit cell in a netlist, as (node, node, farads). A cell that is missing
    or defined twice fails, and so does a capacitor line other than a name, two nodes and a value."""
    found, inside, seen = [], False, 0
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell:
                inside, seen = True, seen + 1
            elif keyword == ".ends":
                inside = False
            elif inside and keyword.startswith("c"):
                if len(fields) != 4:
                    raise MeasurementError(f"unparsed capacitor: {line.strip()!r}")
                found.append((fields[1], fields[2], spice_value(fields[3])))
    if seen != 1:
        raise MeasurementError(f"subcircuit {cell} found {seen} times in {path}")
    return found


def wire_capacitance(capacitors, net, other=None):
    """Sum of the capacitors from net to other, or from net to every node when other is None."""
    return sum(value for *ends, value in capacitors
               if net in ends and (other is None or (other in ends and net != other)))
