#!/usr/bin/env python3
"""Draws the datasheet's plots into doc/plots from the spec folders of signoff runs."""
import argparse
import os
import shutil
import sys
import tempfile
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from lambent_idac import measure, plots_data  # noqa: E402
from lambent_idac.cli import FULL_SCALE_UA  # noqa: E402
from lambent_idac.measure import MeasureError  # noqa: E402

CORNER = "tt"
RANGES = (0, 1)
AC_CODES = (1, 32, 63)
COMPARED_CODE = 32
COMPLIANCE_CODES = (0, 32, 63)
RATIO_CODES = (1, 26, 63)
CORNER_ORDER = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
# the function bench's stepped sine: one code every 100 ns from 300 ns on
STEP_START_S = 300e-9
STEP_S = 100e-9
MT_SHORT_SPEC = "build/mt_short/tree/build/signoff/idac.sim.ac/spec"
MT_SHORT_SOURCE = "build/mt_short/source.txt"
MT_SHORT_NETLIST = "mirror_core_mt_short.spice"
CAPTIONS = "captions.rst"
WIDTH_IN, HEIGHT_IN, DPI = 8.0, 5.0, 100
COLOURS = ("#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b", "#17becf")


def range_title(high_range):
    return f"{FULL_SCALE_UA[high_range]:.0f} uA range"


def shown(path):
    """A path as the captions give it: from the project's root where it lies inside."""
    absolute = Path(path).resolve()
    try:
        return str(absolute.relative_to(ROOT))
    except ValueError:
        return str(absolute)


def netlist_of(folders, bench):
    """The caption's words for the netlist that every run of a figure simulated."""
    sources = {plots_data.netlist_source(folder) for folder in folders}
    if len(sources) != 1:
        raise MeasureError(f"the {bench} runs simulated different netlists: {sorted(sources, key=str)}")
    kind, path = sources.pop()
    drawn = {tuple(plots_data.extracted_cells(folder)) for folder in folders}
    if len(drawn) != 1:
        raise MeasureError(f"the {bench} runs simulated different extracted cells: {sorted(drawn)}")
    drawn = list(drawn.pop())
    parts = [f"mirror_core from {shown(path)}"] if kind == "included" else []
    if drawn:
        parts.append(f"the extracted netlist{'s' if len(drawn) > 1 else ''} of {', '.join(drawn)}")
    if not parts:
        return "every block from its schematic"
    covered = set(drawn) | ({"mirror_core"} if kind == "included" else set())
    if covered >= set(leaves()):
        return " and ".join(parts)
    return " and ".join(parts) + " with the other blocks from their schematics"


def leaves():
    """The leaf cells of signoff/idac.toml."""
    return tomllib.loads((ROOT / "signoff" / "idac.toml").read_text())["library"]["cells"]


def bench_folder(folders):
    """The bench folder that holds a figure's runs."""
    return ", ".join(sorted({shown(Path(folder).parent) for folder in folders}))


class Figures:
    """Draws and saves the figures, and keeps each one's caption."""

    def __init__(self, out, runs):
        self.out = Path(out)
        # drawn apart first, so that a failure leaves the figures already in out as they were
        self.draft = Path(tempfile.mkdtemp(prefix=".draft-", dir=out))
        self.runs = runs
        self.captions = []

    def new(self, rows=1, columns=2, **options):
        plt.rcdefaults()
        plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3, "legend.fontsize": 8})
        return plt.subplots(rows, columns, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, squeeze=False, **options)

    def source(self, folders, bench, run=None):
        """A caption's sentence on where a figure's runs are, what made them and what they simulated."""
        if run is None:
            specs = {shown(Path(folder).parent.parent) for folder in folders}
            if len(specs) != 1 or specs.pop() not in self.runs:
                raise MeasureError(f"the {bench} runs of one figure come from more than one spec folder")
            run = self.runs[shown(Path(folders[0]).parent.parent)]
        return f"The runs in {bench_folder(folders)} come from {run}. They simulate {netlist_of(folders, bench)}."

    def save(self, figure, name, text, sources):
        figure.tight_layout()
        figure.savefig(self.draft / name, dpi=DPI, metadata={"Software": "tools/plots.py"})
        plt.close(figure)
        self.captions.append((name, " ".join([text] + sources)))

    def publish(self):
        for name, _ in self.captions:
            os.replace(self.draft / name, self.out / name)
            print(f"wrote {self.out / name}")
        os.replace(self.draft / CAPTIONS, self.out / CAPTIONS)
        print(f"wrote {self.out / CAPTIONS}")

    def discard(self):
        shutil.rmtree(self.draft, ignore_errors=True)


def response_axis(axis, title):
    axis.axhline(-3.0, color="grey", linestyle=":", linewidth=1)
    axis.set_title(title)
    axis.set_xlabel("frequency (Hz)")
    axis.legend(loc="lower left")


# figures

def ac_codes(figures, spec):
    runs = plots_data.bench_runs(spec, "ac")
    figure, axes = figures.new(sharey=True)
    used = []
    highest = 0.0
    for axis, high_range in zip(axes[0], RANGES):
        for colour, code in zip(COLOURS, AC_CODES):
            folder = plots_data.find_run(runs, "ac", corner=CORNER, code=code, high_range=high_range)
            frequencies, relative, bandwidth, peak = plots_data.ac_response_db(
                plots_data.data_file(folder, "ac.dat"))
            axis.semilogx(frequencies, relative, color=colour,
                          label=f"code {code}: {bandwidth / 1e6:.0f} MHz, peak {peak:.2f} dB")
            used.append(folder)
            highest = max(highest, peak)
        response_axis(axis, f"{range_title(high_range)}, {CORNER}")
    axes[0][0].set_ylabel("output current against 100 kHz (dB)")
    axes[0][0].set_ylim(-20, max(5.0, highest + 2.0))
    figures.save(figure, "ac_response.png",
                 "Output current over a small-signal current into node A, against its value at 100 kHz, at codes "
                 f"1, 32 and 63 in both ranges at {CORNER}. The legend gives the -3 dB bandwidth and the peaking "
                 "that the ac bench judges.",
                 [figures.source(used, "ac")])


def ac_mt_short(figures, spec, short_spec, short_source):
    cases = ((plots_data.bench_runs(spec, "ac"), [], COLOURS[0], "-", "with MT"),
             (plots_data.bench_runs(short_spec, "ac"), [], COLOURS[1], "--", "MT shorted"))
    figure, axes = figures.new(sharey=True)
    highest = 0.0
    for axis, high_range in zip(axes[0], RANGES):
        for runs, used, colour, style, label in cases:
            folder = plots_data.find_run(runs, "ac", corner=CORNER, code=COMPARED_CODE, high_range=high_range)
            frequencies, relative, bandwidth, peak = plots_data.ac_response_db(
                plots_data.data_file(folder, "ac.dat"))
            axis.semilogx(frequencies, relative, color=colour, linestyle=style,
                          label=f"{label}: {bandwidth / 1e6:.0f} MHz, peak {peak:.2f} dB")
            used.append(folder)
            highest = max(highest, peak)
        response_axis(axis, f"code {COMPARED_CODE}, {range_title(high_range)}, {CORNER}")
    axes[0][0].set_ylabel("output current against 100 kHz (dB)")
    axes[0][0].set_ylim(-20, max(5.0, highest + 2.0))
    product, shorted = cases[0][1], cases[1][1]
    kind, path = plots_data.netlist_source(shorted[0])
    if kind != "included" or Path(path).name != MT_SHORT_NETLIST:
        raise MeasureError(f"{shorted[0]} did not simulate {MT_SHORT_NETLIST}")
    figures.save(figure, "ac_mt_short.png",
                 f"The response of ac_response.png at code {COMPARED_CODE} beside the same DAC with MT replaced "
                 "by a short. tools/mt_short.py (make mt-short) makes the short in a copy of the tree under "
                 "build/mt_short, where each MT device of the extracted mirror_core becomes a 1 ohm resistor. "
                 "The product has no such option.",
                 [figures.source(product, "ac"),
                  figures.source(shorted, "ac", f"make mt-short, which ran `signoff sim signoff/idac.toml ac --corner "
                                                f"{CORNER}` in a copy of the {short_source}")])


def function(figures, spec):
    runs = plots_data.bench_runs(spec, "function")
    figure, axes = figures.new(2, 1, sharex=True)
    used = []
    codes = measure.stepped_sine_codes()
    step_times = [1e9 * (STEP_START_S + k * STEP_S) for k in range(len(codes) + 1)]
    for (axis,), high_range in zip(axes, RANGES):
        folder = plots_data.find_run(runs, "function", corner=CORNER, high_range=high_range)
        times, currents = plots_data.current_trace(plots_data.data_file(folder, "function.dat"))
        used.append(folder)
        levels = [code * FULL_SCALE_UA[high_range] / 63 for code in codes]
        axis.step(step_times, levels + levels[-1:], where="post", color="grey", linewidth=1, linestyle="--",
                  label="nominal level of the code")
        axis.plot([1e9 * t for t in times], currents, color=COLOURS[0], linewidth=1, label="output current")
        axis.set_title(f"{range_title(high_range)}, {CORNER}")
        axis.set_ylabel("current (uA)")
        axis.legend(loc="upper right")
    axes[-1][0].set_xlabel("time (ns)")
    figures.save(figure, "function.png",
                 "Output current through the function bench's stepped sine, 16 codes of 100 ns each from 300 ns on, "
                 f"in both ranges at {CORNER}. The dashed line is each code's nominal level, code times full scale "
                 "over 63.",
                 [figures.source(used, "function")])


def linearity(figures, spec):
    runs = plots_data.bench_runs(spec, "linearity")
    figure, axes = figures.new(2, 2, sharex=True)
    used = []
    counts = []
    for column, high_range in enumerate(RANGES):
        samples = plots_data.sample_runs(runs, "linearity", CORNER, high_range)
        counts.append(len(samples))
        for _, folder in samples:
            codes, dnl, inl = plots_data.linearity_errors(plots_data.data_file(folder, "linearity.dat"))
            axes[0][column].plot(codes[1:], dnl, linewidth=0.7, alpha=0.6)
            axes[1][column].plot(codes, inl, linewidth=0.7, alpha=0.6)
            used.append(folder)
        axes[0][column].set_title(f"{range_title(high_range)}, {CORNER}, {len(samples)} samples")
        axes[1][column].set_xlabel("code")
    axes[0][0].set_ylabel("DNL (LSB)")
    axes[1][0].set_ylabel("INL (LSB)")
    figures.save(figure, "linearity.png",
                 "DNL (the step into each code) and INL against the end-point line over the 64 codes, one line a "
                 f"mismatch sample, in both ranges at {CORNER}, {counts[0]} samples in the 200 uA range and "
                 f"{counts[1]} in the 800 uA range.",
                 [figures.source(used, "linearity")])


def compliance(figures, spec):
    runs = plots_data.bench_runs(spec, "compliance")
    figure, axes = figures.new(sharey=True)
    used = []
    inside = []
    for axis, high_range in zip(axes[0], RANGES):
        folder = plots_data.find_run(runs, "compliance", corner=CORNER, high_range=high_range)
        corner, vdd, _ = plots_data.run_header(folder)
        if corner != CORNER:
            raise MeasureError(f"{folder}/run.sp was run at {corner}, not {CORNER}")
        top = vdd - 1.0
        used.append(folder)
        axis.axvspan(0.6, top, color="grey", alpha=0.12, label=f"0.6 V to {top:.1f} V")
        for colour, code in zip(COLOURS, COMPLIANCE_CODES):
            voltages, change, drift = plots_data.compliance_change(
                plots_data.data_file(folder, f"compliance_{code}.dat"), high_range, top)
            axis.plot(voltages, change, color=colour, label=f"code {code}: {drift:.2f} % in the window")
            inside.extend(value for voltage, value in zip(voltages, change) if 0.6 <= voltage <= top)
        axis.set_title(f"{range_title(high_range)}, {CORNER}")
        axis.set_xlabel("output voltage (V)")
        axis.legend(loc="lower left")
    # the curves leave the window steeply, so the scale follows the window
    span = max(0.5, 2.0 * max(abs(value) for value in inside))
    axes[0][0].set_ylim(-span, span)
    axes[0][0].set_ylabel("output current change (% of full scale)")
    figures.save(figure, "compliance.png",
                 "Change of the output current from its value at 1.2 V, in percent of full scale, on the compliance "
                 "bench's rising ramp of the load's return, at codes 0, 32 and 63 in both ranges at "
                 f"{CORNER}. The shaded window is the compliance range, and the legend gives the peak-to-peak drift "
                 "in it that the compliance row judges.",
                 [figures.source(used, "compliance")])


def ratio(figures, spec):
    runs = plots_data.bench_runs(spec, "ratio")
    values = {}
    for name, folder in runs.items():
        fields = plots_data.parse_run_name(name)
        if fields["code"] is None or fields["high_range"] is None or fields["sample"] is not None:
            raise MeasureError(f"ratio run {name} is not named CORNER_code_N_high_range_N")
        values[(fields["corner"], fields["high_range"], fields["code"])] = plots_data.ratio_value(folder)
    corners = sorted({corner for corner, _, _ in values},
                     key=lambda corner: (CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER),
                                         corner))
    figure, axes = figures.new(sharey=True)
    for axis, high_range in zip(axes[0], RANGES):
        for index, corner in enumerate(corners):
            missing = [str(code) for code in RATIO_CODES if (corner, high_range, code) not in values]
            if missing:
                raise MeasureError(f"no ratio run at {corner}, high_range {high_range}, code {', '.join(missing)}")
            axis.plot(RATIO_CODES, [values[(corner, high_range, code)] for code in RATIO_CODES], marker="o",
                      color=COLOURS[index % len(COLOURS)], label=corner)
        axis.set_title(range_title(high_range))
        axis.set_xlabel("code")
        axis.set_xticks(RATIO_CODES)
        axis.legend(loc="upper left")
    axes[0][0].set_ylabel("r = R gm1")
    used = [runs[name] for name in sorted(runs)]
    figures.save(figure, "ratio.png",
                 "r = R gm1, MT's resistance over the diode's 1/gm, from the operating point at codes 1, 26 and 63 "
                 f"in both ranges at {', '.join(corners)}.",
                 [figures.source(used, "ratio")])


# captions

def write_captions(figures):
    lines = [".. Generated by tools/plots.py (make plots), with the figures beside it.", "", "Plots", "=====", ""]
    lines += textwrap.wrap("tools/plots.py draws these figures from the run folders that signoff's benches wrote. "
                           "Each caption names its runs, the command that made them and the netlist they simulated.",
                           width=120)
    lines.append("")
    for name, text in figures.captions:
        lines += [f".. figure:: {name}", ""]
        lines += textwrap.wrap(text, width=117, initial_indent="   ", subsequent_indent="   ", break_on_hyphens=False)
        lines.append("")
    (figures.draft / CAPTIONS).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", nargs="+", help="spec folder of a signoff run, such as build/signoff/idac/spec")
    parser.add_argument("--run", required=True, action="append",
                        help="the command and commit that wrote the spec folder, for the captions; once, or once "
                             "for each spec folder in their order")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNG files and captions.rst")
    args = parser.parse_args(argv)

    os.chdir(ROOT)
    for folder in args.spec + [MT_SHORT_SPEC]:
        if not os.path.isdir(folder):
            print(f"plots: no folder {folder}", file=sys.stderr)
            return 1
    if not os.path.isfile(MT_SHORT_SOURCE):
        print(f"plots: no {MT_SHORT_SOURCE}, which make mt-short writes", file=sys.stderr)
        return 1
    short_source = Path(MT_SHORT_SOURCE).read_text().strip()
    os.makedirs(args.out, exist_ok=True)
    if len(args.run) not in (1, len(args.spec)):
        print(f"plots: {len(args.run)} --run texts for {len(args.spec)} spec folders", file=sys.stderr)
        return 1
    runs = args.run * len(args.spec) if len(args.run) == 1 else args.run
    figures = Figures(args.out, {shown(folder): run for folder, run in zip(args.spec, runs)})
    try:
        ac_codes(figures, args.spec)
        ac_mt_short(figures, args.spec, [MT_SHORT_SPEC], short_source)
        function(figures, args.spec)
        linearity(figures, args.spec)
        compliance(figures, args.spec)
        ratio(figures, args.spec)
        write_captions(figures)
        figures.publish()
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    finally:
        figures.discard()
    return 0


if __name__ == "__main__":
    sys.exit(main())
