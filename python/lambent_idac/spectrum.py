"""Harmonics of a periodic output-current waveform over a whole number of its periods."""

import math
from dataclasses import dataclass

import numpy as np

from . import measure
from .measure import MeasureError

# Method: the Fourier coefficient of each harmonic is the exact integral of the piecewise-linear
# waveform through the simulator's own time points over an integer number of periods, so there is
# no window function, no resampling and no leakage between harmonics.

HIGHEST = 7
# at least this many time points in each period, and no gap longer than this share of a period
MIN_POINTS_PER_PERIOD = 64
MAX_GAP_SHARE = 1.0 / 64
# samples per period for the periodicity check
CHECK_POINTS = 4096
# the part of the window that does not repeat from period to period, against the fundamental
APERIODIC_LIMIT_DB = -40.0
# the fundamental carries at least this share of the AC power of a sine
FUNDAMENTAL_SHARE = 0.5
# below this the series of F0 and F1 is used, which the closed forms lose to cancellation
SERIES_BELOW = 0.1
SERIES_TERMS = 10


@dataclass
class Spectrum:
    dc: float                 # mean over the window
    fundamental: float        # peak amplitude of the first harmonic
    phase: float              # its sine phase at the window's start, rad
    harmonics_dbc: dict       # order -> level against the fundamental, dB
    thd_db: float             # 2nd to highest, power sum against the fundamental
    aperiodic_db: float       # rms of what does not repeat, against the fundamental's rms
    periods: int
    delay: float = None       # lag of the fundamental behind the reference, s

    def largest(self):
        """Order and level of the largest harmonic (2nd up)."""
        order = max(self.harmonics_dbc, key=lambda k: self.harmonics_dbc[k])
        return order, self.harmonics_dbc[order]


def read_waveform(path):
    """Times and values from a wrdata file of two columns."""
    rows = measure.read_table(path, 2)
    times = np.array(measure.column(rows, 0))
    values = np.array(measure.column(rows, 1))
    check_times(times)
    return times, values


def check_times(times):
    if len(times) < 2:
        raise MeasureError("a waveform needs at least two points")
    if np.any(np.diff(times) < 0):
        index = int(np.argmax(np.diff(times) < 0))
        raise MeasureError(f"times fall after point {index + 1} ({times[index]:g} s)")


def _series(theta, offset):
    """sum over n of (-j theta)^n / (n! (n + offset)), for F0 (offset 1) and F1 (offset 2)."""
    total = np.zeros_like(theta, dtype=complex)
    power = np.ones_like(theta, dtype=complex)
    factorial = 1.0
    for n in range(SERIES_TERMS):
        if n:
            power = power * (-1j * theta)
            factorial *= n
        total += power / (factorial * (n + offset))
    return total


def _weights(theta):
    """F0 = integral of exp(-j theta u) and F1 = integral of u exp(-j theta u), u from 0 to 1."""
    small = np.abs(theta) < SERIES_BELOW
    safe = np.where(small, 1.0, theta)
    turn = np.exp(-1j * safe)
    f0 = np.where(small, _series(theta, 1), (1 - turn) / (1j * safe))
    f1 = np.where(small, _series(theta, 2), (turn * (1 + 1j * safe) - 1) / safe ** 2)
    return f0, f1


def clip(times, values, start, stop):
    """The piecewise-linear waveform between start and stop, with points added at both ends."""
    # rounding in the caller's sums of steps may put an end a hair past the data
    slack = 1e-9 * (stop - start)
    if start < times[0] - slack or stop > times[-1] + slack:
        raise MeasureError(f"the window {start:g} s to {stop:g} s is not inside the data "
                           f"({times[0]:g} s to {times[-1]:g} s)")
    inside = (times > start) & (times < stop)
    ends = np.interp([start, stop], times, values)
    return (np.concatenate(([start], times[inside], [stop])),
            np.concatenate(([ends[0]], values[inside], [ends[1]])))


def coefficients(times, values, start, stop, frequencies):
    """(2 / W) times the integral of x(t) exp(-j 2 pi f (t - start)) over the window W, for each f.

    x is the straight line between the points; each segment's integral is exact.
    """
    t, x = clip(times, values, start, stop)
    left = t[:-1] - start
    width = np.diff(t)
    out = []
    for frequency in frequencies:
        omega = 2 * math.pi * frequency
        f0, f1 = _weights(omega * width)
        segments = np.exp(-1j * omega * left) * width * (x[:-1] * (f0 - f1) + x[1:] * f1)
        out.append(2 * segments.sum() / (stop - start))
    return np.array(out)


def check_sampling(times, start, stop, period):
    inside = times[(times >= start) & (times <= stop)]
    periods = (stop - start) / period
    if len(inside) < MIN_POINTS_PER_PERIOD * periods:
        raise MeasureError(f"{len(inside)} points over {periods:g} periods, fewer than "
                           f"{MIN_POINTS_PER_PERIOD} a period")
    gaps = np.diff(np.concatenate(([start], inside, [stop])))
    if gaps.max() > MAX_GAP_SHARE * period:
        raise MeasureError(f"a gap of {gaps.max():g} s between points, more than 1/{round(1 / MAX_GAP_SHARE)} "
                           "of a period")


def aperiodic_rms(times, values, start, period, periods):
    """rms of the waveform less its mean period, on CHECK_POINTS samples a period."""
    grid = start + (np.arange(periods * CHECK_POINTS) + 0.5) * (period / CHECK_POINTS)
    cycles = np.interp(grid, times, values).reshape(periods, CHECK_POINTS)
    rest = cycles - cycles.mean(axis=0)
    return float(np.sqrt(np.mean(rest ** 2))), float(np.sqrt(np.mean((cycles - cycles.mean()) ** 2)))


def wrap(angle):
    return (angle + math.pi) % (2 * math.pi) - math.pi


def analyse(times, values, period, start, periods, highest=HIGHEST, reference_phase=None,
            aperiodic_limit_db=APERIODIC_LIMIT_DB):
    """Spectrum of the waveform over periods whole periods from start.

    With reference_phase (the sine phase of the signal that drives the waveform, at the same start),
    the fundamental must lag it by less than a quarter period, or the sign is taken to be swapped.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1:
        raise MeasureError("times and values differ in shape")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(values)):
        raise MeasureError("the waveform holds a value that is not finite")
    check_times(times)
    if not (isinstance(periods, int) and periods >= 1):
        raise MeasureError(f"the window must be a whole number of periods, not {periods!r}")
    if not (math.isfinite(period) and period > 0):
        raise MeasureError(f"the period must be positive, not {period!r}")
    if not (isinstance(highest, int) and highest >= 2):
        raise MeasureError(f"the highest harmonic must be at least 2, not {highest!r}")
    stop = start + periods * period
    clip(times, values, start, stop)
    check_sampling(times, start, stop, period)

    orders = list(range(0, highest + 1))
    found = coefficients(times, values, start, stop, [k / period for k in orders])
    dc = float(found[0].real / 2)
    fundamental = float(abs(found[1]))
    if not fundamental > 1e-9 * np.abs(values).max():
        raise MeasureError("the waveform holds no fundamental")

    rest, ac = aperiodic_rms(times, values, start, period, periods)
    if not ac > 0:
        raise MeasureError("the waveform is flat")
    share = (fundamental ** 2 / 2) / ac ** 2
    if share < FUNDAMENTAL_SHARE:
        raise MeasureError(f"the fundamental holds {100 * share:.3g} % of the AC power, so the period "
                           f"{period:g} s is not the waveform's")
    aperiodic_db = 20 * math.log10(rest / (fundamental / math.sqrt(2))) if rest > 0 else -math.inf
    if aperiodic_db > aperiodic_limit_db:
        raise MeasureError(f"{aperiodic_db:.1f} dBc of the waveform does not repeat with the period "
                           f"{period:g} s (limit {aperiodic_limit_db:g} dBc)")

    levels = {}
    power = 0.0
    for k in orders[2:]:
        ratio = float(abs(found[k])) / fundamental
        power += ratio ** 2
        levels[k] = 20 * math.log10(ratio) if ratio > 0 else -math.inf
    thd_db = 10 * math.log10(power) if power > 0 else -math.inf

    # a sine's phase: x = A sin(w t + phase) gives the coefficient -j A exp(j phase)
    phase = wrap(math.atan2(found[1].imag, found[1].real) + math.pi / 2)
    delay = None
    if reference_phase is not None:
        lag = wrap(reference_phase - phase)
        if abs(lag) >= math.pi / 2:
            raise MeasureError(f"the fundamental is {math.degrees(lag):.0f} degrees off the reference's, "
                               "so the waveform's sign is swapped")
        delay = lag / (2 * math.pi) * period
    return Spectrum(dc=dc, fundamental=fundamental, phase=phase, harmonics_dbc=levels, thd_db=thd_db,
                    aperiodic_db=aperiodic_db, periods=periods, delay=delay)


def staircase(levels, step, start, periods, points=8):
    """Times and values of levels held for step each, from start, repeated periods times.

    Each change is a jump (two points at one time), and points more points split each step so that
    the staircase passes the sampling check; the first level also holds from zero to start.
    """
    if len(levels) < 2 or not step > 0 or start < 0 or points < 1:
        raise MeasureError("a staircase needs two levels, a positive step and a start at or after zero")
    times = [0.0]
    values = [levels[0]]
    for index in range(periods * len(levels)):
        level = levels[index % len(levels)]
        edge = start + index * step
        times += [edge] + [edge + step * share / points for share in range(points)]
        values += [values[-1]] + [level] * points
    times.append(start + periods * len(levels) * step)
    values.append(values[-1])
    return np.array(times), np.array(values)


def largest_difference(first, second, orders=range(2, HIGHEST + 1)):
    """Order and difference (first less second, dB) of the harmonic where two spectra differ most."""
    differences = {}
    for order in orders:
        try:
            levels = first.harmonics_dbc[order], second.harmonics_dbc[order]
        except KeyError:
            raise MeasureError(f"harmonic {order} is missing from a spectrum") from None
        if not all(math.isfinite(level) for level in levels):
            raise MeasureError(f"harmonic {order} is not a finite level in both spectra")
        differences[order] = levels[0] - levels[1]
    if not differences:
        raise MeasureError("no harmonics to compare")
    order = max(differences, key=lambda key: abs(differences[key]))
    return order, differences[order]
