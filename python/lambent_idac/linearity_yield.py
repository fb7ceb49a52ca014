"""Linearity yield: bit spreads from mismatch samples, drawn around the model's code table."""

import math

import numpy

from . import measure, model
from .measure import MeasureError

BITS = 6
CODES = 2 ** BITS
PERCENTILES = (50.0, 90.0, 99.0, 99.9)
OWN_FLOOR = 1e-6
# every draw starts from numpy's default generator seeded with [DRAW_SEED, high_range]
DRAW_SEED = 6463


# inputs

def read_sweep(path):
    """Output current (uA) at codes 0..63 from a linearity.dat of the linearity bench."""
    return measure.read_sweep(path, CODES)


def read_model_table(path, high_range):
    """The model's code-to-current table (uA) of one range from a model_params.json."""
    values = model.read_parameters(path, high_range, model.table_names(high_range))
    return [values[name] * 1e6 for name in model.table_names(high_range)]


# bit currents and their spread

def bit_pattern():
    """on[code, k] is 1 where bit k is set in code."""
    return numpy.array([[(code >> k) & 1 for k in range(BITS)] for code in range(CODES)], dtype=float)


def bit_currents(currents):
    """Each bit's current, fitted over all 64 codes by least squares: I(code) = I0 + sum of the bits on.

    The fit averages a bit over every code where it is on, where I(2^k) - I(0) would read it at one code
    only, and a smooth bow of the sweep stays in the residual rather than leaking into the upper bits.
    """
    currents = numpy.asarray(currents, dtype=float)
    if currents.shape != (CODES,):
        raise MeasureError(f"expected {CODES} currents, found {currents.size}")
    design = numpy.hstack([numpy.ones((CODES, 1)), bit_pattern()])
    bits = numpy.linalg.lstsq(design, currents, rcond=None)[0][1:]
    for k, value in enumerate(bits):
        if not value > 0:
            raise MeasureError(f"bit {k} carries {value:g}, not a positive current")
    return [float(value) for value in bits]


def spread(bit_rows):
    """Relative spread of each bit over samples, and the part of it that is the bit's own.

    Returns (mean, total, own, common): mean bit currents, the standard deviation of ln(bit / mean) of
    each bit, each bit's own part and the part common to all bits (None where the bits' own scatter
    leaves no room for one). A common gain (bias and output
    mirror) moves every bit alike and drops out of ln(b_k / b_j), so with independent own parts
    var(ln b_k - ln b_j) = own_k^2 + own_j^2. The 15 pairs give the six own variances by least squares,
    each pair weighted by its own size since a sample variance scatters in proportion to itself.
    """
    values = numpy.asarray(bit_rows, dtype=float)
    if values.ndim != 2 or values.shape[1] != BITS:
        raise MeasureError(f"expected rows of {BITS} bit currents")
    if values.shape[0] < 3:
        raise MeasureError(f"at least three samples are needed, found {values.shape[0]}")
    if not numpy.all(numpy.isfinite(values)) or not numpy.all(values > 0):
        raise MeasureError("every bit current must be positive and finite")

    mean = values.mean(axis=0)
    logs = numpy.log(values / mean)
    total = logs.std(axis=0, ddof=1)

    pairs, variances = [], []
    for k in range(BITS):
        for j in range(k + 1, BITS):
            row = numpy.zeros(BITS)
            row[k] = row[j] = 1.0
            pairs.append(row)
            variances.append(numpy.var(logs[:, k] - logs[:, j], ddof=1))
    pairs, variances = numpy.array(pairs), numpy.array(variances)
    # below one part per million two bits are taken to move only together
    if not numpy.all(variances > OWN_FLOOR ** 2):
        raise MeasureError("two bits move exactly together, so their own spreads cannot be told apart")
    own_squared = numpy.linalg.lstsq(pairs / variances[:, None], numpy.ones(len(variances)), rcond=None)[0]
    for k, value in enumerate(own_squared):
        if not value > 0:
            raise MeasureError(f"bit {k}: its own variance comes out as {value:.3g}, so the samples cannot "
                               "separate it from the common gain")
    own = numpy.sqrt(own_squared)
    common_squared = float(numpy.mean(total ** 2 - own_squared))
    common = math.sqrt(common_squared) if common_squared > 0 else None
    return mean, total, own, common


def log_covariance(bit_rows):
    """Covariance of ln(bit / mean) over samples, common gain and correlations included."""
    values = numpy.asarray(bit_rows, dtype=float)
    logs = numpy.log(values / values.mean(axis=0))
    return numpy.cov(logs, rowvar=False, ddof=1)


# drawn DACs

def apply_errors(table, errors):
    """The table plus each bit's relative error, times the table's own bit current, wherever the bit is on."""
    table = numpy.asarray(table, dtype=float)
    errors = numpy.atleast_2d(numpy.asarray(errors, dtype=float))
    bits = numpy.array(bit_currents(table))
    return table[None, :] + (errors * bits[None, :]) @ bit_pattern().T


def draw_independent(table, own, count, high_range):
    """count DACs with each bit's error drawn alone from N(0, own_k)."""
    generator = numpy.random.default_rng([DRAW_SEED, high_range])
    errors = generator.standard_normal((count, BITS)) * numpy.asarray(own, dtype=float)[None, :]
    return apply_errors(table, errors)


def draw_correlated(table, covariance, count, high_range):
    """count DACs with the bit errors drawn together from the samples' covariance."""
    generator = numpy.random.default_rng([DRAW_SEED, high_range, 1])
    errors = generator.multivariate_normal(numpy.zeros(BITS), covariance, size=count, method="eigh")
    return apply_errors(table, errors)


# linearity of each DAC

def worst_linearity(currents):
    """Largest |DNL| and |INL| (LSB) of one DAC, end-point line, from measure.linearity."""
    dnl, inl = measure.linearity(list(range(CODES)), list(currents))
    return measure.worst_abs(dnl), measure.worst_abs(inl)


def worst_over(dacs):
    """Arrays of the largest |DNL| and |INL| of every DAC (one per row)."""
    figures = [worst_linearity(row) for row in numpy.asarray(dacs)]
    return numpy.array([f[0] for f in figures]), numpy.array([f[1] for f in figures])


def distribution(values):
    """Percentiles of PERCENTILES and the largest value."""
    values = numpy.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to summarise")
    return [float(p) for p in numpy.percentile(values, PERCENTILES)] + [float(values.max())]


def share_within(values, limit):
    """Share of values at most limit, and the count above it."""
    values = numpy.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to judge")
    above = int(numpy.count_nonzero(values > limit))
    return 1.0 - above / values.size, above


def superposition_error(sweeps):
    """Largest |INL| difference (LSB) between each sample and its rebuild from the samples' mean sweep
    plus its own bit errors, over every code and sample. It measures what the bit model misses."""
    sweeps = numpy.asarray(sweeps, dtype=float)
    mean = sweeps.mean(axis=0)
    bits = numpy.array([bit_currents(row) for row in sweeps])
    rebuilt = mean[None, :] + (bits - bits.mean(axis=0)) @ bit_pattern().T
    worst = 0.0
    for sample, rebuild in zip(sweeps, rebuilt):
        _, inl = measure.linearity(list(range(CODES)), list(sample))
        _, inl_rebuilt = measure.linearity(list(range(CODES)), list(rebuild))
        worst = max(worst, max(abs(a - b) for a, b in zip(inl, inl_rebuilt)))
    return worst


def range_yield(sweeps, table, count, high_range, limits):
    """Everything the yield note prints for one range.

    limits is a list of (row, figure, limit in LSB) with figure "dnl" or "inl"; a DAC is within a row's
    limit when its largest |figure| is at most the limit.
    """
    if count < 1:
        raise MeasureError("at least one DAC must be drawn")
    for row, figure, _ in limits:
        if figure not in ("dnl", "inl"):
            raise MeasureError(f"row {row}: figure must be dnl or inl, not {figure!r}")
    bit_rows = [bit_currents(sweep) for sweep in sweeps]
    mean, total, own, common = spread(bit_rows)
    sample_dnl, sample_inl = worst_over(sweeps)
    table_dnl, table_inl = worst_linearity(table)
    result = {
        "samples": len(sweeps),
        "mean_bits_ua": [float(v) for v in mean],
        "table_bits_ua": bit_currents(table),
        "total_pct": [float(100 * v) for v in total],
        "own_pct": [float(100 * v) for v in own],
        "common_pct": None if common is None else 100 * common,
        "table_dnl": table_dnl,
        "table_inl": table_inl,
        "sample_dnl": [float(v) for v in sample_dnl],
        "sample_inl": [float(v) for v in sample_inl],
        "superposition_lsb": superposition_error(sweeps),
        "draws": {},
    }
    for name, dacs in (("independent", draw_independent(table, own, count, high_range)),
                       ("correlated", draw_correlated(table, log_covariance(bit_rows), count, high_range))):
        worst = dict(zip(("dnl", "inl"), worst_over(dacs)))
        result["draws"][name] = {
            "count": count,
            "dnl": distribution(worst["dnl"]),
            "inl": distribution(worst["inl"]),
            "within": {row: share_within(worst[figure], limit) for row, figure, limit in limits},
        }
    return result
