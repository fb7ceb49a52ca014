"""The crossing bench loads the drivers as idac6 does: its switch cells, route loads and vcn levels must
follow the array's generator, spice/idac6.spice and signoff/array.toml."""

import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import gen_array  # noqa: E402

DECK = (ROOT / "benches" / "drivers_crossing.sp").read_text()


def um(text):
    text = text.strip("{}")
    if text.endswith("u"):
        return float(text[:-1])
    return float(text) * 1e6


def subcircuit(name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends", DECK, re.S | re.M)
    assert match, f"no subcircuit {name} in the deck"
    return match.group(0)


def device_size(body, name):
    match = re.search(rf"^{name} .* w=\{{([0-9.e-]+)\*units\}} l=(\S+)", body, re.M)
    assert match, f"no device {name}"
    return float(match.group(1)) * 1e6, um(match.group(2))


def test_switch_cells_follow_the_array():
    for name in ("switch_cell", "window_cell"):
        body = subcircuit(name)
        assert device_size(body, "xsource") == (gen_array.UNIT_W, gen_array.UNIT_L)
        assert device_size(body, "xcascode") == (gen_array.UNIT_W, um(gen_array.CASCODE_L))
        switch = "xon" if name == "switch_cell" else "xalone"
        assert device_size(body, switch) == (gen_array.SWITCH_W, um(gen_array.SWITCH_L))


def test_cells_have_the_arrays_units():
    units = {cell: count for cell, _, count in gen_array.GROUPS.values() if cell not in ("pedestal", "reference")}
    for cell, count in units.items():
        port = cell[1:] if cell.startswith("b") else cell
        for prefix, gate in (("xc", f"son{port} soff{port}"), ("xw", "gate")):
            match = re.search(rf"^{prefix}{port} .*{gate}.* units=(\d+)$", DECK, re.M)
            assert match, f"no {prefix}{port} in the deck"
            assert int(match.group(1)) == count


def test_route_loads_follow_idac6():
    netlist = (ROOT / "spice" / "idac6.spice").read_text()
    loads = dict(re.findall(r"^xcw\w+ (s\w+|r\w+) vss cparasitic C=(\S+)$", netlist, re.M))
    ours = dict(re.findall(r"^xcw\w+ (s\w+|r\w+) vss cparasitic C=(\S+)$", DECK, re.M))
    assert ours == loads
    assert len(ours) == 17


def test_vcn_levels_follow_array_toml():
    def levels(path):
        corners = tomllib.loads((ROOT / path).read_text())["corner"]
        return {corner["name"]: corner["params"]["vcn_level"] for corner in corners}

    assert levels("signoff/drivers.toml") == levels("signoff/array.toml")
