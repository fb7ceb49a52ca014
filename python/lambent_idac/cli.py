"""Post scripts of the lambent-idac benches: read what a run wrote in SIGNOFF_DIR and print figures."""

import os
import sys

from . import ibias_ratio, measure, model, oxide, ratio, sink_ratio, vcgen_loop
from .measure import MeasureError

FULL_SCALE_UA = {0: 200.0, 1: 800.0}
STEPS = 63
# the compliance bench's load return rises from 0 V to 2.8 V from here on
RISING_RAMP_S = 15e-6


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def high_range():
    text = os.environ.get("SIGNOFF_HIGH_RANGE")
    if text is None:
        raise MeasureError("SIGNOFF_HIGH_RANGE is not set")
    value = int(float(text))
    if value not in FULL_SCALE_UA:
        raise MeasureError(f"high_range must be 0 or 1, not {text}")
    return value


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(text)


def table(name, columns):
    return measure.read_table(os.path.join(run_dir(), name), columns)


def emit(name, value):
    print(f"{name} = {value:.6g}")


# one function a bench

def linearity():
    rows = table("linearity_tran.dat", 2)
    levels = measure.staircase_levels(measure.column(rows, 0), measure.column(rows, 1),
                                      measure.LINEARITY_START_NS * 1e-9, measure.LINEARITY_STEP_NS * 1e-9, STEPS + 1)
    # the code table in the form that the model's and the records' readers take
    with open(os.path.join(run_dir(), "linearity.dat"), "w") as handle:
        handle.writelines(f"{code} {level:.9e}\n" for code, level in enumerate(levels))
    dnl, inl = measure.linearity(list(range(STEPS + 1)), levels)
    emit("dnl_lsb", measure.worst_abs(dnl))
    emit("inl_lsb", measure.worst_abs(inl))


def ac():
    rows = table("ac.dat", 2)
    bandwidth, peak = measure.ac_response(measure.column(rows, 0), measure.column(rows, 1))
    emit("bw_mhz", bandwidth / 1e6)
    emit("peak_db", peak)


def settle():
    rows = table("settle.dat", 2)
    times, current = measure.column(rows, 0), measure.column(rows, 1)
    low = measure.final_value(times, current, 200e-9, 300e-9)
    high = measure.final_value(times, current, 300.25e-9, 400e-9)
    band = abs(high - low) / STEPS
    rise = measure.settling_time(times, current, 300.25e-9, 400e-9, band)
    fall = measure.settling_time(times, current, 400.25e-9, 500e-9, band)
    emit("settle_rise_ns", rise * 1e9)
    emit("settle_fall_ns", fall * 1e9)
    emit("settle_ns", max(rise, fall) * 1e9)

    dip, overshoot = measure.step_shape(times, current, 300e-9, 400e-9, low, high)
    emit("rise_dip_ua", dip / 100.0 * (high - low))
    emit("rise_dip_pct", dip)
    emit("rise_overshoot_pct", overshoot)
    _, overshoot = measure.step_shape(times, current, 400e-9, 500e-9, high, low)
    emit("fall_overshoot_pct", overshoot)


def glitch():
    rows = table("glitch.dat", 2)
    times, current = measure.column(rows, 0), measure.column(rows, 1)
    lsb = FULL_SCALE_UA[high_range()] / STEPS
    window = measure.GLITCH_WINDOW_NS * 1e-9
    worst = {"carry": [], "carry_aligned": [], "skew": [], "minor": []}
    for name, start, end in measure.glitch_edges():
        if times[-1] < end:
            raise MeasureError(f"the trace ends before the level after {name} settles")
        final = measure.final_value(times, current, start, end, tail=0.1)
        area = measure.glitch_area(times, current, start, start + window, final) / lsb * 1e9
        net = measure.glitch_net(times, current, start, start + window, final) / lsb * 1e9
        peak, dip = measure.glitch_peaks(times, current, start, start + window, final)
        emit(f"glitch_{name}_lsbns", area)
        emit(f"glitch_{name}_net_lsbns", net)
        emit(f"glitch_{name}_peak_lsb", peak / lsb)
        emit(f"glitch_{name}_dip_lsb", dip / lsb)

        if "_31_32" not in name:
            kinds = ["minor"]
        elif name.endswith("_31_32"):
            kinds = ["carry", "carry_aligned"]
        else:
            kinds = ["carry", "skew"]
        for kind in kinds:
            worst[kind].append(area)
    for kind, areas in worst.items():
        emit(f"{kind}_lsbns", measure.worst_abs(areas))


def function():
    rows = table("function.dat", 2)
    times, current = measure.column(rows, 0), measure.column(rows, 1)
    codes = measure.stepped_sine_codes()
    levels = []
    for index in range(len(codes)):
        start = 300e-9 + index * 100e-9
        levels.append(measure.final_value(times, current, start, start + 100e-9, tail=0.1))
    errors = measure.step_errors(codes, levels)
    emit("worst_lsb", measure.worst_abs(errors))


def compliance():
    full_scale = FULL_SCALE_UA[high_range()]
    top = supply() - 1.0
    worst = []
    for code in (0, 32, 63):
        rows = [row for row in table(f"compliance_{code}.dat", 3) if row[0] >= RISING_RAMP_S]
        if not rows:
            raise MeasureError(f"compliance_{code}.dat holds nothing of the rising ramp")
        drift = measure.drift_percent(measure.column(rows, 1), measure.column(rows, 2), 0.6, top, full_scale)
        emit(f"drift_code{code}_pct", drift)
        worst.append(drift)
    emit("drift_pct", max(worst))


def startup():
    rows = table("startup.dat", 2)
    times, current = measure.column(rows, 0), measure.column(rows, 1)
    band = FULL_SCALE_UA[high_range()] / STEPS
    final = measure.final_value(times, current, 1e-6, times[-1])
    emit("settle_us", measure.settling_time(times, current, 1e-6, times[-1], band, final) * 1e6)

    # overshoot and dip on the way up, against the same settled current
    emit("peak_ua", max(current) - final)
    emit("dip_ua", final - min(current))


def rangestep():
    rows = table("rangestep.dat", 4)
    times, current = measure.column(rows, 0), measure.column(rows, 1)
    after = 1 - high_range()
    band = FULL_SCALE_UA[after] / STEPS
    emit("recover_ns", measure.settling_time(times, current, 300.25e-9, times[-1], band) * 1e9)
    for index, name in ((2, "vcp"), (3, "vcs")):
        trace = measure.column(rows, index)
        before = measure.final_value(times, trace, 100e-9, 300e-9)
        emit(f"{name}_step_mv", 1e3 * max(abs(v - before) for t, v in zip(times, trace) if t > 300e-9))


def oxide_check():
    folder = run_dir()
    netlists = [os.environ.get("SIGNOFF_NETLIST", os.path.join(folder, "cells.spice")),
                os.path.join(folder, "run.sp"), os.path.join("spice", "idac6.spice")]
    devices = oxide.flatten(netlists, top_instance="xdut", top_cell="idac6")
    worst = None
    for name in ("oxide_op.raw", "oxide.raw"):
        result = oxide.worst_oxide(devices, oxide.read_raw(os.path.join(folder, name)))
        if worst is None or result[0] > worst[0]:
            worst = result
    voltage, device, pair = worst
    print(f"# worst oxide voltage {voltage:.4f} V on {device} ({pair})")
    emit("max_gate_v", voltage)


def command_settings(names):
    settings = {}
    for name in names:
        settings[name] = os.environ.get(name)
        if not settings[name]:
            raise MeasureError(f"{name} is not set")
    return settings


def command_run():
    """Run folder, kit header, netlist, project root and kit root of a command bench."""
    settings = command_settings(("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    return (run_dir(), settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], os.getcwd(),
            os.environ.get("PDK_ROOT", "/opt/pdk"))


def ratio_r():
    settings = command_settings(("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CODE"))
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    value, gm1, gmt = ratio.run(run_dir(), settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], os.getcwd(),
                                high_range(), int(float(settings["SIGNOFF_CODE"])), pdk_root)
    emit("gm1_ms", gm1)
    emit("gmt_ms", gmt)
    emit("r_ratio", value)


def model_bench():
    folder, header, netlist, root, pdk_root = command_run()
    figures = model.bench(folder, header, netlist, root, high_range(), pdk_root)
    for name, value in figures:
        emit(name, value)


def sink_ratio_bench():
    currents, ratios, worst, bias_error = sink_ratio.run(*command_run())
    for unit, value in currents.items():
        emit(f"unit{unit}_ua", value)
    for unit, value in ratios.items():
        emit(f"unit{unit}_ratio", value)
    emit("unit_error_pct", worst)
    emit("bias_error_pct", bias_error)


def ibias_ratio_bench():
    currents, errors, worst = ibias_ratio.run(*command_run())
    for copy, value in currents.items():
        emit(f"{copy}_ua", value)
    for copy, value in errors.items():
        emit(f"{copy}_error_pct", value)
    emit("copy_error_pct", worst)


def vcgen_loop_bench():
    folder, header, netlist, root, pdk_root = command_run()
    figures = vcgen_loop.run(folder, header, netlist, root, high_range(), pdk_root)
    for name, value in figures.items():
        emit(name, value)


BENCHES = {
    "linearity": linearity,
    "ac": ac,
    "settle": settle,
    "function": function,
    "glitch": glitch,
    "compliance": compliance,
    "startup": startup,
    "rangestep": rangestep,
    "oxide": oxide_check,
    "ratio": ratio_r,
    "model": model_bench,
    "sink_ratio": sink_ratio_bench,
    "ibias_ratio": ibias_ratio_bench,
    "vcgen_loop": vcgen_loop_bench,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: post.py {{{'|'.join(sorted(BENCHES))}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except MeasureError as error:
        print(f"post {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0
