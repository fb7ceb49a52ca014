"""Data of the datasheet's plots, read from the run folders that signoff's benches wrote."""

import math
import os
import re

from . import measure, ratio
from .cli import FULL_SCALE_UA, RISING_RAMP_S
from .measure import MeasureError

RUN_NAME = re.compile(r"^(?P<corner>.+?)(?:_code_(?P<code>\d+))?(?:_high_range_(?P<high_range>[01]))?"
                      r"(?:_sample_(?P<sample>\d+))?$")
RUN_HEADER = re.compile(r"^\* run at (?P<corner>\S+), (?P<vdd>[-+0-9.eE]+) V, (?P<temp>[-+0-9.eE]+) C\s*$",
                        re.MULTILINE)
EXTRACTED_MARK = "* mirror_core, extracted by Magic"
INCLUDE = re.compile(r'^\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)
CODES = 64
# the compliance plot's currents are taken against the output at the load's nominal return
COMPLIANCE_REFERENCE_V = 1.2


# run folders

def run_name(corner, code=None, high_range=None, sample=None):
    """The folder name that signoff gives one run: corner, then the parameters that were swept, then the sample."""
    name = corner
    if code is not None:
        name += f"_code_{code}"
    if high_range is not None:
        name += f"_high_range_{high_range}"
    if sample is not None:
        name += f"_sample_{sample}"
    return name


def parse_run_name(name):
    """Corner, code, high_range and sample of a run folder's name; parameters that are absent are None."""
    match = RUN_NAME.match(name)
    if not match:
        raise MeasureError(f"cannot read the run folder name {name!r}")
    fields = {"corner": match["corner"]}
    for key in ("code", "high_range", "sample"):
        fields[key] = None if match[key] is None else int(match[key])
    return fields


def bench_runs(spec_folders, bench):
    """Run folder name -> path of one bench, gathered from the spec folders of one or more signoff runs."""
    runs = {}
    found = False
    for spec in spec_folders:
        folder = os.path.join(spec, bench)
        if not os.path.isdir(folder):
            continue
        found = True
        for name in sorted(os.listdir(folder)):
            path = os.path.join(folder, name)
            if not os.path.isdir(path):
                continue
            if name in runs:
                raise MeasureError(f"run {bench}/{name} is in two folders: {runs[name]} and {path}")
            runs[name] = path
    if not found:
        raise MeasureError(f"no folder {bench}/ in {', '.join(spec_folders)}")
    if not runs:
        raise MeasureError(f"the {bench}/ folder holds no run")
    return runs


def find_run(runs, bench, **fields):
    name = run_name(**fields)
    if name not in runs:
        raise MeasureError(f"no run {bench}/{name}; the runs there are {', '.join(sorted(runs))}")
    return runs[name]


def sample_runs(runs, bench, corner, high_range):
    """(sample, path) of every mismatch sample at one corner and range, by sample number."""
    found = []
    for name, path in runs.items():
        fields = parse_run_name(name)
        if fields["corner"] == corner and fields["high_range"] == high_range and fields["code"] is None \
                and fields["sample"] is not None:
            found.append((fields["sample"], path))
    if not found:
        raise MeasureError(f"no mismatch sample of {bench} at {corner}, high_range {high_range}")
    return sorted(found)


def data_file(folder, name):
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise MeasureError(f"missing {path}")
    return path


def netlist_source(folder):
    """How the run simulated mirror_core, from its cells.spice: ("extracted", None), ("schematic", None) or
    ("included", path) for a netlist that the configuration names."""
    path = data_file(folder, "cells.spice")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("* The cells of bench"):
        raise MeasureError(f"{path} does not begin as signoff writes it")
    if EXTRACTED_MARK in lines:
        return "extracted", None
    included = [INCLUDE.match(line)[1] for line in lines if INCLUDE.match(line)]
    if len(included) > 1:
        raise MeasureError(f"{path} includes {len(included)} netlists, not one")
    if included:
        return "included", included[0]
    if "* mirror_core" in lines:
        return "schematic", None
    raise MeasureError(f"{path} holds no mirror_core")


EXTRACTED_CELL = re.compile(r"^\* (\w+), extracted by Magic$")


def extracted_cells(folder):
    """Names of the cells that a run simulated from their extracted netlists, from its cells.spice."""
    with open(data_file(folder, "cells.spice")) as handle:
        return sorted(match[1] for match in map(EXTRACTED_CELL.match, handle.read().splitlines()) if match)


def run_header(folder):
    """Corner, supply and temperature of a deck run, from the first line of its run.sp."""
    path = data_file(folder, "run.sp")
    with open(path) as handle:
        text = handle.read(4096)
    match = RUN_HEADER.search(text)
    if not match:
        raise MeasureError(f"{path} has no line '* run at CORNER, VDD V, TEMP C'")
    return match["corner"], float(match["vdd"]), float(match["temp"])


# readers of the benches' files

def ac_response_db(path):
    """Frequency (Hz), magnitude in dB against the lowest frequency, bandwidth (Hz) and peaking (dB)."""
    rows = measure.read_table(path, 2)
    frequencies, magnitudes = measure.column(rows, 0), measure.column(rows, 1)
    try:
        bandwidth, peak = measure.ac_response(frequencies, magnitudes)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    relative = [20.0 * math.log10(value / magnitudes[0]) for value in magnitudes]
    return frequencies, relative, bandwidth, peak


def current_trace(path):
    """Time (s) and output current (uA) of a transient, time rising."""
    rows = measure.read_table(path, 2)
    times = measure.column(rows, 0)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    for left, right in zip(times, times[1:]):
        if not right > left:
            raise MeasureError(f"{path}: time does not rise at {right:g} s")
    return times, measure.column(rows, 1)


def linearity_errors(path):
    """Codes, DNL and INL (LSB) of one linearity sweep; dnl[k] is the step into code k + 1."""
    rows = measure.read_table(path, 2)
    if len(rows) != CODES:
        raise MeasureError(f"{path}: {len(rows)} codes, not {CODES}")
    codes = measure.column(rows, 0)
    try:
        dnl, inl = measure.linearity(codes, measure.column(rows, 1))
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return [int(round(code)) for code in codes], dnl, inl


def compliance_change(path, high_range, top):
    """Output voltage, change of the output current against its value at 1.2 V (percent of full scale),
    and the drift that the compliance row judges over 0.6 V to top, from the rising ramp alone."""
    full_scale = FULL_SCALE_UA[high_range]
    rows = [row for row in measure.read_table(path, 3) if row[0] >= RISING_RAMP_S]
    if len(rows) < 2:
        raise MeasureError(f"{path} holds nothing of the rising ramp")
    voltages, currents = measure.column(rows, 1), measure.column(rows, 2)
    for left, right in zip(voltages, voltages[1:]):
        if right < left:
            raise MeasureError(f"{path}: the output voltage falls at {right:g} V on the rising ramp")
    try:
        drift = measure.drift_percent(voltages, currents, 0.6, top, full_scale)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    reference = interpolate(voltages, currents, COMPLIANCE_REFERENCE_V, path)
    change = [100.0 * (current - reference) / full_scale for current in currents]
    return voltages, change, drift


def interpolate(xs, ys, x, source):
    for k in range(1, len(xs)):
        if xs[k - 1] <= x <= xs[k]:
            if xs[k] == xs[k - 1]:
                return ys[k]
            share = (x - xs[k - 1]) / (xs[k] - xs[k - 1])
            return ys[k - 1] + share * (ys[k] - ys[k - 1])
    raise MeasureError(f"{source}: the sweep does not reach {x:g}")


def ratio_value(folder):
    """r = R gm1 as the ratio bench printed it in ratio.log."""
    path = data_file(folder, "ratio.log")
    with open(path) as handle:
        text = handle.read()
    try:
        return ratio.read_figures(text, ("r_ratio",))["r_ratio"]
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
