#!/usr/bin/env python3
"""Writes doc/linearity_yield.rst: DNL and INL of DACs drawn from the mismatch samples' bit spreads."""
import argparse
import csv
import datetime
import json
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from lambent_idac import linearity_yield as ly  # noqa: E402
from lambent_idac.cli import FULL_SCALE_UA  # noqa: E402
from lambent_idac.measure import MeasureError  # noqa: E402

CONFIG = "signoff/idac.toml"
LIMITS = ROOT / "signoff" / "idac.limits.toml"
CORNER = "tt"
RANGES = (0, 1)
COUNT = 10000
FOLDER = Path("build/linearity_yield")
SAMPLES_OUT = FOLDER / "signoff"
MODEL_OUT = FOLDER / "model"
TABLE_COPIES = Path("build/model/tt_params")
OUT = Path("doc/linearity_yield.rst")
WIDTH = 110
FIGURES = {"linearity.dnl_lsb": "dnl", "linearity.inl_lsb": "inl"}
DRAWS = (("independent", "independent own errors"), ("correlated", "samples' covariance"))


# the runs

def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout


def tree_state():
    changed = [line for line in git("status", "--porcelain").splitlines() if line.strip()]
    return {"commit": git("rev-parse", "--short", "HEAD").strip(), "dirty": bool(changed),
            "changed": len(changed), "date": datetime.date.today().isoformat()}


def run(name, command, out):
    """Run one signoff command, keep its log and a record of it next to its folder."""
    print(" ".join(command), flush=True)
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (ROOT / FOLDER / f"{name}.log").write_text(result.stdout + result.stderr)
    record = {"command": " ".join(command), "exit": result.returncode, "seconds": round(seconds, 1),
              "out": str(out), **tree_state()}
    (ROOT / FOLDER / f"{name}.run.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def record_of(name, command):
    path = ROOT / FOLDER / f"{name}.run.json"
    if not path.exists():
        return {"command": " ".join(command), "exit": None, "seconds": None, "commit": None}
    return json.loads(path.read_text())


def samples_command(jobs):
    return ["signoff", "sim", CONFIG, "linearity", "--corner", CORNER, "--out", str(SAMPLES_OUT), "-j", str(jobs)]


def model_command(jobs):
    return ["signoff", "sim", CONFIG, "model", "--corner", CORNER, "--out", str(MODEL_OUT), "-j", str(jobs)]


# inputs

def linearity_rows():
    """(row, figure, limit) of the specification's linearity rows, and their sample count."""
    specs = tomllib.loads(LIMITS.read_text())["spec"]
    rows, counts = [], set()
    for spec in specs:
        if spec.get("figure") in FIGURES:
            if "max" not in spec or "samples" not in spec:
                raise SystemExit(f"{LIMITS}: row {spec['name']} has no max or no samples")
            rows.append((spec["name"], FIGURES[spec["figure"]], float(spec["max"])))
            counts.add(int(spec["samples"]))
    if not rows or len(counts) != 1:
        raise SystemExit(f"{LIMITS}: expected linearity rows with one sample count, found {sorted(counts)}")
    return rows, counts.pop()


def sample_path(high_range, sample):
    return (ROOT / SAMPLES_OUT / "spec" / "linearity" / f"{CORNER}_high_range_{high_range}_sample_{sample}"
            / "linearity.dat")


def table_path(high_range, copies):
    if copies:
        return ROOT / TABLE_COPIES / f"high_range_{high_range}.json"
    return ROOT / MODEL_OUT / "spec" / "model" / f"{CORNER}_high_range_{high_range}" / "model_params.json"


def sample_seed(high_range, sample):
    path = sample_path(high_range, sample).with_name("run.sp")
    if not path.exists():
        return None
    found = re.search(r"^\.option\s+seed\s*=\s*(\d+)", path.read_text(), flags=re.MULTILINE)
    return int(found.group(1)) if found else None


def same_seeds(samples):
    """Whether sample n ran with the same seed in both ranges, for every n."""
    seeds = [[sample_seed(high_range, n) for n in range(1, samples + 1)] for high_range in RANGES]
    return None not in seeds[0] and seeds[0] == seeds[1]


def signoff_disagrees(results):
    """Samples whose largest DNL or INL differs from what signoff's post wrote into values.csv."""
    path = ROOT / SAMPLES_OUT / "spec" / "values.csv"
    if not path.exists():
        return [f"{path.relative_to(ROOT)} is missing, so the samples were not checked against signoff"]
    values = {}
    with path.open(newline="") as handle:
        for row in csv.DictReader(handle):
            values[(row["row"], row["where"])] = float(row["value"])
    problems = []
    for high_range, result in results.items():
        for figure in ("dnl", "inl"):
            for index, mine in enumerate(result[f"sample_{figure}"]):
                where = f"{CORNER} high_range={high_range} sample {index + 1}"
                theirs = values.get((figure, where))
                if theirs is None or abs(theirs - mine) > 1e-5 * max(1.0, abs(mine)):
                    problems.append(f"{figure} of {where}: {mine:.6g} here, {theirs} in values.csv")
    return problems


def mirror_core_source():
    path = ROOT / SAMPLES_OUT / "netlists" / "mirror_core.spice"
    if not path.exists():
        return "unknown (no netlists/mirror_core.spice in the run folder)"
    first = path.read_text().splitlines()[:1]
    return "extracted" if first and "extracted" in first[0] else "from its schematic"


# the document

def rst_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}".rstrip())
        lines.extend(f"     - {cell}".rstrip() for cell in row[1:])
    return lines + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def lsb(value):
    return f"{value:.3f}"


def share(within, count):
    fraction, above = within
    return f"{100 * fraction:.2f} %", f"{above} of {count:,}"


def describe(record):
    if record["exit"] is None:
        return f"an earlier run of ``{record['command']}``, of which no record of commit, time or exit was kept"
    tree = f"commit {record['commit']}"
    if record["dirty"]:
        tree += f" with {record['changed']} files changed or new (working tree at {record['date']})"
    return (f"``{record['command']}`` on {tree}, which took {record['seconds']:.0f} s and ended with exit "
            f"{record['exit']}")


def spread_table(result):
    rows = [["Bit", "Cells", "Samples' mean (uA)", "Model table (uA)", "Total spread (%)", "Own spread (%)"]]
    for k in range(ly.BITS):
        rows.append([str(k), str(2 ** k), f"{result['mean_bits_ua'][k]:.3f}", f"{result['table_bits_ua'][k]:.3f}",
                     f"{result['total_pct'][k]:.3f}", f"{result['own_pct'][k]:.3f}"])
    return rst_table(rows)


def distribution_table(result):
    rows = [["Figure", "Source", "50 %", "90 %", "99 %", "99.9 %", "Largest"]]
    for figure, name in (("dnl", "DNL"), ("inl", "INL")):
        values = result[f"sample_{figure}"]
        middle, ninety = numpy.percentile(values, [50, 90])
        rows.append([name, f"{result['samples']} simulated samples", lsb(middle), lsb(ninety), "", "",
                     lsb(max(values))])
        for draw, words in DRAWS:
            numbers = result["draws"][draw][figure]
            rows.append([name, f"{result['draws'][draw]['count']:,} drawn, {words}", *map(lsb, numbers)])
    return rst_table(rows)


def yield_table(result, limits):
    rows = [["Row", "Limit (LSB)", "Within, own errors", "Beyond", "99.9 % of the limit", "Within, covariance",
             "Beyond"]]
    for row, figure, limit in limits:
        cells = [row, f"{figure.upper()} at most {limit:g}"]
        for draw, _ in DRAWS:
            cells.extend(share(result["draws"][draw]["within"][row], result["draws"][draw]["count"]))
            if draw == "independent":
                cells.append(f"{100 * result['draws'][draw][figure][3] / limit:.0f} %")
        rows.append(cells)
    return rst_table(rows)


def paragraph(*sentences, indent=""):
    text = textwrap.fill(" ".join(sentences), WIDTH, subsequent_indent=indent, break_long_words=False,
                         break_on_hyphens=False)
    return text.split("\n") + [""]


def document(results, failures, checks, limits, samples, runs, copies, seconds):
    samples_run, model_run = runs
    lines = heading("Linearity yield", "=")
    lines += paragraph("Generated by tools/linearity_yield.py (`make linearity-yield`); do not edit by hand.")
    lines += paragraph(
        "The six bits of lambent-idac are 1, 2, 4, 8, 16 and 32 unit cells of the NMOS array, and the output",
        "mirror copies their sum and the pedestal to the output, where the sink takes the pedestal back out.",
        f"The specification's dnl and inl rows judge {samples} mismatch samples of the whole DAC at tt. That",
        "many samples show the typical figures but say little about the tail, so this note takes the spread of",
        f"each bit's current from those samples and draws {COUNT:,} DACs per range around the model's",
        "code-to-current table.")

    lines += heading("Method", "-")
    lines += paragraph(
        "Each sample's bit currents are fitted over its 64 codes by least squares, the output being the code-0",
        "current plus the bits that are on. A gain of the bias or of the output mirror moves every bit alike",
        "and leaves DNL and INL against the end-point line unchanged, so we split each bit's relative spread",
        "into a part common to all bits and the bit's own part. The common gain drops out of the ratio of two",
        "bits, and the variances of the 15 ratios give the six own parts by weighted least squares.")
    lines += paragraph(
        "Each drawn DAC is the model's table plus, for every bit, a relative error drawn from a normal",
        "distribution with the bit's own spread, times the table's bit current, on every code where the bit is",
        f"on. The draws use numpy's default generator seeded with DRAW_SEED = {ly.DRAW_SEED} and the range, in",
        "python/lambent_idac/linearity_yield.py. DNL and INL come from measure.linearity(), the end-point line",
        "of the locked rows, with full scale the code-63 current minus the code-0 current.")
    lines += paragraph(
        "The draw leaves out three things. It takes the bits' own errors as independent, so any correlation",
        "between bits beyond the common gain is lost. A second draw from the samples' full covariance of the",
        "six bit errors, common gain included, shows how much that matters. It leaves out the pedestal, the",
        "sink and the output mirror, which move every code together and so only shift or scale the transfer.",
        "And it leaves out any change of the sweep's bow from sample to sample. Rebuilding each sample from",
        "the samples' mean sweep and its own fitted bits misses its INL by the amount given for each range",
        "below.")
    lines += paragraph(
        f"With {samples} samples each own spread is known to about {100 / (2 * (samples - 1)) ** 0.5:.0f} %",
        "(one standard deviation of a sample's standard deviation), and every drawn percentile scales with the",
        "spreads. The column \"99.9 % of the limit\" gives the independent draw's 99.9th percentile as a share",
        "of the row's limit.")

    table_source = ("copies in build/model/tt_params of an earlier tt model run of the working tree" if copies
                    else describe(model_run))
    lines += heading("Run", "-")
    lines += paragraph(
        "Corner tt, both ranges. The samples are transistor mismatch samples of the whole DAC, with",
        f"mirror_core {mirror_core_source()} and the other blocks from their schematics, one DC sweep of codes",
        f"0 to 63 each, from {describe(samples_run)}. The model's table is the tt code sweep of the",
        f"transistors that the model bench writes into model_params.json, from {table_source}. The analysis",
        f"and the draws took {seconds:.0f} s.")
    if checks["same_seeds"]:
        lines += paragraph(
            "signoff runs sample n of both ranges with the same seed, and both ranges share the array, so the",
            "bits' own spreads come out alike in the two ranges. The ranges are not independent draws of the",
            "array. What differs between them is the output mirror's setting and the sink, which move every",
            "code together.")
    if not checks["disagree"]:
        lines += paragraph(
            "The largest DNL and INL of every sample, as computed here, equal what the bench's post wrote",
            "into the run's values.csv.")

    for high_range in RANGES:
        lines += heading(f"{FULL_SCALE_UA[high_range]:.0f} uA range", "-")
        if high_range in failures:
            lines += paragraph(f"This range failed and has no figures: {failures[high_range]}")
            continue
        result = results[high_range]
        if result["common_pct"] is None:
            common = f"The bits' own scatter over the {result['samples']} samples leaves no room for a common gain."
        else:
            common = f"The common gain spreads by {result['common_pct']:.3f} % over the {result['samples']} samples."
        lines += paragraph(
            common,
            f"The model's table alone has {lsb(result['table_dnl'])} LSB of DNL and",
            f"{lsb(result['table_inl'])} LSB of INL. The bits alone miss the samples' INL by at most",
            f"{lsb(result['superposition_lsb'])} LSB.")
        lines += spread_table(result)
        lines += paragraph("Largest \\|DNL\\| and \\|INL\\| of each DAC in LSB, as percentiles over the DACs.")
        lines += distribution_table(result)
        lines += paragraph("Share of drawn DACs within each of the specification's linearity rows.")
        lines += yield_table(result, limits)

    lines += heading("Failures", "-")
    problems = [f"{FULL_SCALE_UA[r]:.0f} uA range: {text}" for r, text in sorted(failures.items())]
    problems += checks["disagree"]
    for name, record in (("signoff", samples_run), ("model", model_run)):
        if record["exit"] not in (0, None) and not (name == "model" and copies):
            problems.append(f"{record['command']} ended with exit {record['exit']}, see "
                            f"build/linearity_yield/{name}.log")
    if problems:
        for text in problems:
            lines += paragraph(f"* {text}", indent="  ")[:-1]
        lines.append("")
    else:
        lines += paragraph("None in this run.")
    return "\n".join(lines).rstrip("\n") + "\n", problems


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", action="store_true", help="run the sample bench and the model bench first")
    parser.add_argument("--copies", action="store_true", help="take the table from build/model/tt_params")
    parser.add_argument("-j", type=int, default=2)
    args = parser.parse_args()
    if args.run and args.copies:
        parser.error("--run takes the table from its own model run; leave out --copies")

    (ROOT / FOLDER).mkdir(parents=True, exist_ok=True)
    limits, samples = linearity_rows()
    if args.run:
        runs = (run("signoff", samples_command(args.j), SAMPLES_OUT), run("model", model_command(args.j), MODEL_OUT))
    else:
        runs = (record_of("signoff", samples_command(args.j)), record_of("model", model_command(args.j)))

    start = time.monotonic()
    results, failures = {}, {}
    for high_range in RANGES:
        try:
            sweeps = [ly.read_sweep(sample_path(high_range, n)) for n in range(1, samples + 1)]
            table = ly.read_model_table(table_path(high_range, args.copies), high_range)
            results[high_range] = ly.range_yield(sweeps, table, COUNT, high_range, limits)
        except MeasureError as error:
            failures[high_range] = str(error).replace(str(ROOT) + "/", "")
    seconds = time.monotonic() - start

    checks = {"same_seeds": same_seeds(samples), "disagree": signoff_disagrees(results)}
    text, problems = document(results, failures, checks, limits, samples, runs, args.copies, seconds)
    (ROOT / OUT).write_text(text)
    (ROOT / FOLDER / "summary.json").write_text(json.dumps({"results": results, "failures": problems}, indent=1))
    print(f"wrote {OUT}")
    if problems:
        print("failures: " + "; ".join(problems), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
