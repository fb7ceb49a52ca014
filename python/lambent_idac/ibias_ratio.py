"""Current of each copy in ibias against its master, both read at one operating point.

Each copy is held to m times the current of its master at the master's own voltages, so a copy whose
drain sits elsewhere (no cascode, a cascode too narrow, a device out of saturation) shows as an error.
The NMOS copies of vbn answer to the cascoded master feed, and the master feed to the bench's reference
diode, one array unit under a cascode of the array's density. The PMOS copies of vbp answer to the
master Mpa0, and the vcn copy Mpv2 to its diode Mpv.

A finger's current can be read only by its instance name, which extraction renumbers, so each group's
fingers are found by their connections (model, gate net, one side on the group's drain net and the
other on its rail). benches/ibias_ratio.sp holds the sources and the reference diode and runs one
operating point; we add the lines that print every group's current after it.
"""

import os

from . import oxide
from .measure import MeasureError
from .ratio import current_lines, read_deck, read_figures, run_deck

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"
IBIAS = "ibias"
DECK = os.path.join("benches", "ibias_ratio.sp")

# the bench's reference diode, which stands for the array's
REFERENCE = "reference"
REFERENCE_DEVICE = ("xdiode", NMOS)

# group: model, gate net, rail, drain net
GROUPS = {
    "master_feed": (NMOS, "vbn", "vss", "np"),
    "vcn_feed": (NMOS, "vbn", "vss", "nv"),
    "vcq_feed": (NMOS, "vbn", "vss", "nq"),
    "vcp_feed": (NMOS, "vbn", "vss", "vcp"),
    "master": (PMOS, "vbp", "vdd", "pa0"),
    "vbs_copy": (PMOS, "vbp", "vdd", "pa1"),
    "vcs_copy": (PMOS, "vbp", "vdd", "pa2"),
    "vcn_diode": (PMOS, "pv", "vdd", "pv"),
    "vcn_copy": (PMOS, "pv", "vdd", "vcn"),
}

# copy: its master and the number of master units it copies
COPIES = (
    ("master_feed", REFERENCE, 1),
    ("vcn_feed", "master_feed", 1),
    ("vcq_feed", "master_feed", 1),
    ("vcp_feed", "master_feed", 12),
    ("vbs_copy", "master", 12),
    ("vcs_copy", "master", 12),
    ("vcn_copy", "vcn_diode", 1),
)


def group_fingers(netlist):
    """Group -> instance names of its fingers in ibias, and the ports of ibias."""
    cells, _ = oxide.read_subcircuits([netlist])
    if IBIAS not in cells:
        raise MeasureError(f"{netlist} defines no subcircuit {IBIAS}")
    ports, lines = cells[IBIAS]
    fingers = {group: [] for group in GROUPS}
    for words in lines:
        name, nets, model = oxide.split_instance(words)
        if model not in (NMOS, PMOS):
            continue
        if len(nets) != 4:
            raise MeasureError(f"{name} has {len(nets)} nodes, a {model} has 4")
        drain, gate, source, _ = nets
        for group, (group_model, group_gate, rail, group_drain) in GROUPS.items():
            if model == group_model and gate == group_gate and {drain, source} == {group_drain, rail}:
                fingers[group].append(name)
    for group, (model, gate, rail, drain) in GROUPS.items():
        if not fingers[group]:
            raise MeasureError(f"no finger of {group} ({model}, gate {gate}, between {drain} and {rail}) in {IBIAS}")
    return fingers, ports


def control_lines(fingers):
    """Lines after the operating point: print each group's current and the reference's in uA."""
    name, model = REFERENCE_DEVICE
    lines = [f"let current_{REFERENCE}_ua = abs(@n.{name}.n{model}[ids]) * 1e6",
             f'echo "current_{REFERENCE}_ua = $&current_{REFERENCE}_ua"']
    for group, (model, _, _, _) in GROUPS.items():
        lines += current_lines(f"current_{group}_ua", fingers[group], model)
    return lines


def deck(template, header, netlist, fingers):
    """The bench deck with the kit header, the netlist and the lines that print the currents."""
    lines = template.splitlines()
    controls = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ops = [index for index, line in enumerate(lines) if line.strip().lower() == "op"]
    if len(controls) != 1 or len(ops) != 1 or ops[0] < controls[0]:
        raise MeasureError(f"{DECK} must have one .control block with one op in it")
    body = lines[1:ops[0] + 1] + control_lines(fingers) + lines[ops[0] + 1:]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def figures(currents):
    """Each copy's deviation (%) from m times its master's current, and the worst, signed."""
    errors = {}
    for copy, master, units in COPIES:
        if currents[master] <= 0:
            raise MeasureError(f"{master}, the master of {copy}, carries no current")
        errors[copy] = 100.0 * (currents[copy] / (units * currents[master]) - 1.0)
    worst = max(errors.values(), key=abs)
    return errors, worst


def run(folder, header, netlist, root, pdk_root):
    """Run the bench in folder; returns every group's current (uA), the copies' deviations and the worst."""
    fingers, _ = group_fingers(netlist)
    template = read_deck(root, DECK)
    output = run_deck(folder, "ibias_ratio", deck(template, header, netlist, fingers), pdk_root)
    names = [REFERENCE, *GROUPS]
    printed = read_figures(output, [f"current_{name}_ua" for name in names])
    currents = {name: printed[f"current_{name}_ua"] for name in names}
    errors, worst = figures(currents)
    return currents, errors, worst
