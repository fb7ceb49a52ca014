"""r = R gm1 of the compensated mirror, from the operating point of the whole DAC.

The devices are found by their connections in the netlist that is simulated, so the same code serves the
schematic and the extracted core, whose devices are renumbered.
"""

import os
import re
import subprocess

from . import oxide
from .measure import MeasureError

PMOS = "sg13_hv_pmos"
MIRROR = "mirror_core"
MIRROR_PATH = "xdut.xcore.xmir"


def mirror_devices(netlist):
    """Instances of the diode device M1 (gate g1, drain x1) and of the triode device MT (gate vc, na to g1)."""
    cells, _ = oxide.read_subcircuits([netlist])
    if MIRROR not in cells:
        raise MeasureError(f"{netlist} defines no subcircuit {MIRROR}")
    diode, triode = [], []
    for words in cells[MIRROR][1]:
        name, nets, model = oxide.split_instance(words)
        if model != PMOS:
            continue
        if len(nets) != 4:
            raise MeasureError(f"{name} has {len(nets)} nodes, a {PMOS} has 4")
        drain, gate, source, _ = nets
        if gate == "g1" and "x1" in (drain, source):
            diode.append(name)
        elif gate == "vc" and {drain, source} == {"na", "g1"}:
            triode.append(name)
    if not diode:
        raise MeasureError(f"no device of M1 (gate g1, drain x1) in {MIRROR}")
    if not triode:
        raise MeasureError(f"no device of MT (gate vc, between na and g1) in {MIRROR}")
    return diode, triode


def probe_sum(names, quantity):
    return " + ".join(f"@n.{MIRROR_PATH}.{name}.n{PMOS}[{quantity}]" for name in names)


# the whole DAC in the benches' fixture, at one code
PREAMBLE = """.include {header}
.include {netlist}
.param high_range={high_range} code={code} iref_nom=50.79u vcm_level=1.2
.option method=gear reltol=1e-4
.include {root}/spice/idac6.spice
.include {root}/benches/fixture.inc
.include {root}/benches/decode.inc
vcode code 0 {code}
"""


def deck(header, netlist, root, high_range, code, diode, triode):
    """The deck that solves the operating point and prints gm1, the conductance of MT and r."""
    return f"""* lambent-idac ratio: r = R gm1 at one code
{PREAMBLE.format(header=header, netlist=netlist, root=root, high_range=high_range, code=code)}
xdut vdd vss iref d0 d1 d2 d3 d4 d5 range iout isum idac6

.control
set num_threads=1
op
let gm1 = {probe_sum(diode, "gm")}
let gmt = {probe_sum(triode, "gds")}
let ratio = gm1 / gmt
let gm1_ms = gm1 * 1e3
let gmt_ms = gmt * 1e3
echo "gm1_ms = $&gm1_ms"
echo "gmt_ms = $&gmt_ms"
echo "r_ratio = $&ratio"
.endc
.end
"""


def read_figures(text, names):
    """The named figures of an ngspice log; every one must be there once, as a finite number."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"{name} is printed {len(found)} times in the log, not once")
        try:
            value = float(found[0])
        except ValueError:
            raise MeasureError(f"{name} is not a number: {found[0]!r}") from None
        if not value == value or value in (float("inf"), float("-inf")):
            raise MeasureError(f"{name} is not finite")
        figures[name] = value
    return figures


def read_deck(root, path):
    """A bench deck of the project, by its path from the project's root."""
    try:
        with open(os.path.join(root, path)) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None


def current_lines(label, fingers, model):
    """Control lines that add up the drain currents of fingers under xdut and print them as label, in uA."""
    terms = " + ".join(f"abs(@n.xdut.{finger}.n{model}[ids])" for finger in fingers)
    return [f"let {label} = ({terms}) * 1e6", f'echo "{label} = $&{label}"']


def run_deck(folder, name, text, pdk_root):
    """Write name.sp into folder with the kit's OSDI models, run ngspice there and return its output."""
    kit = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
            handle.write(f"osdi {kit}/{model}.osdi\n")
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, flags=re.MULTILINE):
        raise MeasureError(f"ngspice failed on {name}.sp (exit {result.returncode}), see {name}.log")
    return result.stdout


def run(folder, header, netlist, root, high_range, code, pdk_root):
    """Write the deck into folder, run ngspice there, and return r, gm1 and the MT conductance (mS)."""
    diode, triode = mirror_devices(netlist)
    output = run_deck(folder, "ratio", deck(header, netlist, root, high_range, code, diode, triode), pdk_root)
    figures = read_figures(output, ("gm1_ms", "gmt_ms", "r_ratio"))
    return figures["r_ratio"], figures["gm1_ms"], figures["gmt_ms"]
