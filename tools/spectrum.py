#!/usr/bin/env python3
"""Harmonics of the stepped sine through the Verilog-A model in each range, into doc/spectrum.rst."""

import argparse
import json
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
RANGES = (0, 1)
# each range's parameters in model/idac6_model.va, less the _lo or _hi ending
RANGE_PARAMETERS = ("gm1", "rt", "c1", "ca", "cx", "gx", "cout", "vsg1", "vx1", "id1")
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
EXTRACTED_MARK = "* mirror_core, extracted by Magic"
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
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {os.path.relpath(path, ROOT)}: {getattr(error, 'strerror', None) or error}") from None
    if data.get("high_range") != high_range or not isinstance(data.get("parameters"), dict):
        raise MeasureError(f"{path} is not the parameters of high_range={high_range}")
    values = data["parameters"]
    tag = model.RANGE_TAG[high_range]
    needed = [f"{name}_{tag}" for name in RANGE_PARAMETERS]
    needed += [f"i_{tag}_{code}" for code in range(model.CODES)] + ["iref_cal", "viref"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing[:4])}")
    return values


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


def start_run(high_range, text):
    folder = OUT / f"high_range_{high_range}"
    folder.mkdir(parents=True, exist_ok=True)
    for old in ("spectrum.dat", "spectrum.log"):
        (folder / old).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(f"osdi {ROOT / model.OSDI}\n")
    (folder / "spectrum.sp").write_text(text)
    log = open(folder / "spectrum.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "spectrum.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return folder, process, log, time.monotonic()


def finish_run(folder, process, log, began):
    process.wait()
    log.close()
    seconds = time.monotonic() - began
    text = (folder / "spectrum.log").read_text()
    errors = [line.strip() for line in text.splitlines() if line.strip().lower().startswith("error")]
    if process.returncode or errors:
        detail = errors[0] if errors else f"exit {process.returncode}"
        raise MeasureError(f"ngspice failed in {folder.relative_to(ROOT)} ({detail}), see spectrum.log there")
    return seconds


# analysis

def analyse_range(folder, parameters, high_range, codes, periods):
    period = len(codes) * STEP
    start = START + SETTLE_PERIODS * period
    stop_periods = SETTLE_PERIODS + periods
    times, levels = spectrum.staircase(codes, STEP, START, stop_periods)
    ideal = spectrum.analyse(times, levels, period, start, periods)
    times, levels = spectrum.staircase(table_levels(parameters, high_range, codes), STEP, START, stop_periods)
    table = spectrum.analyse(times, levels, period, start, periods, reference_phase=ideal.phase)
    times, current = spectrum.read_waveform(folder / "spectrum.dat")
    transient = spectrum.analyse(times, current, period, start, periods, reference_phase=ideal.phase,
                                 aperiodic_limit_db=APERIODIC_LIMIT_DB)
    images = spectrum.analyse(times, current, period, start, periods, highest=max(IMAGES),
                              aperiodic_limit_db=APERIODIC_LIMIT_DB)
    return {"codes": ideal, "table": table, "model": transient, "points": len(times),
            "images": [images.harmonics_dbc[k] for k in IMAGES]}


# document

def level(value):
    return "below -200" if value < -200 else f"{value:.2f}"


def list_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def harmonic_rows(results):
    header = ["Range", "Waveform", "Fundamental (peak)"] + [f"H{k} (dBc)" for k in range(2, 8)] + ["THD (dBc)"]
    rows = [header]
    names = {"codes": "codes alone", "table": "model's static table", "model": "model, transient"}
    for high_range, found in results.items():
        for key in ("codes", "table", "model"):
            result = found[key]
            amplitude = f"{result.fundamental:.3f} LSB" if key == "codes" else f"{result.fundamental * 1e6:.2f} uA"
            rows.append([RANGE_NAME[high_range], names[key], amplitude]
                        + [level(result.harmonics_dbc[k]) for k in range(2, 8)] + [level(result.thd_db)])
    return rows


def run_rows(results, seconds):
    rows = [["Range", "Mean (uA)", "Lag behind the codes (ns)", "Not repeating (dBc)", "H15, H17 (dBc)",
             "Time points", "ngspice (s)"]]
    for high_range, found in results.items():
        result = found["model"]
        rows.append([RANGE_NAME[high_range], f"{result.dc * 1e6:.2f}", f"{result.delay * 1e9:.2f}",
                     level(result.aperiodic_db), ", ".join(level(image) for image in found["images"]),
                     str(found["points"]), f"{seconds[high_range]:.1f}"])
    return rows


def spread(results, key):
    """Largest difference of H2 to H7 between a waveform and the codes alone, over both ranges (dB)."""
    return max(abs(found[key].harmonics_dbc[k] - found["codes"].harmonics_dbc[k])
               for found in results.values() for k in range(2, 8))


def paragraph(text):
    return textwrap.wrap(text, width=WIDTH) + [""]


def write_doc(run, results, seconds, failures, periods):
    lines = ["Harmonics of the stepped sine (model)", "=====================================", ""]
    lines += paragraph("Generated by tools/spectrum.py (`make spectrum`); do not edit by hand.")
    lines += paragraph(
        "The function bench judges the level of each step of the 16-step sine that lambent-idac drives into its "
        "load. Here we look at the same sequence as a signal. The codes 32 44 54 61 63 61 54 44 32 19 9 2 0 2 9 19 "
        "drive d0 to d5 through the fixture's 50 ohm sources with 0.5 ns edges, 100 ns a step, so the fundamental "
        "is at 625 kHz. The DAC is the Verilog-A model (model/idac6_model.va) with its parameters taken from the "
        "transistors by the model bench, and it drives the fixture's 500 ohm and 1 pF returned to 1.2 V. The "
        f"transient runs {SETTLE_PERIODS + periods} periods and the first is left out, so that the analysis covers "
        f"{periods} whole periods ({periods * 1.6:g} us).")
    lines += paragraph(
        "Each harmonic is the exact Fourier integral of the piecewise-linear waveform through ngspice's own time "
        "points over that whole number of periods (python/lambent_idac/spectrum.py), so no window or resampling is "
        "involved. The model holds no slow state, and one settled period would give the same harmonics. We run "
        f"{periods} so that the run shows it. Whatever does not repeat from one period to the next (timestep "
        "noise, a drift) falls between the harmonics, and its rms against the fundamental's is the \"not "
        f"repeating\" figure below, which must stay under {APERIODIC_LIMIT_DB:g} dBc.")
    lines += paragraph(
        "The codes alone are the ideal staircase of the sequence, in LSB. Their harmonics come from rounding a sine "
        "to 64 levels, and an ideal DAC driven by this sequence gives them too. The model's static table is the "
        "staircase of the model's code-to-current table at the same codes, which adds the transistors' static "
        "nonlinearity. The 15th and 17th harmonics are the images of 16 steps a period, 1/15 and 1/17 of the "
        "fundamental (-23.5 dBc and -24.6 dBc) for a 16-step staircase of a sine. The THD sums the 2nd to the 7th "
        "harmonic and leaves the images out, and the second table gives them for the transient.")
    lines += ["Run", "---", ""]
    for item in run:
        lines += textwrap.wrap(item, width=WIDTH, initial_indent="- ", subsequent_indent="  ")
    lines += [""]
    if results:
        lines += ["Harmonics", "---------", ""]
        lines += list_table(harmonic_rows(results))
        lines += list_table(run_rows(results, seconds))
        table_spread, model_spread = spread(results, "table"), spread(results, "model")
        where = "In both ranges" if len(results) == len(RANGES) else f"In the {RANGE_NAME[next(iter(results))]} range"
        text = (f"{where} the model's 2nd to 7th harmonics lie within {model_spread:.2f} dB of the codes' own, "
                f"and the static table's within {table_spread:.2f} dB. ")
        if model_spread < 1.0:
            text += ("At the model level the rounding of the sequence sets the distortion of the stepped sine, and "
                     "the DAC moves it by less than a dB. ")
        else:
            text += "The DAC adds distortion of its own to the sequence's rounding. "
        text += ("The model decodes all six bits at one threshold and its pins draw no current, so the drivers' "
                 "skew and the switching glitches of the array are not in these figures. They need a transient of "
                 "the transistors.")
        lines += paragraph(text)
    if failures:
        lines += ["Failures", "--------", ""]
        lines += paragraph("The run did not complete. What failed:")
        for failure in failures:
            lines += textwrap.wrap(failure, width=WIDTH, initial_indent="- ", subsequent_indent="  ")
        lines += [""]
    DOC.write_text("\n".join(lines).rstrip("\n") + "\n")


def parameter_paths(args, run, failures):
    """Where each range's model_params.json is, after running the model bench unless --params names them."""
    if args.params:
        folder = Path(args.params).resolve()
        run.append(f"Parameters: read from {os.path.relpath(folder, ROOT)}, copies of an earlier model bench run at "
                   f"{CORNER}. This run did not run the model bench, so it does not check their netlist.")
        return {r: folder / f"high_range_{r}.json" for r in RANGES}
    print(" ".join(BENCH), flush=True)
    began = time.monotonic()
    result = sh(BENCH)
    (OUT / "bench.log").write_text(result.stdout + result.stderr)
    bench = OUT / "signoff" / "spec" / "model"
    run.append(f"Model bench: `{' '.join(BENCH)}` ({time.monotonic() - began:.0f} s, exit {result.returncode}, "
               "log in build/spectrum/bench.log). Its model_params.json files gave both ranges' parameters.")
    if result.returncode:
        failures.append(f"the model bench exited {result.returncode}, see build/spectrum/bench.log")
    extracted = []
    for r in RANGES:
        cells = bench / f"{CORNER}_high_range_{r}" / "cells.spice"
        extracted.append(cells.exists() and EXTRACTED_MARK in cells.read_text().splitlines()[:3])
    if all(extracted):
        run.append("Netlist of the bench: mirror_core extracted by Magic (the first lines of its cells.spice in "
                   "both ranges), the other blocks from their schematics.")
    else:
        failures.append("the model bench's cells.spice does not show mirror_core extracted in both ranges")
    return {r: bench / f"{CORNER}_high_range_{r}" / "model_params.json" for r in RANGES}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", help="folder with high_range_0.json and high_range_1.json, in place of "
                        "running the model bench")
    parser.add_argument("--periods", type=int, default=PERIODS)
    args = parser.parse_args()

    OUT.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()
    failures = []
    command = "python3 tools/spectrum.py" + (f" --params {args.params}" if args.params else "")
    if args.periods != PERIODS:
        command += f" --periods {args.periods}"
    run = [f"Command: `{command}`" + ("" if args.params else " (`make spectrum`)") + ".",
           f"Tree: {tree_state()}.",
           f"Corner: {CORNER}, for the model bench's transistors and the supply of the model's deck."]

    # parameters
    both = {}
    paths = parameter_paths(args, run, failures)
    if not failures:
        for r in RANGES:
            try:
                both[r] = read_parameters(paths[r], r)
            except MeasureError as error:
                failures.append(str(error))
    if not (ROOT / model.OSDI).is_file():
        failures.append(f"{model.OSDI} is missing (make model compiles it)")

    # transient
    results, seconds = {}, {}
    if not failures:
        codes = measure.stepped_sine_codes()
        try:
            vdd = corner_supply()
            runs = {r: start_run(r, deck(r, vdd, card(both, r), codes, args.periods)) for r in RANGES}
        except (MeasureError, OSError, KeyError, ValueError) as error:
            failures.append(f"the decks could not be written or started: {error}")
            runs = {}
        if runs:
            run.append(f"Decks: build/spectrum/high_range_0/spectrum.sp and high_range_1/spectrum.sp (vdd {vdd:g} "
                       "V), one ngspice thread each, both ranges at once.")
        for r, started in runs.items():
            try:
                seconds[r] = finish_run(*started)
                results[r] = analyse_range(started[0], both[r], r, codes, args.periods)
            except (MeasureError, OSError) as error:
                failures.append(f"{RANGE_NAME[r]} range: {error}")

    total = time.monotonic() - began
    run.append(f"Time: {total:.0f} s for the whole run.")
    write_doc(run, results, seconds, failures, args.periods)
    print(f"wrote {DOC.relative_to(ROOT)} ({total:.0f} s)")
    for failure in failures:
        print(f"spectrum: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
