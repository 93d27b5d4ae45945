"""Measurements behind the benches' figures.

Each bench deck writes its vectors with ngspice's wrdata into its run folder ($SIGNOFF_DIR); the
subcommands below read them and print figures as "name = number". Anything missing, short or
malformed raises, so that the figure is never printed.
"""

import argparse
import bisect
import cmath
import math
import os
import struct
import sys
from pathlib import Path

from apaphasedac import trim

FULL_SCALE = 10e-6
CODES = 255


class MeasureError(Exception):
    pass


# reading ngspice output

def _rows(path, columns):
    """Rows of finite numbers, `columns` to a line, from a wrdata file of two or more points."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line!r}") from None
        if any(not math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite: {line!r}")
        rows.append((number, values))
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two points")
    return rows


def read_wrdata(path, vectors):
    """Reads a wrdata file of `vectors` vectors over one scale: returns (scale, [columns])."""
    scale, columns = [], [[] for _ in range(vectors)]
    for number, values in _rows(path, 2 * vectors):
        if any(values[2 * k] != values[0] for k in range(vectors)):
            raise MeasureError(f"{path}:{number}: the vectors do not share one scale")
        scale.append(values[0])
        for k in range(vectors):
            columns[k].append(values[2 * k + 1])
    return scale, columns


def read_complex(path):
    """Reads a wrdata file of one complex vector: returns (scale, [values])."""
    rows = _rows(path, 3)
    return [values[0] for _, values in rows], [complex(values[1], values[2]) for _, values in rows]


def read_raw(path):
    """Reads a real binary ngspice raw file: returns {vector name: [values]}, names lowercased."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or parts[0] != str(len(names)):
                raise MeasureError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1].lower())
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise MeasureError(f"{path}: only real records are read, not {fields.get('Flags')!r}")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count") from None
    if count != len(names) or count < 2 or points < 2:
        raise MeasureError(f"{path}: {len(names)} variables listed, {count} declared, {points} points")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes of values, expected {8 * count * points}")
    values = struct.unpack(f"<{count * points}d", body)
    if any(not math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: list(values[k::count]) for k, name in enumerate(names)}


def _increasing(values, what):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise MeasureError(f"{what} is not strictly increasing")


# linearity

def linearity(currents):
    """DNL and INL in LSB against the line through codes 0 and 255 (endpoint fit)."""
    if len(currents) != CODES + 1:
        raise MeasureError(f"linearity needs {CODES + 1} codes, got {len(currents)}")
    lsb = (currents[-1] - currents[0]) / CODES
    if not lsb > 0:
        raise MeasureError("the full scale is not positive: no linearity")
    dnl = [(b - a) / lsb - 1 for a, b in zip(currents, currents[1:])]
    inl = [(current - currents[0]) / lsb - code for code, current in enumerate(currents)]
    return dnl, inl


def worst(values):
    """The value of largest magnitude."""
    if not values:
        raise MeasureError("nothing to pick a worst from")
    return max(values, key=abs)


def codes_of(scale):
    codes = [round(value) for value in scale]
    if codes != list(range(CODES + 1)) or any(abs(c - v) > 1e-6 for c, v in zip(codes, scale)):
        raise MeasureError("the sweep does not step through codes 0 to 255")
    return codes


def codes_on_load_line(volts, rload, vload):
    """Codes of a sweep that forces the output to vload - rload x code x full scale / 255."""
    step = rload * FULL_SCALE / CODES
    return codes_of([(vload - volt) / step for volt in volts])


def load_line_offset(volts, currents, rload, vload):
    """Largest distance (V) between a forced output voltage and the load line at its current."""
    return max(abs(volt - (vload - rload * current)) for volt, current in zip(volts, currents))


# linearity from code 0 and each bit alone

BITS = 8
BIT_CODES = {"code0": 0, **{f"bit{bit}": 2**bit for bit in range(BITS)}}
BIT_POINTS = "linearity_points.txt"
# the forced output of a point may differ from its code's place on the load line by rounding only
FORCED_TOLERANCE = 1e-6


def read_points(path, names):
    """Readings `name = value` that a deck printed, exactly the names given: {name: value}."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    points = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        try:
            reading = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a reading: {line!r}") from None
        if not equals or not math.isfinite(reading):
            raise MeasureError(f"{path}:{number}: not a reading: {line!r}")
        if name in points:
            raise MeasureError(f"{path}:{number}: {name} read twice")
        points[name] = reading
    if set(points) != set(names):
        raise MeasureError(f"{path}: readings {sorted(points)}, expected {sorted(names)}")
    return points


def superposed(izero, bits):
    """Currents of codes 0 to 255: the code-0 current plus what each set bit adds alone."""
    if len(bits) != BITS:
        raise MeasureError(f"superposition needs {BITS} bit currents, got {len(bits)}")
    added = [current - izero for current in bits]
    return [izero + sum(added[bit] for bit in range(BITS) if code >> bit & 1)
            for code in range(CODES + 1)]


def bit_point_currents(path, rload, vload, off_line):
    """The 256 codes' currents from a deck's code-0 and single-bit points on the load line.

    Each point holds the current (NAME) and the forced output (NAME_v). A forced output must sit
    on its own code's place on the load line, and the current read there within off_line of it.
    """
    names = list(BIT_CODES) + [f"{name}_v" for name in BIT_CODES]
    points = read_points(path, names)
    step = rload * FULL_SCALE / CODES
    for name, code in BIT_CODES.items():
        volts = points[f"{name}_v"]
        if abs(volts - (vload - step * code)) > FORCED_TOLERANCE:
            raise MeasureError(f"{name} was read at {volts:.6g} V, not at code {code}'s "
                               f"{vload - step * code:.6g} V")
        offset = load_line_offset([volts], [points[name]], rload, vload)
        if offset > off_line:
            raise MeasureError(f"{name}: the forced output lies {offset * 1e3:.1f} mV off the load "
                               f"line, more than {off_line * 1e3:.1f} mV")
    return superposed(points["code0"], [points[f"bit{bit}"] for bit in range(BITS)])


def superposition_error(swept, summed):
    """Largest code-by-code |INL| and |DNL| differences (LSB) between a sweep and a sum of bits."""
    dnl_w, inl_w = linearity(swept)
    dnl_s, inl_s = linearity(summed)
    inl = abs(worst([s - w for s, w in zip(inl_s, inl_w)]))
    dnl = abs(worst([s - w for s, w in zip(dnl_s, dnl_w)]))
    return inl, dnl


# trim sweep

TRIM_CODES = 32
TRIM_CENTRE = 16


def trim_steps(currents):
    """Steps between neighbouring trim codes and the range against code 16, all in %."""
    if len(currents) != TRIM_CODES:
        raise MeasureError(f"the trim sweep needs {TRIM_CODES} codes, got {len(currents)}")
    if not all(current > 0 for current in currents):
        raise MeasureError("a trim code gives no full-scale current")
    steps = [100 * (b / a - 1) for a, b in zip(currents, currents[1:])]
    centre = currents[TRIM_CENTRE]
    return steps, 100 * (currents[0] / centre - 1), 100 * (currents[-1] / centre - 1)


# settling

def settling_time(time, value, edge, tolerance, final=None):
    """Time from `edge` until `value` stays within `tolerance` of `final` (default: its last sample)."""
    _increasing(time, "time")
    if not tolerance > 0:
        raise MeasureError("the settling tolerance must be positive")
    if not time[0] <= edge < time[-1]:
        raise MeasureError("the edge lies outside the record")
    if final is None:
        final = value[-1]
    last_out = None
    for t, v in zip(time, value):
        if t >= edge and abs(v - final) > tolerance:
            last_out = t
    if last_out is None:
        return 0.0
    index = time.index(last_out)
    # interpolate the crossing into the band between the last sample outside and the next one
    t0, t1 = time[index], time[index + 1]
    e0, e1 = abs(value[index] - final), abs(value[index + 1] - final)
    share = (e0 - tolerance) / (e0 - e1) if e0 != e1 else 0.0
    settle_at = t0 + share * (t1 - t0)
    if settle_at > edge + 0.8 * (time[-1] - edge):
        raise MeasureError("the record ends before the output has stayed settled for a fifth of it")
    return settle_at - edge


def check_record_end(time, value, final, tolerance, stretch):
    """Refuses a record whose last `stretch` (s) leaves the band, or whose slope would carry it out.

    The slope is a least-squares line over the stretch, carried on for one more stretch.
    """
    _increasing(time, "time")
    if not tolerance > 0:
        raise MeasureError("the settling tolerance must be positive")
    if not 0 < stretch < time[-1] - time[0]:
        raise MeasureError("the end stretch does not fit in the record")
    tail = [(t, v) for t, v in zip(time, value) if t >= time[-1] - stretch]
    if len(tail) < 3:
        raise MeasureError("the end stretch holds fewer than three samples")
    worst_error = max(abs(v - final) for _, v in tail)
    if worst_error > tolerance:
        raise MeasureError(f"the record's end lies {worst_error * 1e3:.3g} mV from the operating point, "
                           f"outside the {tolerance * 1e3:.3g} mV band")
    mean_t = sum(t for t, _ in tail) / len(tail)
    mean_v = sum(v for _, v in tail) / len(tail)
    slope = (sum((t - mean_t) * (v - mean_v) for t, v in tail)
             / sum((t - mean_t) ** 2 for t, _ in tail))
    projected = mean_v + slope * (time[-1] + stretch - mean_t)
    if abs(projected - final) > tolerance:
        raise MeasureError(f"the record's end is still moving ({slope * 1e-3:.3g} mV/us) and leaves "
                           f"the band within {stretch * 1e6:.3g} us")
    return slope


def glitch(time, value, edge, final, stop=None):
    """Wrong-way peak (V) and area (V s) of a step after `edge`, up to `stop` (default: the record's end).

    Wrong-way is any excursion beyond the level at the edge, away from `final`.
    """
    before = value_at(time, value, edge)
    if final == before:
        raise MeasureError("the step has no direction")
    if stop is None:
        stop = time[-1]
    if not edge < stop <= time[-1]:
        raise MeasureError(f"the record ends at {time[-1]:g} s, before the window ends at {stop:g} s")
    direction = 1.0 if final > before else -1.0
    points = [(edge, 0.0)]
    points += [(t, -direction * (v - before)) for t, v in zip(time, value) if edge < t < stop]
    points.append((stop, -direction * (value_at(time, value, stop) - before)))
    peak, area = 0.0, 0.0
    for (t0, e0), (t1, e1) in zip(points, points[1:]):
        peak = max(peak, e1)
        if e0 >= 0 and e1 >= 0:
            area += 0.5 * (e0 + e1) * (t1 - t0)
        elif e0 > 0 or e1 > 0:
            # only the part of the segment beyond the starting level
            high = max(e0, e1)
            area += 0.5 * high * (t1 - t0) * high / abs(e1 - e0)
    return peak, area


# windows of a transient

def window_mean(time, value, start, stop):
    """Time average of a piecewise-linear record over [start, stop]."""
    _increasing(time, "time")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g}..{stop:g} lies outside the record")
    area = 0.0
    for t0, t1, v0, v1 in zip(time, time[1:], value, value[1:]):
        a, b = max(t0, start), min(t1, stop)
        if b <= a:
            continue
        va = v0 + (v1 - v0) * (a - t0) / (t1 - t0)
        vb = v0 + (v1 - v0) * (b - t0) / (t1 - t0)
        area += 0.5 * (va + vb) * (b - a)
    return area / (stop - start)


def value_at(time, value, at):
    _increasing(time, "time")
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:g} lies outside the record")
    for t0, t1, v0, v1 in zip(time, time[1:], value, value[1:]):
        if t0 <= at <= t1:
            return v0 + (v1 - v0) * (at - t0) / (t1 - t0)
    raise MeasureError(f"{at:g} not found in the record")


# start-up

def startup_time(time, current, live, start=0.0, band=0.01, expected=FULL_SCALE, spread=0.1):
    """Time from `start` until `current` stays within `band` of its final value.

    The final value must itself lie within `band` of `live`, the same trimmed part's operating-point
    current at this supply and temperature: a part that settles elsewhere has not started. `live`
    must lie within `spread` of `expected`, or the operating point was not the live one either.
    """
    if not abs(live - expected) <= spread * expected:
        raise MeasureError(f"the operating-point current {live:.4g} A is not the live one "
                           f"(expected {expected:.4g} A within {spread:.0%})")
    final = current[-1]
    if abs(final - live) > band * live:
        raise MeasureError(f"the output settles at {final:.4g} A, not at the live current "
                           f"{live:.4g} A: the part did not start")
    return settling_time(time, current, record_start(time, start), band * final)


def record_start(time, start):
    """`start`, moved to the first sample when it lies less than 1 ns before it.

    wrdata drops the point at t = 0, so a count from the record's start begins at its first sample.
    """
    return time[0] if time[0] - 1e-9 <= start < time[0] else start


def check_from_zero(first_samples, limit=0.05):
    """Refuses a start-up record whose bias nodes do not begin within `limit` (V) of zero.

    `first_samples` maps a node's name to its first sample. A nodeset that leaks into a uic run
    starts its nodes at the guess, and the record then times a part that was already running.
    """
    if not first_samples:
        raise MeasureError("no bias node to check the starting state on")
    late = {name: value for name, value in first_samples.items() if abs(value) > limit}
    if late:
        named = ", ".join(f"{name} {value * 1e3:.0f} mV" for name, value in late.items())
        raise MeasureError(f"the record does not start from zero: {named} at the first sample")


def excursion(supply, nodes):
    """Largest distance (V) by which any of `nodes` leaves the rails, above `supply` or below 0.

    Every node is sampled on the same scale as `supply`. A record that stays within the rails
    gives 0.
    """
    if not nodes:
        raise MeasureError("no inner node to judge")
    worst_excursion = 0.0
    for node in nodes:
        if len(node) != len(supply):
            raise MeasureError("an inner node and the supply have different lengths")
        for vdd, value in zip(supply, node):
            worst_excursion = max(worst_excursion, value - vdd, -value)
    return worst_excursion


# compliance

def compliance_lsb(currents, lsb):
    if not lsb > 0:
        raise MeasureError("the LSB must be positive")
    if len(currents) < 2:
        raise MeasureError("compliance needs at least two points")
    return (max(currents) - min(currents)) / lsb


# the stepped codes of the function bench

def code_errors(levels, lsb_codes=(0, 255)):
    """Errors in LSB of settled currents {code: current} against the line through codes 0 and 255."""
    low, high = lsb_codes
    if low not in levels or high not in levels:
        raise MeasureError("codes 0 and 255 are needed for the line")
    lsb = (levels[high] - levels[low]) / (high - low)
    if not lsb > 0:
        raise MeasureError("the full scale is not positive")
    return {code: (current - levels[low]) / lsb - code for code, current in levels.items()}


# code edges against the output's own pole

ALIGN_ABOVE_CODES = 8


def parse_codes(text):
    try:
        codes = [int(field) for field in text.split(",")]
    except ValueError:
        raise MeasureError(f"not a list of codes: {text!r}") from None
    if len(codes) < 2 or any(not 0 <= code <= CODES for code in codes):
        raise MeasureError(f"{text!r}: expected two or more codes from 0 to {CODES}")
    return codes


def parse_edges(text):
    """Edges written as 127-128, separated by commas: returns [(from, to)]."""
    edges = []
    for field in text.split(","):
        try:
            before, after = (int(part) for part in field.split("-"))
        except ValueError:
            raise MeasureError(f"{field!r} is not an edge such as 127-128") from None
        edges.append((before, after))
    return edges


def read_operating_points(path):
    """The deck's operating points from `CODE VOUT C G` lines: {code: (V, F, S)}."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    points = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise MeasureError(f"{path}:{number}: expected code, voltage, capacitance and "
                               f"conductance: {line!r}")
        try:
            code, volt, capacitance, conductance = (float(field) for field in fields)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line!r}") from None
        if not all(math.isfinite(value) for value in (code, volt, capacitance, conductance)):
            raise MeasureError(f"{path}:{number}: not finite: {line!r}")
        if not code.is_integer() or not 0 <= code <= CODES:
            raise MeasureError(f"{path}:{number}: {fields[0]} is not a code")
        code = int(code)
        if code in points:
            raise MeasureError(f"{path}:{number}: code {code} is listed twice")
        if not (capacitance > 0 and conductance > 0):
            raise MeasureError(f"{path}:{number}: code {code} has a capacitance or conductance "
                               "that is not positive")
        points[code] = (volt, capacitance, conductance)
    if not points:
        raise MeasureError(f"{path} lists no code")
    return points


# the off side is judged settled within 10 mV of the output; its settled level over the last 100 ns of a code
OFFSIDE_BAND = 10e-3
OFFSIDE_TAIL = 100e-9
# vectors in the edge deck's edges_nodes.dat: IOUTBI, VBN, VBC, VBD, SW7, SWB7, SW0, SWB0
EDGES_NODES = 8


def single_pole(t, before, after, t0, tau):
    if t < t0:
        return before
    return after + (before - after) * math.exp(-(t - t0) / tau)


def crossing_time(time, value, start, stop, level, rising):
    """First time in [start, stop] at which the record reaches `level`, rising or falling."""
    def passed(v):
        return v >= level if rising else v <= level

    if passed(value_at(time, value, start)):
        raise MeasureError(f"the output is already past {level:.4g} V at {start:g} s")
    lowest = bisect.bisect_left(time, start)
    for k in range(bisect.bisect_right(time, start), len(time)):
        if time[k - 1] >= stop:
            break
        if not passed(value[k]):
            continue
        if time[k - 1] < start:
            v_start = value_at(time, value, start)
            found = start + (level - v_start) / (value[k] - v_start) * (time[k] - start)
        else:
            found = _cubic_crossing(time, value, k, lowest, level, passed)
        if found <= stop:
            return found
        break
    raise MeasureError(f"the output does not reach {level:.4g} V between {start:g} s and {stop:g} s")


def _cubic_crossing(time, value, k, lowest, level, passed):
    # A chord between two samples misplaces the crossing of an exponential by up to dt^2 / 8 tau
    # (20 ps at 5 ns steps and 160 ns), which a 0.5 V step turns into 10 pV.s. We place it on
    # the cubic through four samples around it instead, none of them before the edge.
    for first in (k - 2, k - 1, k - 3):
        if first >= lowest and first + 3 < len(time):
            break
    else:
        return time[k - 1] + (level - value[k - 1]) / (value[k] - value[k - 1]) * (time[k] - time[k - 1])
    knots = time[first:first + 4]
    heights = value[first:first + 4]

    def cubic(t):
        total = 0.0
        for j, (knot, height) in enumerate(zip(knots, heights)):
            weight = height
            for m, other in enumerate(knots):
                if m != j:
                    weight *= (t - other) / (knot - other)
            total += weight
        return total

    low, high = time[k - 1], time[k]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if passed(cubic(middle)):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def edge_error(time, value, start, stop, ideal):
    """Area (V s) and peak (V) of |record - ideal(t)| over [start, stop].

    The difference is taken at the record's samples and joined by straight lines, so a kink of
    the ideal between two samples costs nothing.
    """
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g}..{stop:g} lies outside the record")
    low = bisect.bisect_right(time, start) - 1
    high = bisect.bisect_left(time, stop)
    points = [(time[k], value[k] - ideal(time[k])) for k in range(low, high + 1)]

    # window ends between samples
    def at(a, b, t):
        return t, a[1] + (b[1] - a[1]) * (t - a[0]) / (b[0] - a[0])

    first, last = at(points[0], points[1], start), at(points[-2], points[-1], stop)
    points[0], points[-1] = first, last

    area = 0.0
    for (t0, e0), (t1, e1) in zip(points, points[1:]):
        if e0 * e1 < 0:
            area += 0.5 * (e0 * e0 + e1 * e1) / (abs(e0) + abs(e1)) * (t1 - t0)
        else:
            area += 0.5 * abs(e0 + e1) * (t1 - t0)
    return area, max(abs(e) for _, e in points)


# the off side

def read_offside_points(path, codes):
    """The off side's operating points from `CODE V(IOUTBI) V(IOUT)` lines: {code: V(IOUTBI) - V(IOUT)}.

    Every code in `codes` must be listed exactly once and no other, so a point that the deck lost
    fails the figure rather than leaving it out.
    """
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    offsets = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise MeasureError(f"{path}:{number}: expected code, off side and output: {line!r}")
        try:
            code, offside_level, output_level = (float(field) for field in fields)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line!r}") from None
        if not all(math.isfinite(value) for value in (code, offside_level, output_level)):
            raise MeasureError(f"{path}:{number}: not finite: {line!r}")
        if not code.is_integer() or int(code) not in codes:
            raise MeasureError(f"{path}:{number}: {fields[0]} is not one of the codes {codes}")
        code = int(code)
        if code in offsets:
            raise MeasureError(f"{path}:{number}: code {code} is listed twice")
        offsets[code] = offside_level - output_level
    missing = [code for code in codes if code not in offsets]
    if missing:
        raise MeasureError(f"{path} holds no operating point for code {missing[0]}")
    return offsets


def offside(time, vout, time_n, voff, edges, hold, band=OFFSIDE_BAND, tail=OFFSIDE_TAIL):
    """Largest settled |V(IOUTBI) - V(IOUT)| (V) and longest settling time (s) of the off side.

    The settled error is the mean of |voff - vout| over the last `tail` of every held code: before
    the first edge and before each edge's hold ends. The settling time after an edge is the last
    moment within its hold at which the two lie more than `band` apart; an off side that is still
    outside the band when the hold ends reads the whole hold. The off side's record may have its own
    time points; the output is interpolated onto them.
    """
    _increasing(time_n, "the off side's time")
    if len(time_n) != len(voff):
        raise MeasureError("the off side's record has columns of different lengths")
    if time_n[0] > edges[0] - tail or time_n[-1] < edges[-1] + hold:
        raise MeasureError(f"the off side's record, {time_n[0]:g} to {time_n[-1]:g} s, does not "
                           f"cover the codes from {edges[0] - tail:g} to {edges[-1] + hold:g} s")
    _increasing(time, "time")
    if not (time[0] <= time_n[0] and time_n[-1] <= time[-1]):
        raise MeasureError("the off side's record runs outside the output's")
    difference = []
    for t, v in zip(time_n, voff):
        k = min(max(bisect.bisect_left(time, t), 1), len(time) - 1)
        t0, t1, v0, v1 = time[k - 1], time[k], vout[k - 1], vout[k]
        difference.append(abs(v - (v0 + (v1 - v0) * (t - t0) / (t1 - t0))))

    def mean_before(stop):
        picked = [d for t, d in zip(time_n, difference) if stop - tail <= t <= stop]
        if len(picked) < 2:
            raise MeasureError(f"the off side's record has under two points in the {tail:g} s before {stop:g} s")
        return sum(picked) / len(picked)

    error = max([mean_before(edges[0])] + [mean_before(edge + hold) for edge in edges])
    settle = 0.0
    for edge in edges:
        outside = [t for t, d in zip(time_n, difference) if edge < t <= edge + hold and d > band]
        if outside:
            settle = max(settle, min(outside[-1], edge + hold) - edge)
    return error, settle


# loop gain

def middlebrook(voltage_ratios, current_ratios):
    """Loop gain from a voltage injection and a current injection at the same point.

    `voltage_ratios` are -v(driver side)/v(load side) with the series source driven, and
    `current_ratios` are i(into the driver side)/i(into the load side) with the shunt source
    driven. Returns the loop gain in dB and its phase in degrees, unwrapped from the first point.
    """
    if len(voltage_ratios) != len(current_ratios):
        raise MeasureError("the two injections have different frequency points")
    gain_db, phase_deg = [], []
    for tv, ti in zip(voltage_ratios, current_ratios):
        denominator = tv + ti + 2
        if denominator == 0:
            raise MeasureError("the two injections give no loop gain (tv + ti = -2)")
        loop = (tv * ti - 1) / denominator
        if loop == 0:
            raise MeasureError("the loop gain is zero")
        gain_db.append(20 * math.log10(abs(loop)))
        phase = math.degrees(cmath.phase(loop))
        if phase_deg:
            while phase - phase_deg[-1] > 180:
                phase -= 360
            while phase - phase_deg[-1] < -180:
                phase += 360
        phase_deg.append(phase)
    return gain_db, phase_deg


def loop_figures(freq, gain_db, phase_deg):
    """Phase margin (deg), unity-gain frequency (Hz) and low-frequency gain (dB) of a loop gain.

    The phase is unwrapped and starts near 0 degrees for negative feedback. A gain that comes back
    above 0 dB crosses down again, so every downward crossing is judged: the margin is the least
    of them, and the unity-gain frequency is the first.
    """
    _increasing(freq, "frequency")
    if not abs(phase_deg[0]) < 45:
        raise MeasureError(f"the loop gain starts at {phase_deg[0]:.1f} deg: not negative feedback")
    if not gain_db[0] > 0:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    margins, crossings = [], []
    for k in range(len(freq) - 1):
        if gain_db[k] >= 0 > gain_db[k + 1]:
            share = gain_db[k] / (gain_db[k] - gain_db[k + 1])
            ugf = math.exp(math.log(freq[k]) + share * (math.log(freq[k + 1]) - math.log(freq[k])))
            phase = phase_deg[k] + share * (phase_deg[k + 1] - phase_deg[k])
            margin = 180 + phase
            if not -180 < margin <= 180:
                raise MeasureError(f"the phase at the crossing near {ugf:.4g} Hz is {phase:.1f} deg, "
                                   "more than half a turn from the start: the margin is undecided")
            margins.append(margin)
            crossings.append(ugf)
    if not margins:
        raise MeasureError("the loop gain never crosses 1 in the swept range")
    if gain_db[-1] >= 0:
        raise MeasureError("the loop gain ends above 1: a later crossing lies outside the swept range")
    return min(margins), crossings[0], gain_db[0]


# the benches' production trim

def read_trim(path):
    """The deck's trim record: (chosen code, {code: reading in A}) from `CODE CODE1 I1 CODE2 I2 ...`."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    fields = path.read_text().split()
    if len(fields) < 3 or len(fields) % 2 != 1:
        raise MeasureError(f"{path}: expected a code and pairs of code and reading")
    try:
        chosen = int(fields[0])
        pairs = [(int(fields[k]), float(fields[k + 1])) for k in range(1, len(fields), 2)]
    except ValueError:
        raise MeasureError(f"{path}: not codes and readings: {' '.join(fields)!r}") from None
    readings = {}
    for code, current in pairs:
        if code in readings:
            raise MeasureError(f"{path}: trim code {code} was measured twice")
        readings[code] = current
    return chosen, readings


def check_trim(chosen, readings):
    """Replays the tester's rule on the deck's readings; raises unless it picks the deck's code."""
    asked = []

    def measure(code):
        asked.append(code)
        if code not in readings:
            raise MeasureError(f"the tester's rule measures trim code {code}, which the deck did not")
        return readings[code]

    try:
        code, _, _ = trim.choose(measure)
    except trim.TrimError as error:
        raise MeasureError(f"the tester's rule refuses the deck's readings: {error}") from None
    if sorted(asked) != sorted(readings):
        raise MeasureError(f"the deck measured trim codes {sorted(readings)}, the tester's rule "
                           f"{sorted(asked)}")
    if code != chosen:
        raise MeasureError(f"the deck chose trim code {chosen}, the tester's rule {code}")
    return code


# the extracted array's couplings

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
               "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    """A SPICE value such as 1.2e-16, 0.12f or 3meg."""
    lowered = text.lower()
    for suffix in sorted(SPICE_SCALE, key=len, reverse=True):
        if lowered.endswith(suffix):
            number, scale = lowered[:-len(suffix)], SPICE_SCALE[suffix]
            break
    else:
        number, scale = lowered, 1.0
    try:
        value = float(number) * scale
    except ValueError:
        raise MeasureError(f"{text!r} is not a SPICE number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{text!r} is not finite")
    return value


def read_subcircuit(path, cell):
    """Transistors [(drain, gate, source)] and capacitances {frozenset of two nets: F} of one subcircuit.

    Net names are upper-cased, as ngspice reads them. Continuation lines are joined. A capacitor
    between a net and itself is left out.
    """
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside, found, ended = False, False, False
    transistors, capacitances = [], {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell.lower()
            found = found or inside
            continue
        if keyword == ".ends":
            ended = ended or inside
            inside = False
            continue
        if not inside:
            continue
        kind = keyword[0]
        if kind in "xm":
            if len(fields) < 5:
                raise MeasureError(f"{path}: a device with under four nets: {line!r}")
            drain, gate, source = (field.upper() for field in fields[1:4])
            transistors.append((drain, gate, source))
        elif kind == "c":
            if len(fields) < 4:
                raise MeasureError(f"{path}: a capacitor without two nets and a value: {line!r}")
            first, second = fields[1].upper(), fields[2].upper()
            if first != second:
                pair = frozenset((first, second))
                capacitances[pair] = capacitances.get(pair, 0.0) + spice_number(fields[3])
    if not found:
        raise MeasureError(f"{path} holds no subcircuit {cell}")
    if not ended:
        raise MeasureError(f"{path}: subcircuit {cell} has no .ends")
    return transistors, capacitances


def steering_couplings(transistors, capacitances, bits=BITS):
    """Every unit's steering node and its coupling to its own SW and SWB lines.

    A unit's switch has its gate on SWk and one end on IOUT; its other end is the steering node.
    Returns [(node, bit, C to SWk, C to SWBk)] in F, one for each of the 2**bits - 1 units.
    """
    units = {}
    for drain, gate, source in transistors:
        if not (gate.startswith("SW") and gate[2:].isdigit() and int(gate[2:]) < bits):
            continue
        ends = {drain, source}
        if "IOUT" not in ends or len(ends) != 2:
            continue
        (node,) = ends - {"IOUT"}
        if node in units:
            raise MeasureError(f"steering node {node} has two switches")
        units[node] = int(gate[2:])
    for bit in range(bits):
        count = sum(1 for found in units.values() if found == bit)
        if count != 2 ** bit:
            raise MeasureError(f"bit {bit} has {count} units with a switch from IOUT, not {2 ** bit}")

    def coupling(first, second):
        return capacitances.get(frozenset((first, second)), 0.0)

    return [(node, bit, coupling(node, f"SW{bit}"), coupling(node, f"SWB{bit}"))
            for node, bit in sorted(units.items())]


def line_balance(capacitances, net, bits=BITS):
    """Sum over the bits of C(net, SWk) - C(net, SWBk), in F: the charge per volt that a full-scale step moves onto the net."""
    return sum(capacitances.get(frozenset((net, f"SW{bit}")), 0.0)
               - capacitances.get(frozenset((net, f"SWB{bit}")), 0.0) for bit in range(bits))


# command line, one subcommand a bench

def _run_folder(args):
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
    return Path(folder)


def _print(name, value):
    print(f"{name} = {value:.6g}")


def cmd_linearity(args):
    folder = _run_folder(args)
    if args.from_bits:
        if args.rload is None:
            raise MeasureError("--from-bits needs --rload: its points lie on the load line")
        current = bit_point_currents(folder / BIT_POINTS, args.rload, args.vload, args.off_line)
    else:
        scale, (current,) = read_wrdata(folder / "linearity.dat", 1)
        if args.rload is None:
            codes_of(scale)
        else:
            codes_on_load_line(scale, args.rload, args.vload)
            offset = load_line_offset(scale, current, args.rload, args.vload)
            if offset > args.off_line:
                raise MeasureError(f"the forced output lies {offset * 1e3:.1f} mV off the load "
                                   f"line, more than {args.off_line * 1e3:.1f} mV")
    dnl, inl = linearity(current)
    _print("dnl_lsb", abs(worst(dnl)))
    _print("inl_lsb", abs(worst(inl)))


def cmd_settle(args):
    folder = _run_folder(args)
    time, (vout,) = read_wrdata(folder / "settle.dat", 1)
    final = _read_figure(folder / "settle_op.txt")
    step = abs(final - value_at(time, vout, args.edge))
    expected = args.rload * FULL_SCALE
    if abs(step - expected) > 0.1 * expected:
        raise MeasureError(f"the operating point at code 255 lies {step:.4g} V from the code-0 level, "
                           f"not near {expected:.4g} V")
    lsb = step / CODES
    stretch = args.stretch or 0.2 * (time[-1] - args.edge)
    check_record_end(time, vout, final, 0.5 * lsb, stretch)
    _print("t_settle_us", settling_time(time, vout, args.edge, 0.5 * lsb, final) * 1e6)
    peak, area = glitch(time, vout, args.edge, final)
    _print("glitch_peak_lsb", peak / lsb)
    _print("glitch_area_pvs", area * 1e12)


def cmd_supply(args):
    time, (idd,) = read_wrdata(_run_folder(args) / "supply.dat", 1)
    means = []
    for k in range(args.windows):
        start = (k + 1 - args.share) * args.period
        means.append(window_mean(time, idd, start, (k + 1) * args.period))
    _print("idd_max_ua", max(abs(m) for m in means) * 1e6)


# the blocks whose every node the start-up run judges against the rails
STARTUP_BLOCKS = ("v(xdut.xarray.", "v(xdut.xdump.", "v(xdut.xservo.", "v(xdut.ioutbi)", "v(xdut.vbd)")


def cmd_startup(args):
    folder = _run_folder(args)
    time, (current, bias, cascode, ngate, pgate_drop) = read_wrdata(folder / "startup.dat", 5)
    check_from_zero({"VBN": bias[0], "VBC": cascode[0], "NGATE": ngate[0], "VDD - PGATE": pgate_drop[0]})
    live = _read_figure(folder / "live.txt")

    # every inner node of the array, schematic or extracted, and of the dump cascode and its
    # servo, with the off side between them, against the supply
    vectors = read_raw(folder / "startup_nodes.raw")
    if "v(vdd_n)" not in vectors:
        raise MeasureError("the record holds no supply vector v(vdd_n)")
    for block in STARTUP_BLOCKS:
        if not any(name.startswith(block) for name in vectors):
            raise MeasureError(f"the record holds no node of {block[2:-1]}")
    nodes = [vector for name, vector in vectors.items() if name.startswith(STARTUP_BLOCKS)]

    _print("t_start_us", startup_time(time, current, live, args.start) * 1e6)
    start = record_start(time, args.start)
    _print("t_vbn_us", settling_time(time, bias, start, 0.01 * bias[-1]) * 1e6)
    _print("excursion_mv", excursion(vectors["v(vdd_n)"], nodes) * 1e3)


def read_trim_sweep(path):
    """Full scale at each trim code, as the trim sweep deck writes it."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    try:
        currents = [float(field) for field in path.read_text().split()]
    except ValueError:
        raise MeasureError(f"{path}: not a list of numbers") from None
    if not all(math.isfinite(current) for current in currents):
        raise MeasureError(f"{path}: not finite")
    return currents


def cmd_trim_sweep(args):
    steps, low, high = trim_steps(read_trim_sweep(_run_folder(args) / "trim_sweep.txt"))
    _print("trim_step_max_pct", max(steps))
    _print("trim_step_min_pct", min(steps))
    _print("trim_low_pct", low)
    _print("trim_high_pct", high)


def cmd_compliance(args):
    vout, (current,) = read_wrdata(_run_folder(args) / "compliance.dat", 1)
    _increasing(vout, "the output voltage")
    if vout[0] > 0.5 + 1e-9 or vout[-1] < 1.0 - 1e-9:
        raise MeasureError("the sweep does not cover 0.5 V to 1.0 V")
    lsb = sum(current) / len(current) / CODES
    _print("di_lsb", compliance_lsb(current, lsb))


def cmd_function(args):
    folder = _run_folder(args)
    time, (current,) = read_wrdata(folder / "function.dat", 1)
    time_mid, (current_mid,) = read_wrdata(folder / "function_fs.dat", 1)
    codes = [int(code) for code in args.codes.split(",")]
    levels = {}
    for k, code in enumerate(codes):
        stop = args.start + (k + 1) * args.hold
        levels[code] = window_mean(time, current, stop - args.share * args.hold, stop)
    fs = window_mean(time_mid, current_mid, args.start - args.share * args.hold, args.start)
    _print("fs_ua", fs * 1e6)
    _print("err_lsb", abs(worst(list(code_errors(levels).values()))))


def cmd_edges(args):
    folder = _run_folder(args)
    codes = parse_codes(args.codes)
    edges = list(zip(codes, codes[1:]))
    judged = parse_edges(args.judge)
    wrong_way = parse_edges(args.wrong_way) if args.wrong_way else []
    for option, named in (("--judge", judged), ("--wrong-way", wrong_way)):
        strangers = [edge for edge in named if edge not in edges]
        if strangers:
            listed = ", ".join(f"{before}-{after}" for before, after in strangers)
            raise MeasureError(f"{option} names {listed}, which the sequence does not step through")
    if any(before == after for before, after in wrong_way):
        raise MeasureError("--wrong-way names an edge that does not change the code")
    if not (args.hold > 0 and args.window > 0):
        raise MeasureError("the hold and the window must be positive")
    if len(edges) > 1 and args.window > args.hold:
        raise MeasureError(f"the {args.window:g} s window runs into the next edge, {args.hold:g} s on")

    # operating points and the LSB
    points = read_operating_points(folder / "edges_op.txt")
    wanted = set(codes) | {0, CODES}
    missing, extra = sorted(wanted - set(points)), sorted(set(points) - wanted)
    if missing:
        raise MeasureError(f"edges_op.txt holds no operating point for code {missing[0]}")
    if extra:
        raise MeasureError(f"edges_op.txt holds code {extra[0]}, which the sequence does not step through")
    full_scale = abs(points[0][0] - points[CODES][0])
    expected = args.rload * FULL_SCALE
    if abs(full_scale - expected) > 0.1 * expected:
        raise MeasureError(f"codes 0 and 255 lie {full_scale:.4g} V apart at the operating point, "
                           f"not near {expected:.4g} V")
    lsb = full_scale / CODES
    tau = {code: points[code][1] / points[code][2] for code in codes}
    own = {code: points[code][1] - args.cload for code in (0, CODES)}
    if not all(value > 0 for value in own.values()):
        raise MeasureError(f"the output's capacitance at code 0 or {CODES} is not above the "
                           f"{args.cload:g} F load")

    # every edge, the worst of repeats
    time, (vout,) = read_wrdata(folder / "edges.dat", 1)
    _increasing(time, "time")
    impulses, peaks, wrong_peaks, wrong_areas = {}, {}, {}, {}
    for k, (before, after) in enumerate(edges):
        edge = args.start + k * args.hold
        stop = edge + args.window
        if edge < time[0]:
            raise MeasureError(f"the record starts at {time[0]:g} s, after the edge {before}-{after} "
                               f"at {edge:g} s")
        if stop > time[-1]:
            raise MeasureError(f"the record ends at {time[-1]:g} s, before the window of the edge "
                               f"{before}-{after} ends at {stop:g} s")
        v_before, v_after = points[before][0], points[after][0]
        # larger steps start their ideal where its 50% point meets the record's, so a pure
        # delay is not counted
        t0 = edge
        if abs(after - before) > ALIGN_ABOVE_CODES:
            half = crossing_time(time, vout, edge, stop, 0.5 * (v_before + v_after), v_after > v_before)
            t0 = half - tau[after] * math.log(2)
        area, peak = edge_error(time, vout, edge, stop,
                                lambda t: single_pole(t, v_before, v_after, t0, tau[after]))
        impulses[before, after] = max(impulses.get((before, after), 0.0), area)
        peaks[before, after] = max(peaks.get((before, after), 0.0), peak)
        if (before, after) in wrong_way:
            peak, area = glitch(time, vout, edge, v_after, stop)
            wrong_peaks[before, after] = max(wrong_peaks.get((before, after), 0.0), peak)
            wrong_areas[before, after] = max(wrong_areas.get((before, after), 0.0), area)

    for code in dict.fromkeys(codes):
        _print(f"tau_{code}_ns", tau[code] * 1e9)
    for code in own:
        _print(f"cout_{code}_pf", own[code] * 1e12)
    for before, after in impulses:
        _print(f"impulse_{before}_{after}_pvs", impulses[before, after] * 1e12)
        _print(f"peak_{before}_{after}_lsb", peaks[before, after] / lsb)
    for before, after in wrong_peaks:
        _print(f"wrong_way_{before}_{after}_lsb", wrong_peaks[before, after] / lsb)
        _print(f"wrong_way_{before}_{after}_pvs", wrong_areas[before, after] * 1e12)
    _print("glitch_impulse_pvs", max(impulses[edge] for edge in judged) * 1e12)
    _print("glitch_error_peak_lsb", max(peaks[edge] for edge in judged) / lsb)
    if wrong_way:
        _print("glitch_wrong_way_lsb", max(wrong_peaks.values()) / lsb)
        _print("glitch_wrong_way_pvs", max(wrong_areas.values()) * 1e12)

    if args.offside:
        # the deck's first column there is IOUTBI; the others are for the waveform review
        time_n, vectors = read_wrdata(folder / "edges_nodes.dat", EDGES_NODES)
        edge_times = [args.start + k * args.hold for k in range(len(edges))]
        error, settle = offside(time, vout, time_n, vectors[0], edge_times, args.hold)
        _print("offside_error_mv", error * 1e3)
        _print("offside_settle_us", settle * 1e6)


def cmd_offside_offset(args):
    offsets = read_offside_points(_run_folder(args) / "offside_op.txt", parse_codes(args.codes))
    for code, offset in offsets.items():
        _print(f"offset_{code}_mv", offset * 1e3)
    _print("offside_offset_mv", max(abs(offset) for offset in offsets.values()) * 1e3)


def cmd_steering(args):
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise MeasureError("no netlist: give --netlist or set SIGNOFF_NETLIST")
    transistors, capacitances = read_subcircuit(netlist, args.cell)
    units = steering_couplings(transistors, capacitances)
    _print("steer_imbalance_af", max(abs(sw - swb) for _, _, sw, swb in units) * 1e18)
    _print("steer_sw_af", max(sw for _, _, sw, _ in units) * 1e18)
    _print("steer_swb_af", max(swb for _, _, _, swb in units) * 1e18)
    _print("iout_line_balance_ff", line_balance(capacitances, "IOUT") * 1e15)


def cmd_loop(args):
    folder = _run_folder(args)
    margins, crossings, gains = [], [], []
    for code in args.codes.split(","):
        freq, voltage_ratios = read_complex(folder / f"loop_v_{code}.dat")
        freq_i, current_ratios = read_complex(folder / f"loop_i_{code}.dat")
        if freq_i != freq:
            raise MeasureError(f"code {code}: the two injections have different frequency points")
        gain_db, phase_deg = middlebrook(voltage_ratios, current_ratios)
        margin, ugf, gain = loop_figures(freq, gain_db, phase_deg)
        print(f"pm_{args.label}{code}_deg = {margin:.6g}")
        margins.append(margin)
        crossings.append(ugf)
        gains.append(gain)
    _print("pm_deg", min(margins))
    _print("ugf_hz", min(crossings))
    _print("gain_db", min(gains))


def _read_figure(path):
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    try:
        value = float(path.read_text().split()[0])
    except (ValueError, IndexError):
        raise MeasureError(f"{path} holds no number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path} holds no finite number")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the apaphasedac benches")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--trimmed", action="store_true",
                        help="the deck ran the production trim: check its code against the tester's rule")
    sub = parser.add_subparsers(dest="bench", required=True)
    lin = sub.add_parser("linearity")
    lin.add_argument("--rload", type=float, help="the sweep forces the output onto this load's line, ohm")
    lin.add_argument("--vload", type=float, default=1.0, help="the load's far end, V")
    lin.add_argument("--off-line", type=float, default=25e-3, help="largest distance from the load line, V")
    lin.add_argument("--from-bits", action="store_true",
                     help=f"sum code 0 and each bit alone from {BIT_POINTS}, not a 256-code sweep")
    settle = sub.add_parser("settle")
    settle.add_argument("--edge", type=float, required=True, help="time of the code edge, s")
    settle.add_argument("--rload", type=float, default=50e3, help="the load, ohm, for the expected step")
    settle.add_argument("--stretch", type=float, help="end of the record that must stay settled, s "
                        "(default: a fifth of the record after the edge)")
    supply = sub.add_parser("supply")
    supply.add_argument("--period", type=float, required=True, help="time a code is held, s")
    supply.add_argument("--windows", type=int, required=True)
    supply.add_argument("--share", type=float, default=0.5, help="averaged end share of each window")
    startup = sub.add_parser("startup")
    startup.add_argument("--start", type=float, default=0.0, help="time the count starts, s")
    sub.add_parser("compliance")
    sub.add_parser("trim", help="only the check of --trimmed")
    sub.add_parser("trim_sweep")
    loop = sub.add_parser("loop")
    loop.add_argument("--codes", required=True, help="codes, files loop_v_CODE.dat and loop_i_CODE.dat each")
    loop.add_argument("--label", default="t", help="each code's margin is printed as pm_LABELCODE_deg")
    function = sub.add_parser("function")
    function.add_argument("--codes", required=True)
    function.add_argument("--start", type=float, required=True, help="end of the code-255 segment, s")
    function.add_argument("--hold", type=float, required=True, help="time a code is held, s")
    function.add_argument("--share", type=float, default=0.2, help="averaged end share of each hold")
    edges = sub.add_parser("edges")
    edges.add_argument("--codes", required=True, help="the stepped codes, from the first held one")
    edges.add_argument("--start", type=float, required=True, help="time of the first code edge, s")
    edges.add_argument("--hold", type=float, required=True, help="time a code is held, s")
    edges.add_argument("--window", type=float, default=2e-6, help="time judged after each edge, s")
    edges.add_argument("--judge", default="127-128,128-127",
                       help="edges behind the glitch impulse and error peak, such as 127-128")
    edges.add_argument("--wrong-way", default="0-255,255-0",
                       help="edges whose excursion against the step is judged; empty for none")
    edges.add_argument("--cload", type=float, default=1e-12,
                       help="the load's capacitance, F, taken off the output's own")
    edges.add_argument("--rload", type=float, default=50e3,
                       help="the load, ohm, for the expected full scale")
    edges.add_argument("--offside", action="store_true",
                       help="also judge the off side against the output from edges_nodes.dat")
    offside_offset = sub.add_parser("offside_offset")
    offside_offset.add_argument("--codes", required=True, help="codes that offside_op.txt must list")
    steering = sub.add_parser("steering")
    steering.add_argument("--netlist", help="extracted netlist (default: $SIGNOFF_NETLIST)")
    steering.add_argument("--cell", default="dac_array")
    args = parser.parse_args(argv)
    try:
        if args.trimmed:
            _print("trim_code_checked", check_trim(*read_trim(_run_folder(args) / "trim.txt")))
        elif args.bench == "trim":
            raise MeasureError("the trim subcommand needs --trimmed")
        if args.bench != "trim":
            globals()["cmd_" + args.bench](args)
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
