"""Current of each unit of the pedestal sink, and units 2 to 4 against unit 1.

A finger's current can be read only by its instance name, which extraction renumbers, so each unit's
bottom fingers are found by their connections (gate vbs, one side on s1..s4, the other on vss) and
their currents are added to benches/sink_ratio.sp before it runs.
"""

import os

from . import oxide
from .measure import MeasureError
from .ratio import current_lines, read_deck, read_figures, run_deck

NMOS = "sg13_hv_nmos"
SINK = "sink"
UNITS = (1, 2, 3, 4)
DECK = os.path.join("benches", "sink_ratio.sp")

# a unit's bottom against the bias diode, 840 um against 160 um
UNIT_OVER_BIAS = 84.0 / 16.0


def unit_fingers(netlist):
    """Unit -> instance names of its bottom fingers in the sink."""
    cells, _ = oxide.read_subcircuits([netlist])
    if SINK not in cells:
        raise MeasureError(f"{netlist} defines no subcircuit {SINK}")
    fingers = {unit: [] for unit in UNITS}
    for words in cells[SINK][1]:
        name, nets, model = oxide.split_instance(words)
        if model != NMOS:
            continue
        if len(nets) != 4:
            raise MeasureError(f"{name} has {len(nets)} nodes, a {NMOS} has 4")
        drain, gate, source, _ = nets
        for unit in UNITS:
            if gate == "vbs" and {drain, source} == {f"s{unit}", "vss"}:
                fingers[unit].append(name)
    for unit in UNITS:
        if not fingers[unit]:
            raise MeasureError(f"no bottom finger of unit {unit} (gate vbs, between s{unit} and vss) in {SINK}")
    return fingers


def probe_lines(fingers):
    """Control lines that add up and print each unit's current in uA."""
    lines = []
    for unit in UNITS:
        lines += current_lines(f"unit{unit}_ua", fingers[unit], NMOS)
    return lines


def deck(template, header, netlist, fingers):
    """The bench deck with the kit header and netlist included and the unit currents added."""
    lines = template.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(ends) != 1:
        raise MeasureError(f"{DECK} must have one .endc, not {len(ends)}")
    body = lines[1:ends[0]] + probe_lines(fingers) + lines[ends[0]:]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def figures(currents, bias):
    """Each unit against unit 1, the worst deviation (signed, %) and unit 1 against the bias copy (%)."""
    if currents[1] <= 0 or bias <= 0:
        raise MeasureError("unit 1 or the bias current is not positive")
    ratios = {unit: currents[unit] / currents[1] for unit in UNITS[1:]}
    worst = max((100.0 * (value - 1.0) for value in ratios.values()), key=abs)
    bias_error = 100.0 * (currents[1] / (UNIT_OVER_BIAS * bias) - 1.0)
    return ratios, worst, bias_error


def run(folder, header, netlist, root, pdk_root):
    """Run the bench in folder; returns the unit currents (uA), the ratios, the worst and the bias error."""
    fingers = unit_fingers(netlist)
    template = read_deck(root, DECK)
    output = run_deck(folder, "sink_ratio", deck(template, header, netlist, fingers), pdk_root)
    names = [f"unit{unit}_ua" for unit in UNITS] + ["iout_ua", "bias_ua"]
    printed = read_figures(output, names)
    currents = {unit: printed[f"unit{unit}_ua"] for unit in UNITS}
    total = sum(currents.values())
    if abs(total - printed["iout_ua"]) > 1e-3 * printed["iout_ua"]:
        raise MeasureError(f"the units add up to {total:.3f} uA, but iout is {printed['iout_ua']:.3f} uA")
    ratios, worst, bias_error = figures(currents, printed["bias_ua"])
    return currents, ratios, worst, bias_error
