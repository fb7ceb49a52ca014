"""Current of each copy in ibias against m units of the schematic's unit size at the copy's own voltages.

A finger's current can be read only by its instance name, which extraction renumbers, so each copy's
fingers are found by their connections (model, gate net, one side on the copy's drain net and the other
on its rail). benches/ibias_ratio.sp runs one operating point; for each copy we add a kit unit of the
schematic's size, driven after that point with the copy's gate, drain and source voltages, and a second
operating point reads both.
"""

import os

from . import oxide
from .measure import MeasureError
from .ratio import read_figures, run_deck

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"
IBIAS = "ibias"
DECK = os.path.join("benches", "ibias_ratio.sp")

# the unit that every copy was sized in before the drawing, per model
UNIT = {NMOS: ("2u", "10u"), PMOS: ("8u", "4u")}

# copy: model, gate net, rail, drain net, units of the schematic's size
COPIES = (
    ("vcn_feed", NMOS, "vbn", "vss", "pv", 1),
    ("master_feed", NMOS, "vbn", "vss", "np", 1),
    ("vcq_feed", NMOS, "vbn", "vss", "nq", 1),
    ("vcp_feed", NMOS, "vbn", "vss", "vcp", 12),
    ("master", PMOS, "vbp", "vdd", "pa0", 1),
    ("vbs_copy", PMOS, "vbp", "vdd", "pa1", 12),
    ("vcs_copy", PMOS, "vbp", "vdd", "pa2", 12),
    ("vcn_copy", PMOS, "pv", "vdd", "vcn", 1),
)


def copy_fingers(netlist):
    """Copy -> instance names of its fingers in ibias, and the ports of ibias."""
    cells, _ = oxide.read_subcircuits([netlist])
    if IBIAS not in cells:
        raise MeasureError(f"{netlist} defines no subcircuit {IBIAS}")
    ports, lines = cells[IBIAS]
    fingers = {copy[0]: [] for copy in COPIES}
    for words in lines:
        name, nets, model = oxide.split_instance(words)
        if model not in UNIT:
            continue
        if len(nets) != 4:
            raise MeasureError(f"{name} has {len(nets)} nodes, a {model} has 4")
        drain, gate, source, _ = nets
        for copy, copy_model, copy_gate, rail, copy_drain, _ in COPIES:
            if model == copy_model and gate == copy_gate and {drain, source} == {copy_drain, rail}:
                fingers[copy].append(name)
    for copy, model, gate, rail, drain, _ in COPIES:
        if not fingers[copy]:
            raise MeasureError(f"no finger of {copy} ({model}, gate {gate}, between {drain} and {rail}) in {IBIAS}")
    return fingers, ports


def node(net, ports):
    """The deck's name of a net of ibias: ports keep their names, inner nets are reached through xdut."""
    return net if net in ports else f"xdut.{net}"


def unit_lines():
    """A kit unit of the schematic's size for each copy, and the sources that drive it."""
    lines = ["* a unit of the schematic's size for each copy, driven after the first operating point"]
    for copy, model, _, _, _, _ in COPIES:
        w, l = UNIT[model]
        lines.append(f"xunit_{copy} d_{copy} g_{copy} s_{copy} s_{copy} {model} w={w} l={l} ng=1 m=1")
        for terminal in ("d", "g", "s"):
            lines.append(f"v{terminal}_{copy} {terminal}_{copy} 0 0")
    return lines


def control_lines(fingers, ports):
    """Lines after the first operating point: drive the units, rerun it, print each copy and unit in uA."""
    lines = []
    for copy, model, gate, rail, drain, _ in COPIES:
        for terminal, net in (("d", drain), ("g", gate), ("s", rail)):
            lines.append(f"let level_{terminal}_{copy} = v({node(net, ports)})")
            lines.append(f"alter v{terminal}_{copy} dc = $&level_{terminal}_{copy}")
    lines.append("op")
    for copy, model, _, _, _, _ in COPIES:
        terms = " + ".join(f"abs(@n.xdut.{name}.n{model}[ids])" for name in fingers[copy])
        lines.append(f"let copy_{copy}_ua = ({terms}) * 1e6")
        lines.append(f"let unit_{copy}_ua = abs(@n.xunit_{copy}.n{model}[ids]) * 1e6")
        lines.append(f'echo "copy_{copy}_ua = $&copy_{copy}_ua"')
        lines.append(f'echo "unit_{copy}_ua = $&unit_{copy}_ua"')
    return lines


def deck(template, header, netlist, fingers, ports):
    """The bench deck with the kit header, the netlist, the units and their control lines."""
    lines = template.splitlines()
    controls = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ops = [index for index, line in enumerate(lines) if line.strip().lower() == "op"]
    if len(controls) != 1 or len(ops) != 1 or ops[0] < controls[0]:
        raise MeasureError(f"{DECK} must have one .control block with one op in it")
    body = (lines[1:controls[0]] + unit_lines() + lines[controls[0]:ops[0] + 1]
            + control_lines(fingers, ports) + lines[ops[0] + 1:])
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def figures(currents, units):
    """Each copy's deviation (%) from its units of the schematic's size, and the worst, signed."""
    errors = {}
    for copy, _, _, _, _, count in COPIES:
        if units[copy] <= 0:
            raise MeasureError(f"the unit beside {copy} carries no current")
        errors[copy] = 100.0 * (currents[copy] / (count * units[copy]) - 1.0)
    worst = max(errors.values(), key=abs)
    return errors, worst


def run(folder, header, netlist, root, pdk_root):
    """Run the bench in folder; returns the copies' currents (uA), their deviations and the worst."""
    fingers, ports = copy_fingers(netlist)
    try:
        with open(os.path.join(root, DECK)) as handle:
            template = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {DECK}: {error.strerror}") from None
    output = run_deck(folder, "ibias_ratio", deck(template, header, netlist, fingers, ports), pdk_root)
    names = [f"{kind}_{copy[0]}_ua" for copy in COPIES for kind in ("copy", "unit")]
    printed = read_figures(output, names)
    currents = {copy[0]: printed[f"copy_{copy[0]}_ua"] for copy in COPIES}
    units = {copy[0]: printed[f"unit_{copy[0]}_ua"] for copy in COPIES}
    errors, worst = figures(currents, units)
    return currents, errors, worst
