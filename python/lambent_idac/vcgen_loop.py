"""benches/vcloop.sp on whatever netlist is simulated, with vcgen's range steering pair found by its connections.

The deck reads the pair's currents by instance name (MSA, MSB), which the extracted vcgen renumbers. The device
between nro and s3 is MSA and the one between nr and s3 is MSB, whatever their names and fingers.
"""

import os
import re

from . import oxide
from .measure import MeasureError
from .ratio import read_deck, read_figures, run_deck

NMOS = "sg13_hv_nmos"
CELL = "vcgen"
PATH = "xdut.xcore.xvcg"
FIGURES = ("replica_offset_mv", "steer_leak_ua", "pm_deg", "unity_mhz")


def steering_pair(netlist):
    """Instances of MSA (between nro and s3) and of MSB (between nr and s3), in lower case as ngspice names them."""
    cells, _ = oxide.read_subcircuits([netlist])
    if CELL not in cells:
        raise MeasureError(f"{netlist} defines no subcircuit {CELL}")
    to_nro, to_nr = [], []
    for words in cells[CELL][1]:
        name, nets, model = oxide.split_instance(words)
        if model != NMOS:
            continue
        if len(nets) != 4:
            raise MeasureError(f"{name} has {len(nets)} nodes, a {NMOS} has 4")
        ends = {nets[0], nets[2]}
        if ends == {"nro", "s3"}:
            to_nro.append(name.lower())
        elif ends == {"nr", "s3"}:
            to_nr.append(name.lower())
    if not to_nro:
        raise MeasureError(f"no device of MSA (between nro and s3) in {CELL}")
    if not to_nr:
        raise MeasureError(f"no device of MSB (between nr and s3) in {CELL}")
    return to_nro, to_nr


def probe_sum(names):
    return " + ".join(f"@n.{PATH}.{name}.n{NMOS}[ids]" for name in names)


def deck(template, header, netlist, root, to_nro, to_nr, high_range):
    """The vcloop deck with the kit and cells included, paths from the project's root, the pair's probes and the
    range; the last .param line of a name is the one that ngspice keeps, so the range goes just before .end."""
    lines = template.rstrip().splitlines()
    if len(lines) < 2 or lines[-1].strip().lower() != ".end":
        raise MeasureError("the vcloop deck does not end in .end")
    body = "\n".join(lines[1:-1] + [f".param high_range={high_range}", ".end"])
    body = re.sub(r"^\.include (spice|benches)/", rf".include {root}/\1/", body, flags=re.MULTILINE)
    for instance, names in (("xmsa", to_nro), ("xmsb", to_nr)):
        probe = rf"@n\.{re.escape(PATH)}\.{instance}\.n{NMOS}\[ids\]"
        body, count = re.subn(probe, lambda match: f"({probe_sum(names)})", body)
        if count != 1:
            raise MeasureError(f"the vcloop deck reads {instance} {count} times, not once")
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def run(folder, header, netlist, root, high_range, pdk_root):
    """Write the deck into folder, run ngspice there, and return the deck's figures."""
    to_nro, to_nr = steering_pair(netlist)
    template = read_deck(root, os.path.join("benches", "vcloop.sp"))
    output = run_deck(folder, "vcloop", deck(template, header, netlist, root, to_nro, to_nr, high_range), pdk_root)
    return read_figures(output, FIGURES)
