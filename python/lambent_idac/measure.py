"""Measurements on lambent-idac simulation data: linearity, AC response, settling, drift."""

import math


class MeasureError(ValueError):
    """Raised when the data cannot give a figure."""


# table input

def read_table(path, columns):
    """Rows of floats from an ngspice wrdata file, checked for shape and finite values."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(values)

    if not rows:
        raise MeasureError(f"{path}: no data rows")
    return rows


def read_sweep(path, codes=64):
    """Currents of a wrdata file of one code sweep, which must run 0, 1, ... codes - 1."""
    rows = read_table(path, 2)
    if len(rows) != codes:
        raise MeasureError(f"{path}: {len(rows)} codes, not {codes}")
    for index, row in enumerate(rows):
        if abs(row[0] - index) > 1e-6:
            raise MeasureError(f"{path}: code {row[0]:g} in row {index + 1}, not {index}")
    return [row[1] for row in rows]


def column(rows, index):
    return [row[index] for row in rows]


# static linearity

def linearity(codes, currents):
    """DNL and INL in LSB against the end-point line.

    codes must be the consecutive integers 0..N. Returns (dnl, inl), with dnl[k] the step into code k + 1.
    """
    if len(codes) != len(currents):
        raise MeasureError("codes and currents differ in length")
    if len(codes) < 3:
        raise MeasureError("at least three codes are needed")
    for index, code in enumerate(codes):
        if abs(code - index) > 1e-6:
            raise MeasureError(f"codes must run 0, 1, 2, ... without gaps; found {code} at position {index}")

    top = len(codes) - 1
    lsb = (currents[top] - currents[0]) / top
    if not lsb > 0:
        raise MeasureError("full scale is not positive, so no LSB can be formed")

    inl = [(current - currents[0]) / lsb - code for code, current in enumerate(currents)]
    dnl = [(currents[k + 1] - currents[k]) / lsb - 1.0 for k in range(top)]
    return dnl, inl


# The linearity bench steps through every code, each held this long, and reads the level at the end of each step.
LINEARITY_START_NS = 300
LINEARITY_STEP_NS = 30


def staircase_levels(times, values, start, step, count, tail=0.2):
    """Settled level of each of count steps of length step from start: the mean over the last share of the step."""
    if not step > 0 or count < 1:
        raise MeasureError("a staircase needs a positive step and at least one level")
    if times[-1] < start + count * step - 0.5 * tail * step:
        raise MeasureError("the trace ends before the last step settles")
    return [final_value(times, values, start + k * step, start + (k + 1) * step, tail=tail) for k in range(count)]


def worst_abs(values):
    """Largest magnitude in a list, whatever its sign."""
    if not values:
        raise MeasureError("no values to judge")
    return max(abs(value) for value in values)


# small-signal response

def ac_response(frequencies, magnitudes):
    """Bandwidth (Hz, -3 dB below the lowest-frequency value) and peaking (dB above it, at least 0)."""
    if len(frequencies) != len(magnitudes):
        raise MeasureError("frequencies and magnitudes differ in length")
    if len(frequencies) < 3:
        raise MeasureError("at least three frequency points are needed")
    for left, right in zip(frequencies, frequencies[1:]):
        if not right > left:
            raise MeasureError("frequencies must rise strictly")
    if frequencies[0] <= 0:
        raise MeasureError("frequencies must be positive")
    if any(not magnitude > 0 for magnitude in magnitudes):
        raise MeasureError("magnitudes must be positive")

    reference = magnitudes[0]
    peak_db = max(0.0, 20.0 * math.log10(max(magnitudes) / reference))

    limit = reference / math.sqrt(2.0)
    for k in range(1, len(frequencies)):
        if magnitudes[k] < limit:
            # log-log interpolation between the two points that bracket the crossing
            f0, f1 = math.log(frequencies[k - 1]), math.log(frequencies[k])
            m0, m1 = math.log(magnitudes[k - 1]), math.log(magnitudes[k])
            share = (math.log(limit) - m0) / (m1 - m0)
            return math.exp(f0 + share * (f1 - f0)), peak_db
    raise MeasureError("the response never falls 3 dB within the sweep")


# settling

def final_value(times, values, start, stop, tail=0.05):
    """Mean over the last share of the window [start, stop]."""
    window = [(t, v) for t, v in zip(times, values) if start <= t <= stop]
    if len(window) < 2:
        raise MeasureError(f"no samples between {start:g} and {stop:g}")
    cut = stop - tail * (stop - start)
    settled = [v for t, v in window if t >= cut]
    if not settled:
        settled = [window[-1][1]]
    return sum(settled) / len(settled)


def settling_time(times, values, start, stop, band, final=None):
    """Time after start at which values enter final +- band for good, within [start, stop].

    final defaults to the mean over the end of the window. Fails when the last sample is outside the band.
    """
    if len(times) != len(values):
        raise MeasureError("times and values differ in length")
    if not band > 0:
        raise MeasureError("the settling band must be positive")
    if not stop > start:
        raise MeasureError("the window must have a positive length")
    for left, right in zip(times, times[1:]):
        if right < left:
            raise MeasureError("times must not fall")
    if final is None:
        final = final_value(times, values, start, stop)

    window = [(t, v) for t, v in zip(times, values) if start <= t <= stop]
    if len(window) < 2:
        raise MeasureError(f"no samples between {start:g} and {stop:g}")
    if abs(window[-1][1] - final) > band:
        raise MeasureError("the signal is still outside the band at the end of the window")

    last_out = None
    for index, (t, v) in enumerate(window):
        if abs(v - final) > band:
            last_out = index
    if last_out is None:
        return 0.0

    t0, v0 = window[last_out]
    t1, v1 = window[last_out + 1]
    edge = final + band if v0 > final else final - band
    share = (edge - v0) / (v1 - v0) if v1 != v0 else 1.0
    return t0 + share * (t1 - t0) - start


def step_shape(times, values, start, stop, before, after):
    """Dip against the step's direction and overshoot past its end, both in percent of the step.

    The step runs from the level before to the level after, starting at start; the window ends at stop.
    """
    if len(times) != len(values):
        raise MeasureError("times and values differ in length")
    if before == after:
        raise MeasureError("a step needs two different levels")
    window = [v for t, v in zip(times, values) if start <= t <= stop]
    if len(window) < 2:
        raise MeasureError(f"no samples between {start:g} and {stop:g}")
    sign = 1.0 if after > before else -1.0
    size = abs(after - before)
    dip = max(0.0, max(sign * (before - v) for v in window))
    overshoot = max(0.0, max(sign * (v - after) for v in window))
    return 100.0 * dip / size, 100.0 * overshoot / size


# output compliance

def drift_percent(voltages, currents, low, high, full_scale):
    """Peak-to-peak output current over low <= V <= high, in percent of full scale."""
    if len(voltages) != len(currents):
        raise MeasureError("voltages and currents differ in length")
    if not full_scale > 0:
        raise MeasureError("full scale must be positive")
    # a hair of slack, so that sweep points on the window's edges count
    inside = [i for v, i in zip(voltages, currents) if low - 1e-9 <= v <= high + 1e-9]
    if len(inside) < 2:
        raise MeasureError(f"fewer than two points between {low:g} V and {high:g} V")
    if min(voltages) > low + 0.02 or max(voltages) < high - 0.02:
        raise MeasureError(f"the sweep does not reach from {low:g} V to {high:g} V")
    return 100.0 * (max(inside) - min(inside)) / full_scale


# glitch at the major transitions

# Steps of the glitch bench, one every 100 ns from GLITCH_START_NS, each a code and the time of d5's edge
# against the other bits' edge in ns. 15/16, 31/32 and 47/48 are stepped up and back down with aligned edges,
# then 31/32 twice more, with d5 0.5 ns early and then 0.5 ns late.
GLITCH_STEPS = ((15, 0.0), (16, 0.0), (15, 0.0), (31, 0.0), (32, 0.0), (31, 0.0), (47, 0.0), (48, 0.0), (47, 0.0),
                (31, 0.0), (32, -0.5), (31, -0.5), (32, 0.5), (31, 0.5))
GLITCH_CODES = tuple(code for code, _ in GLITCH_STEPS)
GLITCH_SKEWS_NS = tuple(skew for _, skew in GLITCH_STEPS)
GLITCH_SKEW_BIT = 5
GLITCH_START_NS = 300
GLITCH_STEP_NS = 100
GLITCH_WINDOW_NS = 40


def glitch_step_start_ns(index):
    """Earliest pin edge of step index of the glitch bench, in ns."""
    nominal = GLITCH_START_NS + index * GLITCH_STEP_NS
    changed = GLITCH_CODES[index - 1] ^ GLITCH_CODES[index] if index > 0 else 0
    pins = [nominal + (GLITCH_SKEWS_NS[index] if bit == GLITCH_SKEW_BIT else 0.0)
            for bit in range(6) if changed >> bit & 1]
    return min(pins, default=nominal)


def glitch_edges():
    """(name, start, end of the settled level) in s of every measured transition of the glitch bench.

    The window starts at the transition's earliest pin edge. The level ends 1 ns before the next step's
    earliest pin edge, so that no sample of the next step counts in it.
    """
    edges = []
    for index in range(1, len(GLITCH_CODES)):
        before, after = GLITCH_CODES[index - 1], GLITCH_CODES[index]
        if abs(after - before) != 1:
            continue
        low = min(before, after)
        name = f"{'up' if after > before else 'down'}_{low}_{low + 1}"
        skew = GLITCH_SKEWS_NS[index]
        if skew:
            name += f"_d{GLITCH_SKEW_BIT}_{'early' if skew < 0 else 'late'}"
        if index + 1 < len(GLITCH_CODES):
            following = glitch_step_start_ns(index + 1)
        else:
            following = GLITCH_START_NS + (index + 1) * GLITCH_STEP_NS
        edges.append((name, glitch_step_start_ns(index) * 1e-9, (following - 1) * 1e-9))
    return edges


def glitch_window(times, values, start, stop):
    """Samples from start to stop, with the trace interpolated at both ends."""
    if len(times) != len(values):
        raise MeasureError("times and values differ in length")
    if not stop > start:
        raise MeasureError("the window must have a positive length")
    for left, right in zip(times, times[1:]):
        if right < left:
            raise MeasureError("times must not fall")
    if times[0] > start or times[-1] < stop:
        raise MeasureError(f"the trace does not cover {start:g} to {stop:g}")

    def at(t):
        for k in range(1, len(times)):
            if times[k] >= t:
                t0, t1 = times[k - 1], times[k]
                share = (t - t0) / (t1 - t0) if t1 > t0 else 1.0
                return values[k - 1] + share * (values[k] - values[k - 1])
        return values[-1]

    return [(start, at(start))] + [(t, v) for t, v in zip(times, values) if start < t < stop] + [(stop, at(stop))]


def glitch_area(times, values, start, stop, final):
    """Area between values and final from start to stop (trapezoids, the crossings split), in value x s."""
    points = glitch_window(times, values, start, stop)
    area = 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        e0, e1 = v0 - final, v1 - final
        if e0 * e1 < 0:
            cross = t0 + (t1 - t0) * e0 / (e0 - e1)
            area += 0.5 * (abs(e0) * (cross - t0) + abs(e1) * (t1 - cross))
        else:
            area += 0.5 * (abs(e0) + abs(e1)) * (t1 - t0)
    return area


def glitch_net(times, values, start, stop, final):
    """Signed area of values minus final from start to stop, positive above final, in value x s."""
    points = glitch_window(times, values, start, stop)
    return sum(0.5 * (v0 + v1 - 2.0 * final) * (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:]))


def glitch_peaks(times, values, start, stop, final):
    """Peak above final and dip below it from start to stop, both at least 0."""
    errors = [v - final for _, v in glitch_window(times, values, start, stop)]
    return max(0.0, max(errors)), max(0.0, -min(errors))


# stepped waveform

def stepped_sine_codes(steps=16, top=63):
    """Codes of a stepped sine from 0 to top, one period."""
    middle = top / 2.0
    return [int(round(middle + middle * math.sin(2.0 * math.pi * k / steps))) for k in range(steps)]


def step_errors(codes, levels):
    """Error of each step level against the run's own end-point line, in LSB."""
    if len(codes) != len(levels):
        raise MeasureError("codes and levels differ in length")
    low = [level for code, level in zip(codes, levels) if code == min(codes)]
    high = [level for code, level in zip(codes, levels) if code == max(codes)]
    span = max(codes) - min(codes)
    if span <= 0:
        raise MeasureError("the sequence needs two different codes")
    zero = sum(low) / len(low)
    lsb = (sum(high) / len(high) - zero) / span
    if not lsb > 0:
        raise MeasureError("full scale is not positive, so no LSB can be formed")
    return [(level - zero) / lsb - (code - min(codes)) for code, level in zip(codes, levels)]
