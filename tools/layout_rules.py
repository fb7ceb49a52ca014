"""Measure LU.b and the wide-metal space rules of IHP SG13G2 on a drawn GDS."""

import argparse
import math
import os
import re
import sys

import klayout.db as db

# kit layers (layer, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)

# rule, layer, width above, run above, space (um)
WIDE_RULES = [
    ("M1.e", (8, 0), 0.30, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.60),
]
for metal, layer in (("M2", 10), ("M3", 30), ("M4", 50), ("M5", 67)):
    WIDE_RULES.append((metal + ".e", (layer, 0), 0.39, 1.0, 0.24))
    WIDE_RULES.append((metal + ".f", (layer, 0), 10.0, 10.0, 0.60))
WIDE_RULES.append(("TM2.bR", (134, 0), 5.0, 50.0, 5.0))

# Spaces beside wide lines are looked for up to this far, so wide_space_min_um
# also reports a margin where nothing is below the rule.
SEARCH_UM = 10.0

# The circle is inscribed, so the distance found is never below the true one
# and at most 1/cos(pi/256) - 1 = 0.008 % above it.
CIRCLE_POINTS = 256

MAX_NOTES = 20

GDS_HEADER = b"\x00\x06\x00\x02"


class RuleError(Exception):
    pass


def load(path, cell_name):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RuleError(f"{path}: not a GDSII stream")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS ({error})")

    if cell_name:
        if not layout.has_cell(cell_name):
            raise RuleError(f"{path}: no cell {cell_name}")
        return layout, layout.cell(cell_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path}: {len(tops)} top cells ({names}), name one with --cell")
    return layout, tops[0]


def check_netlist(path, cell):
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise RuleError(f"{path}: unreadable netlist ({error.strerror})")
    if not re.search(rf"(?im)^\.subckt\s+{re.escape(cell.name)}(\s|$)", text):
        raise RuleError(f"{path}: no subcircuit {cell.name}, so the layout measured is not this circuit's")


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def circle(radius):
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def latchup(layout, cell, notes):
    shapes = {name: region(layout, cell, layer) for name, layer in
              (("activ", ACTIV), ("cont", CONT), ("nsd_block", NSD_BLOCK), ("psd", PSD),
               ("nwell", NWELL), ("pwell_block", PWELL_BLOCK))}
    substrate = shapes["activ"] - shapes["nwell"] - shapes["pwell_block"]
    nplus = substrate - shapes["psd"] - shapes["nsd_block"]
    ties = (substrate & shapes["psd"]).interacting(shapes["cont"])

    if nplus.is_empty():
        notes.append("note: no N+ active outside an N-well")
        return 0.0
    if ties.is_empty():
        raise RuleError("N+ active lies outside an N-well and the layout has no contacted substrate tie")

    # The far corner counts: the smallest radius whose grown ties cover all of
    # N+ is searched by bisection, to one database unit.
    box = nplus.bbox() + ties.bbox()
    low, high = 0, box.width() + box.height()
    if not (nplus - ties.minkowski_sum(circle(high))).is_empty():
        raise RuleError("latch-up search did not converge")
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - ties.minkowski_sum(circle(middle))).is_empty():
            high = middle
        else:
            low = middle

    grown = ties.minkowski_sum(circle(low)) if low else ties
    far = next((nplus - grown).each()).bbox().center()
    notes.append(f"note: farthest N+ from a tie near x {far.x * layout.dbu:.3f} um, y {far.y * layout.dbu:.3f} um")
    return high * layout.dbu


def wide_spaces(layout, cell, notes):
    dbu = layout.dbu
    markers = {}
    smallest = None
    any_wide = False
    for rule, layer, width, run, space in WIDE_RULES:
        metal = region(layout, cell, layer)
        lines = metal - region(layout, cell, IND) if rule.startswith("TM2") else metal
        half = round(width / 2 / dbu)
        wide = lines.sized(-half).sized(half)
        if wide.is_empty():
            continue
        any_wide = True

        # Shielding is off because a line's own edge shields its wide part,
        # which hides the space between two wide lines (the kit's deck misses
        # those). A run of exactly the limit is left out.
        pairs = metal.separation_check(wide, round(SEARCH_UM / dbu), False, db.Metrics.Projection,
                                       None, round(run / dbu) + 1, None, False)
        for pair in pairs.each():
            found = pair.distance() * dbu
            smallest = found if smallest is None else min(smallest, found)
        violations = pairs.with_distance(0, round(space / dbu), False)
        if not violations.is_empty():
            markers.setdefault(layer, db.Region()).insert(violations.polygons(1))
            for pair in violations.each():
                if len(notes) >= MAX_NOTES:
                    break
                center = pair.bbox().center()
                note = (f"note: {rule} space {pair.distance() * dbu:.3f} um below {space} um "
                        f"at x {center.x * dbu:.3f} um, y {center.y * dbu:.3f} um")
                if note not in notes:
                    notes.append(note)

    # Each place is counted once, even where several rules flag it.
    count = sum(marker.merged().count() for marker in markers.values())
    if not any_wide:
        notes.append("note: no wide line on Metal1 to Metal5 or TopMetal2")
    elif smallest is None:
        notes.append(f"note: no space below {SEARCH_UM} um beside a wide line")
    return count, smallest


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only one)")
    parser.add_argument("--netlist", help="netlist that must hold the measured cell as a subcircuit")
    arguments = parser.parse_args()

    notes = []
    try:
        layout, cell = load(arguments.gds, arguments.cell)
        if arguments.netlist:
            check_netlist(arguments.netlist, cell)
        distance = latchup(layout, cell, notes)
        count, smallest = wide_spaces(layout, cell, notes)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"error: internal failure ({type(error).__name__}: {error})", file=sys.stderr)
        return 1

    for note in notes:
        print(note)
    print(f"latchup_distance_um = {distance:.3f}")
    print(f"wide_space_violations = {count}")
    if smallest is not None:
        print(f"wide_space_min_um = {smallest:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
