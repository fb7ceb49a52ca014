"""Model bench: the Verilog-A model's parameters from the transistors, and its AC against theirs."""

import json
import math
import os
import re
import subprocess

from . import measure, ratio
from .measure import MeasureError

CODE = 32
CODES = 64
# the codes where the bench takes the mirror's parameters (equally spaced), and those where it compares
POINTS = (1, 32, 63)
COMPARED = (1, 16, 32, 48, 63)
RANGE_TAG = {0: "lo", 1: "hi"}
# the mirror's parameters in model/idac6_model.va, less the range and code ending (gm1_hi_32)
RANGE_PARAMETERS = ("gm1", "rt", "c1", "ca", "cx", "gx", "g3", "gds3", "cout", "vsg1", "vx1", "vsd3", "id1",
                    "tout", "cag", "cga", "cax", "cxa", "cgx", "cxg")
# parameters that follow the code on a parabola; the others set the knots of the devices' laws
QUADRATIC = ("rt", "c1", "ca", "cx", "cout", "tout", "cag", "cga", "cax", "cxa", "cgx", "cxg")
# the transcapacitances between the loop's nodes, which may have either sign
COUPLINGS = ("cag", "cga", "cax", "cxa", "cgx", "cxg")
# A law's slope at a knot may be at most this many times the secant of a segment beside it, which keeps
# the cubic between the knots rising (the sufficient condition of Fritsch and Carlson).
MONOTONE_SLOPE = 3.0
# With vcp held, as its decoupling holds it at the mirror's frequencies, the node admittances are flat
# between the other bias nodes' slow poles and the mirror's own; the bench reads them at two frequencies
# and fails where a capacitance moves by more than FLAT between them.
MEASURE_HZ = 10e6
CHECK_HZ = 30e6
FLAT = 0.02
# a held node's source must carry no DC current, or it would move the operating point
HOLD_LEAK_A = 1e-6
# Each node's capacitance is read with its neighbours held at their DC voltages by sources that carry no
# DC current, so the operating point stays that of the DAC. Node A is the port isum; g1 and x1 lie inside
# mirror_core and keep their names in the extracted netlist.
NODES = {"a": "isum", "g": "xdut.xcore.xmir.g1", "x": "xdut.xcore.xmir.x1", "out": "iout"}
BIAS_HELD = {"vcp": "xdut.xcore.vcp"}
OSDI = os.path.join("build", "model", "idac6_model.osdi")
KIT_OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
AC_SWEEP = "ac dec 40 1e5 3e9"


# the equations

def two_pole(gm1, rt, c1, ca):
    """f0 (Hz), Q and the zero (Hz) of the compensated mirror: w0^2 = gm1 / (R C1 C_A),
    w0 / Q = (C1 + C_A) / (R C1 C_A), zero at 1 / (R C1)."""
    for name, value in (("gm1", gm1), ("R", rt), ("C1", c1), ("C_A", ca)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be a positive number, not {value!r}")
    w0 = math.sqrt(gm1 / (rt * c1 * ca))
    q = w0 * rt * c1 * ca / (c1 + ca)
    return w0 / (2 * math.pi), q, 1 / (2 * math.pi * rt * c1)


def error_percent(model, transistors):
    """Signed error of the model against the transistors, in % of the transistors' figure."""
    if not (math.isfinite(model) and math.isfinite(transistors)) or transistors <= 0 or model <= 0:
        raise MeasureError(f"bandwidths must be positive: model {model}, transistors {transistors}")
    return 100.0 * (model - transistors) / transistors


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def quadratic(points, code):
    """The parabola through {1: p1, 32: p32, 63: p63} at code, as the model follows the code."""
    if not isinstance(points, dict) or sorted(points) != list(POINTS):
        raise MeasureError(f"a parabola needs values at codes {POINTS}, not {points!r}")
    if not all(finite(value) for value in points.values()):
        raise MeasureError(f"not a finite number among {points!r}")
    first, middle, last = (points[code_] for code_ in POINTS)
    u = (code - POINTS[1]) / (POINTS[1] - POINTS[0])
    return middle + 0.5 * u * (last - first) + 0.5 * u * u * (last - 2 * middle + first)


def check_law(knots, name):
    """knots [(v, i, g)] of a law must rise in v and i, with slopes that keep each segment rising."""
    if len(knots) != len(POINTS):
        raise MeasureError(f"{name}: {len(knots)} knots, not {len(POINTS)}")
    if not all(len(knot) == 3 and all(finite(value) for value in knot) for knot in knots):
        raise MeasureError(f"{name}: a knot is not three finite numbers: {knots!r}")
    for (v0, i0, g0), (v1, i1, g1) in zip(knots, knots[1:]):
        if not (v1 > v0 and i1 > i0):
            raise MeasureError(f"{name}: the knots ({v0:.6g} V, {i0:.6g} A) and ({v1:.6g} V, {i1:.6g} A) "
                               "do not rise together")
        secant = (i1 - i0) / (v1 - v0)
        for slope in (g0, g1):
            if not 0 < slope <= MONOTONE_SLOPE * secant:
                raise MeasureError(f"{name}: slope {slope:.4g} S against a secant of {secant:.4g} S between "
                                   f"{v0:.6g} V and {v1:.6g} V, so the law would not rise monotonically")


def law(voltage, knots):
    """Current and slope of the model's law at voltage: a cubic Hermite through each pair of knots
    [(v, i, g)], with v rising, and straight lines beyond the first and the last."""
    check_law(knots, "law")
    first, last = knots[0], knots[-1]
    if voltage <= first[0]:
        return first[1] + first[2] * (voltage - first[0]), first[2]
    if voltage >= last[0]:
        return last[1] + last[2] * (voltage - last[0]), last[2]
    for (va, ia, ga), (vb, ib, gb) in zip(knots, knots[1:]):
        if voltage <= vb:
            h = vb - va
            t = (voltage - va) / h
            current = ((2 * t ** 3 - 3 * t ** 2 + 1) * ia + (t ** 3 - 2 * t ** 2 + t) * h * ga
                       + (3 * t ** 2 - 2 * t ** 3) * ib + (t ** 3 - t ** 2) * h * gb)
            slope = ((6 * t ** 2 - 6 * t) * ia / h + (3 * t ** 2 - 4 * t + 1) * ga
                     + (6 * t - 6 * t ** 2) * ib / h + (3 * t ** 2 - 2 * t) * gb)
            return current, slope
    raise MeasureError(f"no segment holds {voltage!r}")


# reading what ngspice wrote

def read_code_table(path):
    """Output current (A) at codes 0..63 from the sweep's wrdata file (code, current in A)."""
    currents = measure.read_sweep(path, CODES)
    if not currents[-1] > currents[0]:
        raise MeasureError(f"{path}: the current at code 63 is not above code 0's")
    return currents


def response(path):
    """Bandwidth (Hz) and peaking (dB) of a wrdata file of frequency and magnitude."""
    rows = measure.read_table(path, 2)
    return measure.ac_response(measure.column(rows, 0), measure.column(rows, 1))


# parameters

def name(parameter, high_range, code):
    return f"{parameter}_{RANGE_TAG[high_range]}_{code}"


def point_values(operating, admittances):
    """The mirror's parameters at one code from its operating point and node admittances."""
    values = {
        "gm1": operating["gm1_s"], "rt": 1.0 / operating["gmt_s"], "c1": admittances["c1_f"],
        "ca": admittances["ca_f"], "cx": admittances["cx_f"], "gx": admittances["gx_s"],
        "g3": admittances["g3_s"], "gds3": admittances["gds3_s"], "cout": admittances["cout_f"],
        "vsg1": operating["vdd_v"] - operating["g_v"], "vx1": operating["x_v"],
        "vsd3": operating["x_v"] - operating["a_v"], "id1": operating["id1_a"], "tout": admittances["tout_s"],
    }
    values.update({coupling: admittances[coupling + "_f"] for coupling in COUPLINGS})
    return values


def trapezoid(low, high):
    """The rise of a law between two knots (v, slope) by the trapezoid rule, as the model takes it."""
    return 0.5 * (low[1] + high[1]) * (high[0] - low[0])


def laws(values, high_range):
    """Knots [(v, i, g)] of the model's four laws in one range, as model/idac6_model.va builds them:
    M1 and the output units f(vsg), M1's drain m(-v(x)), the cascode h(v(x)) and its drain k(v(x) - v(A))."""
    def at(parameter, code):
        return values[name(parameter, high_range, code)]

    first, middle, last = POINTS
    # M1's drain: slope gds1 = g_x - g3 in -v(x), zero at code 32
    drain = {code: (-at("vx1", code), at("gx", code) - at("g3", code)) for code in POINTS}
    m = {first: trapezoid(drain[middle], drain[first]), middle: 0.0, last: -trapezoid(drain[last], drain[middle])}
    # the cascode's drain: slope gds3 in v(x) - v(A), zero at code 32
    cascode = {code: (at("vsd3", code), at("gds3", code)) for code in POINTS}
    k = {first: -trapezoid(cascode[first], cascode[middle]), middle: 0.0,
         last: trapezoid(cascode[middle], cascode[last])}
    return {
        "f": [(at("vsg1", code), at("id1", code) - m[code], at("gm1", code)) for code in POINTS],
        "m": [(drain[code][0], m[code], drain[code][1]) for code in reversed(POINTS)],
        "h": [(at("vx1", code), at("id1", code) - k[code], at("g3", code) - at("gds3", code)) for code in POINTS],
        "k": [(cascode[code][0], k[code], cascode[code][1]) for code in POINTS],
    }


LAW_NAMES = {"f": "M1's law", "m": "M1's drain law", "h": "the cascode's law", "k": "the cascode's drain law"}


def parameters(high_range, operating, admittances, table):
    """The module's parameters for one range, named as in model/idac6_model.va.

    operating and admittances hold one dictionary of figures for each code of POINTS."""
    tag = RANGE_TAG[high_range]
    if len(table) != CODES:
        raise MeasureError(f"the table holds {len(table)} entries, not {CODES}")
    for found, what in ((operating, "operating points"), (admittances, "admittances")):
        if sorted(found) != list(POINTS):
            raise MeasureError(f"{what} at codes {sorted(found)}, not {POINTS}")
    out = {}
    for code in POINTS:
        for parameter, value in point_values(operating[code], admittances[code]).items():
            if not finite(value):
                raise MeasureError(f"{parameter} at code {code} is not a finite number: {value!r}")
            if parameter not in COUPLINGS and not value > 0:
                raise MeasureError(f"{parameter} at code {code} must be positive, not {value}")
            out[name(parameter, high_range, code)] = value

    # the model follows the code between the points, so what it does there is checked too
    for law_name, law_knots in laws(out, high_range).items():
        check_law(law_knots, f"{LAW_NAMES[law_name]} in range {tag}")
    for parameter in QUADRATIC:
        if parameter in COUPLINGS:
            continue
        points = {code: out[name(parameter, high_range, code)] for code in POINTS}
        low = min(quadratic(points, code) for code in range(CODES))
        if not low > 0:
            raise MeasureError(f"{parameter}_{tag} falls to {low:.4g} between the codes")

    out.update({f"i_{tag}_{code}": current for code, current in enumerate(table)})
    out["iref_cal"] = operating[CODE]["iref_a"]
    out["viref"] = operating[CODE]["iref_v"]
    return out


def table_names(high_range):
    tag = RANGE_TAG[high_range]
    return [f"i_{tag}_{code}" for code in range(CODES)]


def model_names(high_range):
    """Every parameter that the model bench writes for one range."""
    return ([name(parameter, high_range, code) for parameter in RANGE_PARAMETERS for code in POINTS]
            + table_names(high_range) + ["iref_cal", "viref"])


def read_parameters(path, high_range, names):
    """The named parameters of one range from a model_params.json that the model bench wrote."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(data, dict) or not isinstance(data.get("parameters"), dict):
        raise MeasureError(f"{path}: no parameters")
    if data.get("high_range") != high_range:
        raise MeasureError(f"{path}: high_range is {data.get('high_range')!r}, not {high_range}")
    values = data["parameters"]
    for key in names:
        value = values.get(key)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{path}: {key} is missing or not a finite number")
    return {key: values[key] for key in names}


def model_card(card_name, values):
    """A .model line for the OSDI module idac6_model, with every value checked."""
    words = [f".model {card_name} idac6_model"]
    for key in sorted(values):
        value = values[key]
        if not re.fullmatch(r"[a-z][a-z0-9_]*", key):
            raise MeasureError(f"not a parameter name: {key!r}")
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise MeasureError(f"{key} is not a finite number: {value!r}")
        words.append(f"+ {key}={value:.9g}")
    return "\n".join(words)


# decks

PREAMBLE = ratio.PREAMBLE + """* vmref reads the current into the reference pin
vmref iref irefp 0
xdut vdd vss irefp d0 d1 d2 d3 d4 d5 range iout isum idac6
"""

OPERATING_FIGURES = ("gm1_s", "gmt_s", "id1_a", "vdd_v", "a_v", "g_v", "x_v", "out_v", "vcp_v", "iref_a",
                     "iref_v", "iout_a")


def suffix(code):
    return f"_c{code}"


def operating_deck(header, netlist, root, high_range, diode, triode):
    """Operating points at the codes of POINTS and the transistors' AC at the codes of COMPARED, one run."""
    probes = {
        "gm1_s": ratio.probe_sum(diode, "gm"), "gmt_s": ratio.probe_sum(triode, "gds"),
        "id1_a": f"abs({ratio.probe_sum(diode, 'ids')})", "vdd_v": "v(vdd)", "a_v": f"v({NODES['a']})",
        "g_v": f"v({NODES['g']})", "x_v": f"v({NODES['x']})", "out_v": f"v({NODES['out']})",
        "vcp_v": f"v({BIAS_HELD['vcp']})", "iref_a": "i(vmref)", "iref_v": "v(irefp)", "iout_a": "i(vsense)",
    }
    steps = []
    for code in sorted(set(POINTS) | set(COMPARED)):
        lines = [f"alter vcode dc={code}"]
        if code in POINTS:
            lines.append("op")
            for figure in OPERATING_FIGURES:
                lines.append(f"let {figure}{suffix(code)} = {probes[figure]}")
                lines.append(f'echo "{figure}{suffix(code)} = $&{figure}{suffix(code)}"')
        if code in COMPARED:
            lines += [AC_SWEEP, "let gain = mag(i(vsense))", f"wrdata transistor_ac_{code}.dat gain"]
        steps.append("\n".join(lines))
    return f"""* lambent-idac model bench: operating points at codes {', '.join(map(str, POINTS))}, AC at codes {', '.join(map(str, COMPARED))}
{PREAMBLE.format(header=header, netlist=netlist, root=root, high_range=high_range, code=CODE)}
iinj 0 isum dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
{chr(10).join(steps)}
.endc
.end
"""


# driven node, figure of its capacitance
DRIVEN = (("a", "ca_f"), ("g", "c1_f"), ("x", "cx_f"), ("out", "cout_f"))
LOOP = ("a", "g", "x")


def held_nodes():
    return [(key, NODES[key]) for key, _ in DRIVEN] + list(BIAS_HELD.items())


def admittance_deck(header, netlist, root, high_range, operating):
    """Node admittances at each code of POINTS, with the neighbours held at that code's DC voltages."""
    holds = "\n".join(f"vh{key} {node} 0 dc {operating[CODE][key + '_v']:.9g} ac 0" for key, node in held_nodes())
    steps = []
    for code in POINTS:
        tail = suffix(code)
        lines = [f"alter vcode dc={code}"]
        lines += [f"alter vh{key} dc={operating[code][key + '_v']:.9g}" for key, _ in held_nodes()]
        lines.append("op")
        for key, _ in held_nodes():
            lines.append(f"let leak_{key}{tail} = abs(i(vh{key}))")
            lines.append(f'echo "leak_{key}{tail} = $&leak_{key}{tail}"')
        for key, figure in DRIVEN:
            lines += [f"alter vh{other} acmag={1 if other == key else 0}" for other, _ in DRIVEN]
            # ngspice gives a single point for lin 2, so three points are run and the middle one is unused
            lines.append(f"ac lin 3 {MEASURE_HZ:g} {CHECK_HZ:g}")
            # the current that the source delivers into the node; at the output the load's share is
            # taken off, since it reaches the load through vsense
            delivered = f"-i(vh{key})" + (" - i(vsense)" if key == "out" else "")
            lines.append(f"let y = {delivered}")
            for index, extra, frequency in ((0, "", MEASURE_HZ), (2, "_check", CHECK_HZ)):
                result = f"{figure}{extra}{tail}"
                lines.append(f"let {result} = imag(y[{index}]) / (2 * pi * {frequency:g})")
                lines.append(f'echo "{result} = $&{result}"')
            if key == "x":
                lines.append(f"let gx_s{tail} = real(y[0])")
                lines.append(f'echo "gx_s{tail} = $&gx_s{tail}"')
            lines += transfer_lines(key, tail)
        steps.append("\n".join(lines))
    return f"""* lambent-idac model bench: node admittances at codes {', '.join(map(str, POINTS))}, neighbours held
{PREAMBLE.format(header=header, netlist=netlist, root=root, high_range=high_range, code=CODE)}
{holds}

.control
set num_threads=1
{chr(10).join(steps)}
.endc
.end
"""


def transfer_lines(key, tail):
    """What the held neighbours of a driven loop node take: the transcapacitances between the loop's nodes,
    the cascode's two conductances and, with node A driven, the delay of the output units' path."""
    lines = []

    def figure(result, expression):
        lines.append(f"let {result}{tail} = {expression}")
        lines.append(f'echo "{result}{tail} = $&{result}{tail}"')

    if key not in LOOP:
        return lines
    for other in LOOP:
        if other != key:
            lines.append(f"let y = -i(vh{other})")
            figure(f"c{other}{key}_f", f"imag(y[0]) / (2 * pi * {MEASURE_HZ:g})")
            if (other, key) == ("a", "x"):
                figure("g3_s", "-real(y[0])")
            if (other, key) == ("x", "a"):
                figure("gds3_s", "-real(y[0])")
    if key == "a":
        # Current into the held output, less the load's share. One pole reads the same delay at both
        # frequencies, so the pair is checked as the capacitances are.
        lines.append("let y = -i(vhout) - i(vsense)")
        for index, extra, frequency in ((0, "", MEASURE_HZ), (2, "_check", CHECK_HZ)):
            figure(f"tout_s{extra}", f"-imag(y[{index}]) / real(y[{index}]) / (2 * pi * {frequency:g})")
    return lines


ADMITTANCE_FIGURES = (("gx_s", "g3_s", "gds3_s")
                      + tuple(figure + extra for _, figure in DRIVEN + (("", "tout_s"),) for extra in ("", "_check"))
                      + tuple(coupling + "_f" for coupling in COUPLINGS))


def check_flat(admittances):
    """Each capacitance, and the output's delay, must read the same, within FLAT, at both frequencies."""
    for _, figure in DRIVEN + (("", "tout_s"),):
        low, high = admittances[figure], admittances[figure + "_check"]
        if not (low > 0 and high > 0) or abs(high / low - 1) > FLAT:
            raise MeasureError(f"{figure} is {low:.4g} at {MEASURE_HZ:g} Hz and {high:.4g} at {CHECK_HZ:g} Hz: "
                               f"not flat over that span")


def table_deck(header, netlist, root, high_range):
    """The linearity bench's staircase through every code: a .dc sweep of the code ends every step in gmin
    stepping and took minutes at slow corners with the leaves drawn. Its reltol and trtol are the linearity
    bench's."""
    return f"""* lambent-idac model bench: code-to-current table, a staircase through every code
.include {header}
.include {netlist}
.param high_range={high_range} code=0 iref_nom=50.79u vcm_level=1.2
.option method=gear reltol=1e-3 trtol=50
.include {root}/spice/idac6.spice
.include {root}/benches/fixture.inc
.include {root}/benches/linearity_codes.inc
vmref iref irefp 0
xdut vdd vss irefp d0 d1 d2 d3 d4 d5 range iout isum idac6
.control
set num_threads=1
set wr_singlescale
tran 0.1n {measure.LINEARITY_START_NS + (CODES + 1) * measure.LINEARITY_STEP_NS}n 0 2n
let iout_a = i(vsense)
linearize iout_a
wrdata table_tran.dat iout_a
.endc
.end
"""


def write_code_table(folder):
    """table.dat (code, current in A) from the staircase's levels."""
    rows = measure.read_table(os.path.join(folder, "table_tran.dat"), 2)
    levels = measure.staircase_levels(measure.column(rows, 0), measure.column(rows, 1),
                                      measure.LINEARITY_START_NS * 1e-9, measure.LINEARITY_STEP_NS * 1e-9, CODES)
    with open(os.path.join(folder, "table.dat"), "w") as handle:
        handle.writelines(f"{code} {level:.9e}\n" for code, level in enumerate(levels))


def model_deck(root, high_range, vdd, card):
    steps = []
    for code in COMPARED:
        lines = [f"alter vcode dc={code}"]
        if code == CODE:
            lines += ["op", "let iout_a = i(vsense)", 'echo "iout_a = $&iout_a"']
        lines += [AC_SWEEP, "let gain = mag(i(vsense))", f"wrdata model_ac_{code}.dat gain"]
        steps.append("\n".join(lines))
    return f"""* lambent-idac model bench: AC of the Verilog-A model at codes {', '.join(map(str, COMPARED))}
.param vdd={vdd:.9g} high_range={high_range} code={CODE} iref_nom=50.79u vcm_level=1.2
.include {root}/benches/fixture.inc
.include {root}/benches/decode.inc
vcode code 0 {CODE}
vmref iref irefp 0
{card}
nxdut vdd vss irefp d0 d1 d2 d3 d4 d5 range iout isum idac6m
iinj 0 isum dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
{chr(10).join(steps)}
.endc
.end
"""


# running

def write_spiceinit(folder, lines):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("".join(f"osdi {line}\n" for line in lines))


def start_deck(folder, deck_name, text):
    """Write one deck in folder and start ngspice on it, its output going straight to the deck's log."""
    with open(os.path.join(folder, deck_name + ".sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, deck_name + ".log"), "w") as log:
        return subprocess.Popen(["ngspice", "-b", deck_name + ".sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)


def finish_deck(folder, deck_name, process):
    """Wait for a deck that start_deck started; return its log, which must hold no error."""
    process.wait()
    with open(os.path.join(folder, deck_name + ".log")) as handle:
        log = handle.read()
    if process.returncode != 0 or re.search(r"^\s*Error", log, flags=re.MULTILINE | re.IGNORECASE):
        raise MeasureError(f"ngspice failed on {deck_name}.sp (exit {process.returncode}), see {deck_name}.log")
    # ngspice only warns about a model parameter that the module does not have, and then uses its default
    if re.search(r"unrecognized parameter|model issue", log, flags=re.IGNORECASE):
        raise MeasureError(f"ngspice ignored a parameter of {deck_name}.sp, see {deck_name}.log")
    return log


def run_deck(folder, deck_name, text):
    """Write and run one deck in folder; return its log, which must hold no error."""
    return finish_deck(folder, deck_name, start_deck(folder, deck_name, text))


def by_code(log, figures, codes):
    found = ratio.read_figures(log, tuple(figure + suffix(code) for code in codes for figure in figures))
    return {code: {figure: found[figure + suffix(code)] for figure in figures} for code in codes}


def characterise(folder, header, netlist, root, high_range, pdk_root):
    """Operating points and node admittances at the codes of POINTS, the transistors' AC at the codes of
    COMPARED, and the code table of one range."""
    diode, triode = ratio.mirror_devices(netlist)
    kit = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    write_spiceinit(folder, [os.path.join(kit, model + ".osdi") for model in KIT_OSDI])

    # The staircase needs nothing from the other decks, so it runs beside them and the bench takes about
    # half as long.
    table_run = start_deck(folder, "table", table_deck(header, netlist, root, high_range))
    try:
        operating, admittances = small_signal(folder, header, netlist, root, high_range, diode, triode)
    except BaseException:
        table_run.kill()
        table_run.wait()
        raise
    finish_deck(folder, "table", table_run)
    write_code_table(folder)
    table = read_code_table(os.path.join(folder, "table.dat"))
    return operating, admittances, table


def small_signal(folder, header, netlist, root, high_range, diode, triode):
    """Operating points and node admittances at the codes of POINTS and the transistors' AC at COMPARED."""
    log = run_deck(folder, "operating", operating_deck(header, netlist, root, high_range, diode, triode))
    operating = by_code(log, OPERATING_FIGURES, POINTS)

    log = run_deck(folder, "admittance", admittance_deck(header, netlist, root, high_range, operating))
    leaks = by_code(log, tuple(f"leak_{key}" for key, _ in held_nodes()), POINTS)
    for code, found in leaks.items():
        for figure, value in found.items():
            if value > HOLD_LEAK_A:
                raise MeasureError(f"{figure} at code {code}: a held node carries {value:.3g} A, so the "
                                   "operating point moved")
    admittances = by_code(log, ADMITTANCE_FIGURES, POINTS)
    for code, found in admittances.items():
        try:
            check_flat(found)
        except MeasureError as error:
            raise MeasureError(f"code {code}: {error}") from None
    return operating, admittances


def run_model(folder, root, high_range, vdd, values):
    """The model's AC at the codes of COMPARED with the given parameters; returns its DC output current (A)
    at code 32."""
    osdi = os.path.join(root, OSDI)
    if not os.path.isfile(osdi):
        raise MeasureError(f"{OSDI} is missing: make model compiles it")
    write_spiceinit(folder, [osdi])
    log = run_deck(folder, "model", model_deck(root, high_range, vdd, model_card("idac6m", values)))
    return ratio.read_figures(log, ("iout_a",))["iout_a"]


def bench(folder, header, netlist, root, high_range, pdk_root):
    """Every figure of the model bench, in print order; the parameters go to model_params.json."""
    operating, admittances, table = characterise(folder, header, netlist, root, high_range, pdk_root)
    values = parameters(high_range, operating, admittances, table)
    with open(os.path.join(folder, "model_params.json"), "w") as handle:
        json.dump({"high_range": high_range, "parameters": values}, handle, indent=1, sort_keys=True)
    model_dc = run_model(folder, root, high_range, operating[CODE]["vdd_v"], values)

    transistors = {code: response(os.path.join(folder, f"transistor_ac_{code}.dat")) for code in COMPARED}
    models = {code: response(os.path.join(folder, f"model_ac_{code}.dat")) for code in COMPARED}

    def value(parameter, code=CODE):
        return values[name(parameter, high_range, code)]

    f0, q, zero = two_pole(value("gm1"), value("rt"), value("c1"), value("ca"))
    figures = [
        ("gm1_ms", value("gm1") * 1e3),
        ("rt_ohm", value("rt")),
        ("r_ratio", value("gm1") * value("rt")),
        ("c1_pf", value("c1") * 1e12),
        ("ca_pf", value("ca") * 1e12),
        ("cx_pf", value("cx") * 1e12),
        ("gx_ms", value("gx") * 1e3),
        ("g3_ms", value("g3") * 1e3),
        ("gds3_ms", value("gds3") * 1e3),
        ("cout_pf", value("cout") * 1e12),
        ("tout_ps", value("tout") * 1e12),
        ("two_pole_f0_mhz", f0 / 1e6),
        ("two_pole_q", q),
        ("two_pole_zero_mhz", zero / 1e6),
        ("model_dc_error_ua", (model_dc - operating[CODE]["iout_a"]) * 1e6),
        ("model_peak_db", models[CODE][1]),
        ("transistor_peak_db", transistors[CODE][1]),
        ("model_bw_mhz", models[CODE][0] / 1e6),
        ("transistor_bw_mhz", transistors[CODE][0] / 1e6),
        ("bw_error_pct", error_percent(models[CODE][0], transistors[CODE][0])),
    ]
    for code in POINTS:
        if code != CODE:
            figures.append((f"r_ratio_code{code}", value("gm1", code) * value("rt", code)))
    for code in COMPARED:
        if code != CODE:
            figures += [
                (f"model_bw_code{code}_mhz", models[code][0] / 1e6),
                (f"transistor_bw_code{code}_mhz", transistors[code][0] / 1e6),
                (f"model_peak_code{code}_db", models[code][1]),
                (f"bw_error_code{code}_pct", error_percent(models[code][0], transistors[code][0])),
            ]
    return figures
