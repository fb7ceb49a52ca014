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
RANGE_TAG = {0: "lo", 1: "hi"}
# the mirror's parameters of one range in model/idac6_model.va, less the _lo or _hi ending
RANGE_PARAMETERS = ("gm1", "rt", "c1", "ca", "cx", "gx", "cout", "vsg1", "vx1", "id1")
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

def parameters(high_range, operating, admittances, table):
    """The module's parameters for one range, named as in model/idac6_model.va."""
    tag = RANGE_TAG[high_range]
    if len(table) != CODES:
        raise MeasureError(f"the table holds {len(table)} entries, not {CODES}")
    values = {
        "gm1": operating["gm1_s"], "rt": 1.0 / operating["gmt_s"], "c1": admittances["c1_f"],
        "ca": admittances["ca_f"], "cx": admittances["cx_f"], "gx": admittances["gx_s"],
        "cout": admittances["cout_f"], "vsg1": operating["vdd_v"] - operating["g_v"],
        "vx1": operating["x_v"], "id1": operating["id1_a"],
    }
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be positive, not {value}")
    out = {f"{name}_{tag}": value for name, value in values.items()}
    out.update({f"i_{tag}_{code}": current for code, current in enumerate(table)})
    out["iref_cal"] = operating["iref_a"]
    out["viref"] = operating["iref_v"]
    return out


def table_names(high_range):
    tag = RANGE_TAG[high_range]
    return [f"i_{tag}_{code}" for code in range(CODES)]


def model_names(high_range):
    """Every parameter that the model bench writes for one range."""
    tag = RANGE_TAG[high_range]
    return [f"{name}_{tag}" for name in RANGE_PARAMETERS] + table_names(high_range) + ["iref_cal", "viref"]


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
    for name in names:
        value = values.get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is missing or not a finite number")
    return {name: values[name] for name in names}


def model_card(name, values):
    """A .model line for the OSDI module idac6_model, with every value checked."""
    words = [f".model {name} idac6_model"]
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


def operating_deck(header, netlist, root, high_range, diode, triode):
    return f"""* lambent-idac model bench: operating point and AC of the transistors at code {CODE}
{PREAMBLE.format(header=header, netlist=netlist, root=root, high_range=high_range, code=CODE)}
iinj 0 isum dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
op
let gm1_s = {ratio.probe_sum(diode, "gm")}
let gmt_s = {ratio.probe_sum(triode, "gds")}
let id1_a = abs({ratio.probe_sum(diode, "ids")})
let vdd_v = v(vdd)
let a_v = v({NODES["a"]})
let g_v = v({NODES["g"]})
let x_v = v({NODES["x"]})
let out_v = v({NODES["out"]})
let vcp_v = v({BIAS_HELD["vcp"]})
let iref_a = i(vmref)
let iref_v = v(irefp)
let iout_a = i(vsense)
echo "gm1_s = $&gm1_s"
echo "gmt_s = $&gmt_s"
echo "id1_a = $&id1_a"
echo "vdd_v = $&vdd_v"
echo "a_v = $&a_v"
echo "g_v = $&g_v"
echo "x_v = $&x_v"
echo "out_v = $&out_v"
echo "vcp_v = $&vcp_v"
echo "iref_a = $&iref_a"
echo "iref_v = $&iref_v"
echo "iout_a = $&iout_a"
{AC_SWEEP}
let gain = mag(i(vsense))
wrdata transistor_ac.dat gain
.endc
.end
"""


OPERATING_FIGURES = ("gm1_s", "gmt_s", "id1_a", "vdd_v", "a_v", "g_v", "x_v", "out_v", "vcp_v", "iref_a",
                     "iref_v", "iout_a")
# driven node, figure of its capacitance; x1 also gives its conductance
DRIVEN = (("a", "ca_f"), ("g", "c1_f"), ("x", "cx_f"), ("out", "cout_f"))


def admittance_deck(header, netlist, root, high_range, operating):
    held = [(key, NODES[key], operating[key + "_v"]) for key, _ in DRIVEN]
    held += [(key, node, operating[key + "_v"]) for key, node in BIAS_HELD.items()]
    holds = "\n".join(f"vh{key} {node} 0 dc {voltage:.9g} ac 0" for key, node, voltage in held)
    leaks = "\n".join(f'let leak_{key} = abs(i(vh{key}))\necho "leak_{key} = $&leak_{key}"' for key, _, _ in held)
    runs = []
    for key, figure in DRIVEN:
        lines = [f"alter vh{other} acmag={1 if other == key else 0}" for other, _ in DRIVEN]
        for suffix, frequency in (("", MEASURE_HZ), ("_check", CHECK_HZ)):
            lines.append(f"ac lin 1 {frequency:g} {frequency:g}")
            # the current that the source delivers into the node; at the output the load's share is
            # taken off, since it reaches the load through vsense
            delivered = f"-i(vh{key})" + (" - i(vsense)" if key == "out" else "")
            lines.append(f"let y = {delivered}")
            lines.append(f"let {figure}{suffix} = imag(y) / (2 * pi * {frequency:g})")
            lines.append(f'echo "{figure}{suffix} = $&{figure}{suffix}"')
            if key == "x" and not suffix:
                lines.append("let gx_s = real(y)")
                lines.append('echo "gx_s = $&gx_s"')
        runs.append("\n".join(lines))
    return f"""* lambent-idac model bench: node admittances at code {CODE}, neighbours held
{PREAMBLE.format(header=header, netlist=netlist, root=root, high_range=high_range, code=CODE)}
{holds}

.control
set num_threads=1
op
{leaks}
{chr(10).join(runs)}
.endc
.end
"""


def check_flat(admittances):
    """Each capacitance must read the same, within FLAT, at both frequencies."""
    for _, figure in DRIVEN:
        low, high = admittances[figure], admittances[figure + "_check"]
        if not (low > 0 and high > 0) or abs(high / low - 1) > FLAT:
            raise MeasureError(f"{figure} is {low:.4g} at {MEASURE_HZ:g} Hz and {high:.4g} at {CHECK_HZ:g} Hz: "
                               f"not a capacitance over that span")


def table_deck(header, netlist, root, high_range):
    return f"""* lambent-idac model bench: code-to-current table, one DC sweep of the code
{PREAMBLE.format(header=header, netlist=netlist, root=root, high_range=high_range, code=0)}
.control
set num_threads=1
set wr_singlescale
dc vcode 0 63 1
let iout_a = i(vsense)
wrdata table.dat iout_a
.endc
.end
"""


def model_deck(root, high_range, vdd, card):
    return f"""* lambent-idac model bench: AC of the Verilog-A model at code {CODE}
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
op
let iout_a = i(vsense)
echo "iout_a = $&iout_a"
{AC_SWEEP}
let gain = mag(i(vsense))
wrdata model_ac.dat gain
.endc
.end
"""


# running

def write_spiceinit(folder, lines):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("".join(f"osdi {line}\n" for line in lines))


def run_deck(folder, name, text):
    """Write and run one deck in folder; return its log, which must hold no error."""
    with open(os.path.join(folder, name + ".sp"), "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, flags=re.MULTILINE | re.IGNORECASE):
        raise MeasureError(f"ngspice failed on {name}.sp (exit {result.returncode}), see {name}.log")
    # ngspice only warns about a model parameter that the module does not have, and then uses its default
    if re.search(r"unrecognized parameter|model issue", log, flags=re.IGNORECASE):
        raise MeasureError(f"ngspice ignored a parameter of {name}.sp, see {name}.log")
    return log


def characterise(folder, header, netlist, root, high_range, pdk_root):
    """Operating point and AC at code 32, node admittances, and the code table of one range."""
    diode, triode = ratio.mirror_devices(netlist)
    kit = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    write_spiceinit(folder, [os.path.join(kit, model + ".osdi") for model in KIT_OSDI])
    log = run_deck(folder, "operating", operating_deck(header, netlist, root, high_range, diode, triode))
    operating = ratio.read_figures(log, OPERATING_FIGURES)
    log = run_deck(folder, "admittance", admittance_deck(header, netlist, root, high_range, operating))
    leaks = ratio.read_figures(log, tuple(f"leak_{key}" for key in [key for key, _ in DRIVEN] + list(BIAS_HELD)))
    for name, value in leaks.items():
        if value > HOLD_LEAK_A:
            raise MeasureError(f"{name}: a held node carries {value:.3g} A, so the operating point moved")
    admittances = ratio.read_figures(log, ("gx_s",) + tuple(figure + suffix for _, figure in DRIVEN
                                                           for suffix in ("", "_check")))
    check_flat(admittances)
    run_deck(folder, "table", table_deck(header, netlist, root, high_range))
    table = read_code_table(os.path.join(folder, "table.dat"))
    return operating, admittances, table


def run_model(folder, root, high_range, vdd, values):
    """The model's AC at code 32 with the given parameters; returns its DC output current (A)."""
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
    model_dc = run_model(folder, root, high_range, operating["vdd_v"], values)
    transistor_bw, transistor_peak = response(os.path.join(folder, "transistor_ac.dat"))
    model_bw, model_peak = response(os.path.join(folder, "model_ac.dat"))
    tag = RANGE_TAG[high_range]
    f0, q, zero = two_pole(values[f"gm1_{tag}"], values[f"rt_{tag}"], values[f"c1_{tag}"], values[f"ca_{tag}"])
    return [
        ("gm1_ms", values[f"gm1_{tag}"] * 1e3),
        ("rt_ohm", values[f"rt_{tag}"]),
        ("r_ratio", values[f"gm1_{tag}"] * values[f"rt_{tag}"]),
        ("c1_pf", values[f"c1_{tag}"] * 1e12),
        ("ca_pf", values[f"ca_{tag}"] * 1e12),
        ("cx_pf", values[f"cx_{tag}"] * 1e12),
        ("gx_ms", values[f"gx_{tag}"] * 1e3),
        ("cout_pf", values[f"cout_{tag}"] * 1e12),
        ("two_pole_f0_mhz", f0 / 1e6),
        ("two_pole_q", q),
        ("two_pole_zero_mhz", zero / 1e6),
        ("model_dc_error_ua", (model_dc - operating["iout_a"]) * 1e6),
        ("model_peak_db", model_peak),
        ("transistor_peak_db", transistor_peak),
        ("model_bw_mhz", model_bw / 1e6),
        ("transistor_bw_mhz", transistor_bw / 1e6),
        ("bw_error_pct", error_percent(model_bw, transistor_bw)),
    ]
