#!/usr/bin/env python3
"""Harmonics of the stepped sine through the Verilog-A model and the transistors in each range, into doc/spectrum.rst."""

import argparse
import csv
import os
import subprocess
import sys
import textwrap
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from lambent_idac import measure, model, spectrum  # noqa: E402
from lambent_idac.measure import MeasureError  # noqa: E402

OUT = ROOT / "build" / "spectrum"
DOC = ROOT / "doc" / "spectrum.rst"
LIMITS = ROOT / "signoff" / "idac.limits.toml"
CORNER = "tt"
BENCH = ["signoff", "sim", "signoff/idac.toml", "model", "--corner", CORNER, "--out", "build/spectrum/signoff",
         "-j", "2"]
# the full-scale step of the transistors, beside the same step through the model
SETTLE_BENCH = ["signoff", "sim", "signoff/idac.toml", "settle", "--corner", CORNER, "--out", "build/spectrum/settle",
                "-j", "2"]
STEP_ROWS = {"step_dip": "dip", "step_overshoot": "overshoot"}
RANGES = (0, 1)
RANGE_NAME = {0: "200 uA", 1: "800 uA"}
# as the function bench: one code every 100 ns from 300 ns, 0.5 ns edges, reference and load of the fixture
START = 300e-9
STEP = 100e-9
EDGE = 0.5e-9
IREF_NOMINAL = "50.79u"
VCM = 1.2
# The model holds no slow state, so one settled period would do. 64 periods put 63 bins between
# neighbouring harmonics, where anything that does not repeat (timestep noise, drift) lands, and the
# periodicity check measures that part directly; the run takes seconds.
PERIODS = 64
SETTLE_PERIODS = 1
# longest time step: 100 points a code step, so the sampling check of spectrum.py passes with margin
MAX_STEP = 1e-9
# The function bench's reltol of 1e-4 leaves -62 dBc of the waveform differing from period to period
# (at the edges, where the time steps fall differently); 1e-6 takes that to -76 dBc at no cost in time.
RELTOL = 1e-6
# what may differ from period to period, against the fundamental
APERIODIC_LIMIT_DB = -60.0
# the images of 16 steps a period
IMAGES = (15, 17)
# The transistors run through the drivers as the function bench once did, at reltol 1e-4 with a longest time
# step of 0.5 ns. One period lets the bias loops settle; over the three after it, -81 dBc of the waveform differed
# from period to period at tt in both ranges, so the model's limit serves here too.
TRANSISTOR_PERIODS = 3
TRANSISTOR_SETTLE_PERIODS = 1
TRANSISTOR_RELTOL = 1e-4
TRANSISTOR_MAX_STEP = 0.5e-9
KIT_OSDI = Path("ihp-sg13g2/libs.tech/ngspice/osdi")
# at most two ngspice runs at once
JOBS = 2
EXTRACTED_MARK = "* mirror_core, extracted by Magic"
# the switches' large-signal figures over the corners, from the settle bench's project rows
STEP_SHAPE_RUN = "the CI run of commit 3bd7e60 that the README gives, over five corners and both ranges"
STEP_DIP = (4.1, 11.9)
STEP_OVERSHOOT = (10.0, 28.5)
WIDTH = 110


def sh(command):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def tree_state():
    commit = sh(["git", "rev-parse", "--short", "HEAD"])
    # --no-optional-locks: status must not refresh the index
    status = sh(["git", "--no-optional-locks", "status", "--porcelain"])
    if commit.returncode or status.returncode:
        return "unknown commit (git failed)"
    dirty = status.stdout.strip()
    if dirty:
        return f"commit {commit.stdout.strip()} with a dirty working tree ({len(dirty.splitlines())} files changed or new)"
    return f"commit {commit.stdout.strip()}, clean working tree"


def corner_supply():
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    for corner in corners:
        if corner["name"] == CORNER:
            return float(corner["vdd"])
    raise MeasureError(f"{LIMITS.name} has no corner {CORNER}")


# parameters

def read_parameters(path, high_range):
    return model.read_parameters(path, high_range, model.model_names(high_range))


def run_folder(bench, high_range):
    return bench / f"{CORNER}_high_range_{high_range}"


def card(both, high_range):
    """Both ranges' parameters; the reference's calibration is the running range's own."""
    values = {}
    for parameters in both.values():
        values.update({key: value for key, value in parameters.items() if key not in ("iref_cal", "viref")})
    values["iref_cal"] = both[high_range]["iref_cal"]
    values["viref"] = both[high_range]["viref"]
    return model.model_card("idac6m", values)


def table_levels(parameters, high_range, codes):
    tag = model.RANGE_TAG[high_range]
    return [parameters[f"i_{tag}_{code}"] for code in codes]


# deck

def bit_sources(codes, vdd, periods):
    lines = []
    for bit in range(6):
        level = (codes[0] >> bit) & 1
        points = [(0.0, level)]
        for index in range(periods * len(codes)):
            new = (codes[index % len(codes)] >> bit) & 1
            if new != level:
                edge = START + index * STEP
                points += [(edge, level), (edge + EDGE, new)]
                level = new
        words = [f"{t * 1e9:.3f}n {vdd * value:g}" for t, value in points]
        rows = [" ".join(words[i:i + 8]) for i in range(0, len(words), 8)]
        lines.append(f"vd{bit} d{bit}s 0 pwl(")
        lines += [f"+ {row}" for row in rows]
        lines.append("+ )")
        lines.append(f"rd{bit} d{bit}s d{bit} 50")
    return "\n".join(lines)


def deck(high_range, vdd, model_card, codes, periods):
    stop = START + (SETTLE_PERIODS + periods) * len(codes) * STEP
    return f"""* generated by tools/spectrum.py: the stepped sine through the Verilog-A model, {periods} periods
.param vdd={vdd:g} high_range={high_range} iref_nom={IREF_NOMINAL} vcm_level={VCM:g}
.option method=gear reltol={RELTOL:g}
.include {ROOT}/benches/fixture.inc
{bit_sources(codes, vdd, SETTLE_PERIODS + periods)}
{model_card}
nxdut vdd vss iref d0 d1 d2 d3 d4 d5 range iout isum idac6m

.control
set num_threads=1
set wr_singlescale
tran 0.1n {stop * 1e9:.3f}n 0 {MAX_STEP * 1e9:g}n
let iout_a = i(vsense)
wrdata spectrum.dat iout_a
.endc
.end
"""


def transistor_deck(high_range, bench, codes, periods):
    """The whole DAC from the model bench's netlist, through the drivers as in benches/function.sp."""
    folder = run_folder(bench, high_range)
    stop = START + (TRANSISTOR_SETTLE_PERIODS + periods) * len(codes) * STEP
    vdd = corner_supply()
    return f"""* generated by tools/spectrum.py: the stepped sine through the transistors, {periods} periods
.include {folder / "header.spice"}
.include {folder / "cells.spice"}
.param high_range={high_range} code=0 iref_nom={IREF_NOMINAL} vcm_level={VCM:g}
.option method=gear reltol={TRANSISTOR_RELTOL:g}
.include {ROOT}/spice/idac6.spice
.include {ROOT}/benches/fixture.inc
{bit_sources(codes, vdd, TRANSISTOR_SETTLE_PERIODS + periods)}
xdut vdd vss iref d0 d1 d2 d3 d4 d5 range iout isum idac6

.control
set num_threads=1
set wr_singlescale
tran 0.1n {stop * 1e9:.3f}n 0 {TRANSISTOR_MAX_STEP * 1e9:g}n
let iout_a = i(vsense)
wrdata spectrum.dat iout_a
.endc
.end
"""


def step_deck(high_range, vdd, model_card):
    """The settle bench's full-scale step, all bits at once, through the model."""
    return f"""* generated by tools/spectrum.py: the settle bench's full-scale step through the Verilog-A model
.param vdd={vdd:g} high_range={high_range} iref_nom={IREF_NOMINAL} vcm_level={VCM:g}
.option method=gear reltol={RELTOL:g}
.include {ROOT}/benches/fixture.inc
vbits bits 0 pwl(0 0 300n 0 300.5n {{vdd}} 400n {{vdd}} 400.5n 0)
{chr(10).join(f"rd{bit} bits d{bit} 50" for bit in range(6))}
{model_card}
nxdut vdd vss iref d0 d1 d2 d3 d4 d5 range iout isum idac6m

.control
set num_threads=1
set wr_singlescale
tran 0.01n 500n 0 0.1n
let iout_a = i(vsense)
wrdata spectrum.dat iout_a
.endc
.end
"""


def step_shape(run):
    """Dip and overshoot (%) of the rising step, with the settle bench's levels and windows."""
    times, current = spectrum.read_waveform(run.folder / "spectrum.dat")
    times, current = list(times), list(current)
    low = measure.final_value(times, current, 200e-9, 300e-9)
    high = measure.final_value(times, current, 300.25e-9, 400e-9)
    dip, overshoot = measure.step_shape(times, current, 300e-9, 400e-9, low, high)
    return {"dip": dip, "overshoot": overshoot}


def settle_figures(run, failures):
    """The transistors' dip and overshoot at tt in each range, from the settle bench's values.csv."""
    print(" ".join(SETTLE_BENCH), flush=True)
    began = time.monotonic()
    result = sh(SETTLE_BENCH)
    (OUT / "settle.log").write_text(result.stdout + result.stderr)
    run.append(f"Settle bench: `{' '.join(SETTLE_BENCH)}` ({time.monotonic() - began:.0f} s, exit "
               f"{result.returncode}, log in build/spectrum/settle.log), for the transistors' full-scale step.")
    if result.returncode:
        failures.append(f"the settle bench exited {result.returncode}, see build/spectrum/settle.log")
        return {}
    folder = OUT / "settle" / "spec"
    for r in RANGES:
        cells = folder / "settle" / f"{CORNER}_high_range_{r}" / "cells.spice"
        if not (cells.exists() and EXTRACTED_MARK in cells.read_text().splitlines()[:3]):
            failures.append(f"the settle bench's cells.spice of the {RANGE_NAME[r]} range does not show mirror_core "
                            "extracted")
    found = {}
    try:
        with open(folder / "values.csv", newline="") as handle:
            for row in csv.DictReader(handle):
                if row["row"] in STEP_ROWS:
                    found.setdefault(row["where"], {})[STEP_ROWS[row["row"]]] = float(row["value"])
    except (OSError, KeyError, ValueError) as error:
        failures.append(f"the settle bench's values.csv cannot be read: {error}")
        return {}
    figures = {}
    for r in RANGES:
        where = f"{CORNER} high_range={r}"
        if sorted(found.get(where, {})) != sorted(STEP_ROWS.values()):
            failures.append(f"the settle bench's values.csv has no dip and overshoot at {where}")
        else:
            figures[r] = found[where]
    return figures


class Run:
    """One ngspice run of a deck in its own folder under build/spectrum."""

    def __init__(self, kind, high_range, text, osdi):
        self.kind, self.high_range = kind, high_range
        self.folder = OUT / f"{kind}_high_range_{high_range}"
        self.folder.mkdir(parents=True, exist_ok=True)
        for old in ("spectrum.dat", "spectrum.log"):
            (self.folder / old).unlink(missing_ok=True)
        (self.folder / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi))
        (self.folder / "spectrum.sp").write_text(text)
        self.process = None

    def start(self):
        self.log = open(self.folder / "spectrum.log", "w")
        self.began = time.monotonic()
        self.process = subprocess.Popen(["ngspice", "-b", "spectrum.sp"], cwd=self.folder, stdout=self.log,
                                        stderr=subprocess.STDOUT)

    def finish(self):
        self.process.wait()
        self.log.close()
        self.seconds = time.monotonic() - self.began
        text = (self.folder / "spectrum.log").read_text()
        errors = [line.strip() for line in text.splitlines() if line.strip().lower().startswith("error")]
        if self.process.returncode or errors:
            detail = errors[0] if errors else f"exit {self.process.returncode}"
            raise MeasureError(f"ngspice failed in {self.folder.relative_to(ROOT)} ({detail}), see spectrum.log there")


def run_all(runs, failures):
    """Run the decks, JOBS at a time, in the order given; a failed run is listed and the rest go on."""
    waiting, running, done = list(runs), [], []
    while waiting or running:
        while waiting and len(running) < JOBS:
            waiting[0].start()
            running.append(waiting.pop(0))
        finished = running.pop(0)
        try:
            finished.finish()
            done.append(finished)
        except MeasureError as error:
            failures.append(f"{RANGE_NAME[finished.high_range]} range, {finished.kind}: {error}")
    return done


# analysis

def analyse_range(parameters, high_range, codes, periods):
    """The codes alone and the model's static table, over the model run's window."""
    period = len(codes) * STEP
    start = START + SETTLE_PERIODS * period
    stop_periods = SETTLE_PERIODS + periods
    times, levels = spectrum.staircase(codes, STEP, START, stop_periods)
    ideal = spectrum.analyse(times, levels, period, start, periods)
    times, levels = spectrum.staircase(table_levels(parameters, high_range, codes), STEP, START, stop_periods)
    table = spectrum.analyse(times, levels, period, start, periods, reference_phase=ideal.phase)
    return {"codes": ideal, "table": table}


def analyse_run(run, reference_phase, settle, periods):
    """Harmonics and images of one transient, over periods whole periods after settle."""
    period = len(measure.stepped_sine_codes()) * STEP
    start = START + settle * period
    times, current = spectrum.read_waveform(run.folder / "spectrum.dat")
    found = spectrum.analyse(times, current, period, start, periods, reference_phase=reference_phase,
                             aperiodic_limit_db=APERIODIC_LIMIT_DB)
    images = spectrum.analyse(times, current, period, start, periods, highest=max(IMAGES),
                              aperiodic_limit_db=APERIODIC_LIMIT_DB)
    return {"spectrum": found, "points": len(times), "images": [images.harmonics_dbc[k] for k in IMAGES],
            "seconds": run.seconds, "periods": periods}


# document

def level(value):
    return "below -200" if value < -200 else f"{value:.2f}"


def list_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


WAVEFORMS = (("codes", "codes alone"), ("table", "model's static table"), ("model", "model, transient"),
             ("transistors", "transistors, transient"))


def spectrum_of(found, key):
    return found[key]["spectrum"] if key in ("model", "transistors") else found[key]


def harmonic_rows(results):
    header = ["Range", "Waveform", "Fundamental (peak)"] + [f"H{k} (dBc)" for k in range(2, 8)] + ["THD (dBc)"]
    rows = [header]
    for high_range, found in results.items():
        for key, title in WAVEFORMS:
            if key not in found:
                continue
            result = spectrum_of(found, key)
            amplitude = f"{result.fundamental:.3f} LSB" if key == "codes" else f"{result.fundamental * 1e6:.2f} uA"
            rows.append([RANGE_NAME[high_range], title, amplitude]
                        + [level(result.harmonics_dbc[k]) for k in range(2, 8)] + [level(result.thd_db)])
    return rows


def run_rows(results):
    rows = [["Range", "Waveform", "Periods analysed", "Mean (uA)", "Lag behind the codes (ns)",
             "Not repeating (dBc)", "H15, H17 (dBc)", "Time points", "ngspice (s)"]]
    for high_range, found in results.items():
        for key, title in WAVEFORMS[2:]:
            if key not in found:
                continue
            run, result = found[key], found[key]["spectrum"]
            rows.append([RANGE_NAME[high_range], title, str(run["periods"]), f"{result.dc * 1e6:.2f}",
                         f"{result.delay * 1e9:.2f}", level(result.aperiodic_db),
                         ", ".join(level(image) for image in run["images"]), str(run["points"]),
                         f"{run['seconds']:.1f}"])
    return rows


def spread(results, key):
    """Largest difference of H2 to H7 between a waveform and the codes alone, over both ranges (dB)."""
    return max(abs(spectrum_of(found, key).harmonics_dbc[k] - found["codes"].harmonics_dbc[k])
               for found in results.values() if key in found for k in range(2, 8))


def paragraph(text):
    return textwrap.wrap(text, width=WIDTH) + [""]


def span(values, unit, digits=1):
    low, high = min(values), max(values)
    if f"{low:.{digits}f}" == f"{high:.{digits}f}":
        return f"{low:.{digits}f} {unit}"
    return f"{low:.{digits}f} {unit} to {high:.{digits}f} {unit}"


def comparison(results):
    """Sentences on the transistors against the model, from the ranges where both ran."""
    both = {r: found for r, found in results.items() if "model" in found and "transistors" in found}
    if not both:
        return []
    text = []
    for r, found in both.items():
        ours, theirs = found["model"]["spectrum"], found["transistors"]["spectrum"]
        order, difference = spectrum.largest_difference(theirs, ours)
        second = theirs.harmonics_dbc[2] - ours.harmonics_dbc[2]
        text.append(f"In the {RANGE_NAME[r]} range the transistors' THD is {theirs.thd_db:.2f} dBc against the "
                    f"model's {ours.thd_db:.2f} dBc, and their harmonics differ most at H{order}, "
                    f"{abs(difference):.1f} dB {'above' if difference > 0 else 'below'} the model's.")
        if order != 2:
            text.append(f"H2, which a difference between rising and falling steps raises, is {abs(second):.1f} dB "
                        f"{'above' if second > 0 else 'below'} the model's.")
    lags = [found["transistors"]["spectrum"].delay * 1e9 for found in both.values()]
    model_lags = [found["model"]["spectrum"].delay * 1e9 for found in both.values()]
    text.append(f"The transistors' fundamental lags the codes by {span(lags, 'ns')}, the model's by "
                f"{span(model_lags, 'ns')}.")
    return paragraph(" ".join(text))


def step_rows(steps):
    rows = [["Range", "Full-scale rising step", "Dip (% of the step)", "Overshoot (% of the step)"]]
    names = {"transistors": "transistors, settle bench", "model": "model, the same step"}
    for r, found in steps.items():
        for key in ("transistors", "model"):
            if key in found:
                rows.append([RANGE_NAME[r], names[key], f"{found[key]['dip']:.1f}", f"{found[key]['overshoot']:.1f}"])
    return rows


def leaves_out(steps):
    lines = paragraph(
        "The model takes the mirror's small-signal response and the static code table from the transistors, "
        "and nothing else. It leaves out what the switches and their drivers do with large signals. When a cell "
        "changes, its switch pair passes charge into node A and the output, and the bit drivers switch with some "
        "skew between them, so a full-scale rising step through the transistors first dips below its starting "
        f"value, by {STEP_DIP[0]:.1f} % to {STEP_DIP[1]:.1f} % of the step, and then overshoots by "
        f"{STEP_OVERSHOOT[0]:.1f} % to {STEP_OVERSHOOT[1]:.1f} %. These are the rows step_dip and step_overshoot "
        f"in {STEP_SHAPE_RUN}. The model has no dip. It does overshoot, since its laws carry the mirror's own "
        "large-signal response, but by less than the transistors. The table gives both at tt from this run. The "
        "dip and the difference in overshoot are what the model does not hold.")
    if steps:
        lines += list_table(step_rows(steps))
    lines += paragraph(
        "The model also has no receivers or drivers, so its output follows the code pins without their delay, "
        "and it decodes all six bits at one threshold and its pins draw no current. The transistor run above "
        "holds all of these at tt, over a few periods, and its harmonics beside the model's show what they add to "
        "the stepped sine.")
    return lines


def write_doc(run, results, steps, failures, periods):
    lines = ["Harmonics of the stepped sine (model and transistors)",
             "=====================================================", ""]
    lines += paragraph("Generated by tools/spectrum.py (`make spectrum`); do not edit by hand.")
    lines += paragraph(
        "The function bench judges the level of each step of the 16-step sine that lambent-idac drives into its "
        "load. Here we look at the same sequence as a signal. The codes 32 44 54 61 63 61 54 44 32 19 9 2 0 2 9 19 "
        "drive d0 to d5 through the fixture's 50 ohm sources with 0.5 ns edges, 100 ns a step, so the fundamental "
        "is at 625 kHz, and the DAC drives the fixture's 500 ohm and 1 pF returned to 1.2 V. Two DACs are run. The "
        "Verilog-A model (model/idac6_model.va), with its parameters taken from the transistors by the model "
        f"bench, runs {SETTLE_PERIODS + periods} periods, of which the first is left out, so that the analysis "
        f"covers {periods} whole periods ({periods * 1.6:g} us). The transistors, the whole DAC on the model "
        f"bench's netlist, run through the receivers and drivers as in the function bench for "
        f"{TRANSISTOR_SETTLE_PERIODS + TRANSISTOR_PERIODS} periods, of which the first lets the bias loops settle "
        f"and the next {TRANSISTOR_PERIODS} are analysed.")
    lines += paragraph(
        "Each harmonic is the exact Fourier integral of the piecewise-linear waveform through ngspice's own time "
        "points over that whole number of periods (python/lambent_idac/spectrum.py), so no window or resampling is "
        "involved. The model holds no slow state, and one settled period would give the same harmonics. We run "
        f"{periods} so that the run shows it. Whatever does not repeat from one period to the next (timestep "
        "noise, a drift, bias loops still settling) falls between the harmonics, and its rms against the "
        f"fundamental's is the \"not repeating\" figure below, which must stay under {APERIODIC_LIMIT_DB:g} dBc in "
        "both runs.")
    lines += paragraph(
        "The codes alone are the ideal staircase of the sequence, in LSB. Their harmonics come from rounding a sine "
        "to 64 levels, and an ideal DAC driven by this sequence gives them too. The model's static table is the "
        "staircase of the model's code-to-current table at the same codes, which adds the transistors' static "
        "nonlinearity. The 15th and 17th harmonics are the images of 16 steps a period, 1/15 and 1/17 of the "
        "fundamental (-23.5 dBc and -24.6 dBc) for a 16-step staircase of a sine. The THD sums the 2nd to the 7th "
        "harmonic and leaves the images out, and the second table gives them for the transients.")
    lines += ["Run", "---", ""]
    for item in run:
        lines += textwrap.wrap(item, width=WIDTH, initial_indent="- ", subsequent_indent="  ")
    lines += [""]
    if results:
        lines += ["Harmonics", "---------", ""]
        lines += list_table(harmonic_rows(results))
        lines += list_table(run_rows(results))
        ranges = [r for r, found in results.items() if "model" in found]
        if ranges:
            table_spread, model_spread = spread(results, "table"), spread(results, "model")
            where = "In both ranges" if len(ranges) == len(RANGES) else f"In the {RANGE_NAME[ranges[0]]} range"
            text = (f"{where} the model's 2nd to 7th harmonics lie within {model_spread:.2f} dB of the codes' own, "
                    f"and the static table's within {table_spread:.2f} dB. ")
            if model_spread < 1.0:
                text += ("At the model level the rounding of the sequence sets the distortion of the stepped sine, "
                         "and the DAC moves it by less than a dB.")
            else:
                text += "The DAC adds distortion of its own to the sequence's rounding."
            lines += paragraph(text)
        lines += comparison(results)
    lines += ["What the model leaves out", "-------------------------", ""]
    lines += leaves_out(steps)
    if failures:
        lines += ["Failures", "--------", ""]
        lines += paragraph("The run did not complete. What failed:")
        for failure in failures:
            lines += textwrap.wrap(failure, width=WIDTH, initial_indent="- ", subsequent_indent="  ")
        lines += [""]
    DOC.write_text("\n".join(lines).rstrip("\n") + "\n")


def bench_folder(args, run, failures):
    """The model bench's spec folder, after running the bench unless --bench names an earlier one."""
    if args.bench:
        bench = Path(args.bench).resolve()
        run.append(f"Model bench: not run; its parameters and netlists are read from "
                   f"{os.path.relpath(bench, ROOT)}, an earlier run at {CORNER}.")
    else:
        print(" ".join(BENCH), flush=True)
        began = time.monotonic()
        result = sh(BENCH)
        (OUT / "bench.log").write_text(result.stdout + result.stderr)
        bench = OUT / "signoff" / "spec" / "model"
        run.append(f"Model bench: `{' '.join(BENCH)}` ({time.monotonic() - began:.0f} s, exit {result.returncode}, "
                   "log in build/spectrum/bench.log). Its model_params.json files gave both ranges' parameters, and "
                   "its header.spice and cells.spice the transistors' models and netlist.")
        if result.returncode:
            failures.append(f"the model bench exited {result.returncode}, see build/spectrum/bench.log")
    extracted = []
    for r in RANGES:
        cells = run_folder(bench, r) / "cells.spice"
        extracted.append(cells.exists() and EXTRACTED_MARK in cells.read_text().splitlines()[:3])
    if all(extracted):
        run.append("Netlist: mirror_core extracted by Magic (the first lines of the bench's cells.spice in both "
                   "ranges), the other blocks (ibias, array, drivers, vcgen, sink) from their schematics.")
    else:
        failures.append("the model bench's cells.spice does not show mirror_core extracted in both ranges")
    return bench


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", help="spec/model folder of an earlier model bench run at tt, in place of "
                        "running the bench")
    parser.add_argument("--periods", type=int, default=PERIODS)
    args = parser.parse_args()

    OUT.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()
    failures = []
    command = "python3 tools/spectrum.py" + (f" --bench {args.bench}" if args.bench else "")
    if args.periods != PERIODS:
        command += f" --periods {args.periods}"
    run = [f"Command: `{command}`" + ("" if args.bench else " (`make spectrum`)") + ".",
           f"Tree: {tree_state()}.",
           f"Corner: {CORNER}, for the model bench, the transistor run and the supply of the model's deck."]

    # parameters and netlists
    both = {}
    bench = bench_folder(args, run, failures)
    if not failures:
        for r in RANGES:
            try:
                both[r] = read_parameters(run_folder(bench, r) / "model_params.json", r)
            except MeasureError as error:
                failures.append(str(error))
    if not (ROOT / model.OSDI).is_file():
        failures.append(f"{model.OSDI} is missing (make model compiles it)")

    # the transistors' step
    steps = {}
    if not failures:
        for r, figures in settle_figures(run, failures).items():
            steps.setdefault(r, {})["transistors"] = figures

    # transients, the long transistor runs first
    results = {}
    if not failures:
        codes = measure.stepped_sine_codes()
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_OSDI
        try:
            vdd = corner_supply()
            runs = [Run("transistors", r, transistor_deck(r, bench, codes, TRANSISTOR_PERIODS),
                        [kit / f"{name}.osdi" for name in model.KIT_OSDI]) for r in RANGES]
            runs += [Run("model", r, deck(r, vdd, card(both, r), codes, args.periods), [ROOT / model.OSDI])
                     for r in RANGES]
            runs += [Run("step", r, step_deck(r, vdd, card(both, r)), [ROOT / model.OSDI]) for r in RANGES]
        except (MeasureError, OSError, KeyError, ValueError) as error:
            failures.append(f"the decks could not be written: {error}")
            runs = []
        if runs:
            run.append(f"Decks: build/spectrum/KIND_high_range_R/spectrum.sp for the model and the transistors in "
                       f"both ranges (vdd {vdd:g} V), one ngspice thread each, {JOBS} at a time.")
        for done in run_all(runs, failures):
            found = results.setdefault(done.high_range, analyse_range(both[done.high_range], done.high_range,
                                                                      codes, args.periods))
            if done.kind == "step":
                try:
                    steps.setdefault(done.high_range, {})["model"] = step_shape(done)
                except (MeasureError, OSError) as error:
                    failures.append(f"{RANGE_NAME[done.high_range]} range, model's step: {error}")
                continue
            settle, periods = ((SETTLE_PERIODS, args.periods) if done.kind == "model"
                               else (TRANSISTOR_SETTLE_PERIODS, TRANSISTOR_PERIODS))
            try:
                found[done.kind] = analyse_run(done, found["codes"].phase, settle, periods)
            except (MeasureError, OSError) as error:
                failures.append(f"{RANGE_NAME[done.high_range]} range, {done.kind}: {error}")

    total = time.monotonic() - began
    run.append(f"Time: {total:.0f} s for the whole run.")
    results = dict(sorted(results.items()))
    write_doc(run, results, dict(sorted(steps.items())), failures, args.periods)
    print(f"wrote {DOC.relative_to(ROOT)} ({total:.0f} s)")
    for failure in failures:
        print(f"spectrum: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
