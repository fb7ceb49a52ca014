"""Measure LU.b, the wide-metal space rules of IHP SG13G2 and the centroids of matched groups on a drawn GDS."""

import argparse
import math
import os
import re
import sys

import klayout.db as db

# kit layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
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

# metals joined by the cuts between them, and the datatypes of their labels (drawing, pin, text)
CONDUCTORS = [("metal1", 8), ("metal2", 10), ("metal3", 30), ("metal4", 50), ("metal5", 67)]
CUTS = [("via1", 19), ("via2", 29), ("via3", 49), ("via4", 66)]
LABEL_DATATYPES = (0, 2, 25)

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


def grown(shapes, radius):
    """shapes grown by a disk of radius: each polygon, a band of width 2 radius along each edge and the disk at
    each vertex. This is the Minkowski sum with the disk, which KLayout's own minkowski_sum gives too, but
    orders of magnitude faster on a tie ring of many vertices."""
    if radius == 0:
        return shapes.dup()
    disk = circle(radius)
    parts = db.Region()
    for polygon in shapes.each():
        parts.insert(polygon)
        for edge in polygon.each_edge():
            parts.insert(db.Path([edge.p1, edge.p2], 2 * radius).polygon())
            parts.insert(disk.moved(edge.p1.x, edge.p1.y))
    return parts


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
    if not (nplus - grown(ties, high)).is_empty():
        raise RuleError("latch-up search did not converge")
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle

    far = next((nplus - grown(ties, low)).each()).bbox().center()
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


def group_argument(text):
    name, separator, net = text.partition("=")
    if not separator or not name or not net:
        raise argparse.ArgumentTypeError(f"{text}: give a group as NAME=NET")
    return name, net


def netlist(layout, cell):
    """Nets of the flat cell, named from their labels; returns the extractor and its gate, diffusion and poly."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    extractor.threads = 1

    def polygons(layer, name):
        index = layout.find_layer(*layer)
        return extractor.make_polygon_layer(index, name) if index is not None else extractor.make_layer(name)

    activ = polygons(ACTIV, "activ")
    poly = polygons(GATPOLY, "poly")
    below = polygons(CONT, "contact")
    gate = activ & poly
    diffusion = activ - poly
    extractor.register(gate, "gate")
    extractor.register(diffusion, "diffusion")
    for layer in (diffusion, poly):
        extractor.connect(layer)
        extractor.connect(layer, below)

    for step, (name, number) in enumerate(CONDUCTORS):
        metal = polygons((number, 0), name)
        extractor.connect(metal)
        extractor.connect(below, metal)
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(number, datatype)
            if index is not None:
                extractor.connect(metal, extractor.make_text_layer(index, f"{name}_label_{datatype}"))
        if step < len(CUTS):
            below = polygons((CUTS[step][1], 0), CUTS[step][0])
            extractor.connect(metal, below)
    extractor.extract_netlist()
    return extractor, gate, diffusion, poly


def transistors(layout, cell):
    """Each gate (GatPoly over Activ): its centre in um, its gate net and the nets of the diffusion beside it."""
    extractor, gate, diffusion, poly = netlist(layout, cell)
    result = []
    for polygon in gate.merged().each():
        box = polygon.bbox()
        centre = box.center()
        if not polygon.is_box():
            raise RuleError(f"the gate at x {centre.x * layout.dbu:.3f} um, y {centre.y * layout.dbu:.3f} um "
                            "is not a rectangle")
        sides = []
        for point in (db.Point(box.left - 1, centre.y), db.Point(box.right + 1, centre.y),
                      db.Point(centre.x, box.bottom - 1), db.Point(centre.x, box.top + 1)):
            net = extractor.probe_net(diffusion, point)
            if net is not None:
                sides.append(net.name or None)
        net = extractor.probe_net(poly, centre)
        result.append((centre.x * layout.dbu, centre.y * layout.dbu, net.name if net is not None else None, sides))
    return result


def centroids(layout, cell, groups, gate_net, notes):
    """Offset (um) of each group's centroid from the centre of all their members together."""
    devices = transistors(layout, cell)
    names = {name for device in devices for name in [device[2], *device[3]]}
    for net in [net for _, net in groups] + ([gate_net] if gate_net else []):
        if net not in names:
            raise RuleError(f"no transistor terminal on a net labelled {net}")

    members = {name: [] for name, _ in groups}
    for x, y, gate_name, sides in devices:
        if gate_net and gate_name != gate_net:
            continue
        found = [name for name, net in groups if net in sides]
        if len(found) > 1:
            raise RuleError(f"the transistor at x {x:.3f} um, y {y:.3f} um joins groups {' and '.join(found)}")
        if found:
            members[found[0]].append((x, y))
    for name, points in members.items():
        if not points:
            raise RuleError(f"group {name} has no transistor" + (f" with its gate on {gate_net}" if gate_net else ""))

    every = [point for points in members.values() for point in points]
    centre_x = sum(x for x, _ in every) / len(every)
    centre_y = sum(y for _, y in every) / len(every)
    offsets = {}
    for name, points in members.items():
        dx = sum(x for x, _ in points) / len(points) - centre_x
        dy = sum(y for _, y in points) / len(points) - centre_y
        offsets[name] = math.hypot(dx, dy)
        notes.append(f"note: group {name}: {len(points)} transistors, centroid {dx:+.4f} um in x, {dy:+.4f} um in y "
                     "from the common centre")
    notes.append(f"note: common centre at x {centre_x:.3f} um, y {centre_y:.3f} um")
    return offsets


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only one)")
    parser.add_argument("--netlist", help="netlist that must hold the measured cell as a subcircuit")
    parser.add_argument("--group", action="append", type=group_argument, default=[], metavar="NAME=NET",
                        help="matched group: the transistors with a source or drain on the net labelled NET")
    parser.add_argument("--gate", metavar="NET", help="count only transistors whose gate is on the net labelled NET")
    arguments = parser.parse_args()
    names = [name for name, _ in arguments.group]
    if len(set(names)) != len(names):
        parser.error("each group needs a name of its own")

    notes = []
    try:
        layout, cell = load(arguments.gds, arguments.cell)
        if arguments.netlist:
            check_netlist(arguments.netlist, cell)
        distance = latchup(layout, cell, notes)
        count, smallest = wide_spaces(layout, cell, notes)
        offsets = centroids(layout, cell, arguments.group, arguments.gate, notes) if arguments.group else {}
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
    for name, offset in offsets.items():
        print(f"centroid_offset_{name}_um = {offset:.4f}")
    if offsets:
        print(f"centroid_offset_um = {max(offsets.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
