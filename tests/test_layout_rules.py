import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

# A missing klayout module must fail the run, so it is imported outright.
import klayout.db as db

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "layout_rules.py"
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable
FIGURE = re.compile(r"^\s*\w+\s*=\s*\S+\s*$")

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def write_gds(path, shapes, cell="top", extra_top=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    if extra_top:
        layout.create_cell(extra_top).shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    return path


def run(path, *options):
    result = subprocess.run([PYTHON, str(SCRIPT), str(path), *options],
                            capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        if FIGURE.match(line):
            name, value = line.split("=")
            figures[name.strip()] = float(value)
    return result, figures


def check(tmp_path, shapes):
    result, figures = run(write_gds(tmp_path / "case.gds", shapes))
    assert result.returncode == 0, result.stderr
    return result, figures


def tie(x1, y1, x2, y2):
    centre_x, centre_y = (x1 + x2) / 2, (y1 + y2) / 2
    return {ACTIV: [(x1, y1, x2, y2)],
            PSD: [(x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)],
            CONT: [(centre_x - 0.08, centre_y - 0.08, centre_x + 0.08, centre_y + 0.08)]}


def join(*parts):
    shapes = {}
    for part in parts:
        for layer, boxes in part.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def lines(layer, *boxes):
    return {layer: list(boxes)}


# latch-up distance

def test_clean_layout(tmp_path):
    # N+ 11 um from the tie; an n-tap 100 um away in its well must not count
    shapes = join(tie(-2, 0, -1, 2),
                  {ACTIV: [(0, 0, 10, 2), (100, 0, 101, 1)], NWELL: [(99, -1, 102, 2)]},
                  lines(METAL1, (0, 10, 0.5, 15), (0.8, 10, 1.0, 15)))
    result, figures = check(tmp_path, shapes)
    assert figures["latchup_distance_um"] == pytest.approx(11.0, abs=0.005)
    assert figures["wide_space_violations"] == 0
    assert figures["wide_space_min_um"] == pytest.approx(0.3, abs=0.0005)


def test_far_corner_counts(tmp_path):
    # nearest edge 3 um from the tie, far corner at hypot(20, 15) = 25 um
    shapes = join(tie(-1, -1, 0, 0), {ACTIV: [(3, 0, 20, 15)]})
    result, figures = check(tmp_path, shapes)
    assert figures["latchup_distance_um"] == pytest.approx(25.0, abs=0.005)
    assert figures["latchup_distance_um"] > 20


def test_well_cuts_the_distance(tmp_path):
    # 31 um of N+, of which the part beyond x = 18 um sits in an N-well
    shapes = join(tie(-2, 0, -1, 1), {ACTIV: [(0, 0, 30, 1)], NWELL: [(18, -2, 40, 3)]})
    result, figures = check(tmp_path, shapes)
    assert figures["latchup_distance_um"] == pytest.approx(19.0, abs=0.005)


def test_inside_a_guard_ring(tmp_path):
    # The farthest point is the middle of the N+ area (19 um from the ring),
    # not one of its corners (9 um).
    ring = join(tie(0, 0, 40, 1), tie(0, 39, 40, 40), tie(0, 1, 1, 39), tie(39, 1, 40, 39))
    result, figures = check(tmp_path, join(ring, {ACTIV: [(10, 10, 30, 30)]}))
    assert figures["latchup_distance_um"] == pytest.approx(19.0, abs=0.005)


def test_no_nplus_is_zero(tmp_path):
    result, figures = check(tmp_path, join(tie(0, 0, 1, 1), lines(METAL1, (0, 0, 0.2, 2))))
    assert figures["latchup_distance_um"] == 0
    assert "note: no N+" in result.stdout


@pytest.mark.parametrize("tap", [
    {},
    {ACTIV: [(-2, 0, -1, 1)], PSD: [(-2.2, -0.2, -0.8, 1.2)]},
    join(tie(-2, 0, -1, 1), {NWELL: [(-3, -1, -0.5, 2)]}),
], ids=["no_tie", "tie_without_contact", "p_plus_in_well"])
def test_nplus_without_tie_fails(tmp_path, tap):
    result, figures = run(write_gds(tmp_path / "case.gds", join(tap, {ACTIV: [(0, 0, 5, 1)]})))
    assert result.returncode != 0
    assert figures == {}
    assert "substrate tie" in result.stderr


# wide-metal space

@pytest.mark.parametrize("shapes, count", [
    # M1.e: 0.31 um line, 0.2 um space, 5 um run
    (lines(METAL1, (0, 0, 0.31, 5), (0.51, 0, 0.71, 5)), 1),
    # M1.e: run of 1.01 um beside a 5 um wide line
    (lines(METAL1, (0, 0, 0.5, 5), (0.7, 2, 0.9, 3.01)), 1),
    # M2.e: two 0.4 um lines 0.23 um apart are one place
    (lines(METAL2, (0, 0, 0.4, 5), (0.63, 0, 1.03, 5)), 1),
    # M3.f: 10.5 um line, 0.5 um space, 12 um run
    (lines(METAL3, (0, 0, 10.5, 12), (11, 0, 11.3, 12)), 1),
    # TM2.bR: 6 um line, 4 um space, 60 um run
    (lines(TOPMETAL2, (0, 0, 6, 60), (10, 0, 12, 60)), 1),
    # two separate places on one Metal1 line
    (lines(METAL1, (0, 0, 0.5, 20), (0.7, 0, 0.9, 5), (0.7, 10, 0.9, 15)), 2),
], ids=["m1_width", "m1_run", "m2_pair", "m3_ten", "tm2", "m1_two"])
def test_wide_space_counted(tmp_path, shapes, count):
    result, figures = check(tmp_path, shapes)
    assert figures["wide_space_violations"] == count
    assert "wide_space_min_um" in figures


@pytest.mark.parametrize("shapes", [
    # M1 width of exactly 0.3 um is not wide
    lines(METAL1, (0, 0, 0.3, 5), (0.5, 0, 0.7, 5)),
    # M1 space of exactly 0.22 um
    lines(METAL1, (0, 0, 0.5, 5), (0.72, 0, 0.92, 5)),
    # M1 run of exactly 1 um
    lines(METAL1, (0, 0, 0.5, 5), (0.7, 2, 0.9, 3)),
    # M2 width of exactly 0.39 um
    lines(METAL2, (0, 0, 0.39, 5), (0.59, 0, 0.79, 5)),
    # M2 space of exactly 0.24 um
    lines(METAL2, (0, 0, 0.5, 5), (0.74, 0, 0.94, 5)),
    # M3 width of exactly 10 um at 0.5 um
    lines(METAL3, (0, 0, 10, 12), (10.5, 0, 10.8, 12)),
    # M3 run of exactly 10 um at 0.5 um
    lines(METAL3, (0, 0, 10.5, 12), (11, 1, 11.3, 11)),
    # TM2 width of exactly 5 um
    lines(TOPMETAL2, (0, 0, 5, 60), (9, 0, 11, 60)),
    # TM2 run of exactly 50 um
    lines(TOPMETAL2, (0, 0, 6, 60), (10, 5, 12, 55)),
], ids=["m1_width", "m1_space", "m1_run", "m2_width", "m2_space", "m3_width", "m3_run",
        "tm2_width", "tm2_run"])
def test_just_inside_not_counted(tmp_path, shapes):
    result, figures = check(tmp_path, shapes)
    assert figures["wide_space_violations"] == 0


def test_smallest_space(tmp_path):
    shapes = join(lines(METAL1, (0, 0, 0.5, 5), (0.75, 0, 0.95, 5)),
                  lines(METAL2, (0, 0, 0.5, 5), (0.8, 0, 1.0, 5)))
    result, figures = check(tmp_path, shapes)
    assert figures["wide_space_violations"] == 0
    assert figures["wide_space_min_um"] == pytest.approx(0.25, abs=0.0005)


def test_no_wide_line_gives_note(tmp_path):
    result, figures = check(tmp_path, lines(METAL1, (0, 0, 0.2, 5), (0.4, 0, 0.6, 5)))
    assert "wide_space_min_um" not in figures
    assert figures["wide_space_violations"] == 0
    assert any(line.startswith("note:") and "wide line" in line for line in result.stdout.splitlines())


# files and cells

def test_missing_file(tmp_path):
    result, figures = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert figures == {} and "no such file" in result.stderr


@pytest.mark.parametrize("content", [
    b"latchup_distance_um = 1\nthis is no layout\n",
    b"\x00\x06\x00\x02\x02\x58\x00\x1c\x01\x02\xff\xff",
], ids=["text", "truncated"])
def test_garbled_file(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    result, figures = run(path)
    assert result.returncode != 0
    assert figures == {} and "error:" in result.stderr


def test_top_cell_choice(tmp_path):
    path = write_gds(tmp_path / "two.gds", lines(METAL1, (0, 0, 0.2, 1)), cell="mirror_core", extra_top="spare")
    result, figures = run(path)
    assert result.returncode != 0 and figures == {}
    assert "top cells" in result.stderr

    result, figures = run(path, "--cell", "mirror_core")
    assert result.returncode == 0 and figures["wide_space_violations"] == 0

    result, figures = run(path, "--cell", "nocell")
    assert result.returncode != 0 and figures == {}


def test_netlist_must_hold_the_cell(tmp_path):
    path = write_gds(tmp_path / "core.gds", lines(METAL1, (0, 0, 0.2, 1)), cell="mirror_core")
    good = tmp_path / "good.spice"
    good.write_text("* extracted\n.subckt mirror_core vdd vss iout\n.ends mirror_core\n")
    other = tmp_path / "other.spice"
    other.write_text(".subckt mirror_core_spare vdd vss\n.ends\n")

    result, figures = run(path, "--netlist", str(good))
    assert result.returncode == 0 and "wide_space_violations" in figures
    for netlist in (other, tmp_path / "absent.spice"):
        result, figures = run(path, "--netlist", str(netlist))
        assert result.returncode != 0 and figures == {}


# centroids of matched groups

GATPOLY = (5, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL3_TEXT = (30, 25)
ROW_PITCH = 20.0


def write_labelled_gds(path, shapes, texts):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("array")
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    for layer, text, x, y in texts:
        top.shapes(layout.layer(*layer)).insert(db.DText(text, x, y))
    layout.write(str(path))
    return path


def transistor_array(devices, nets=("s", "g", "h", "a", "b")):
    """NMOS-like gates at (x, y), each terminal wired up to a labelled Metal3 line of its row.

    A device (x, y, drain, gate) has Activ from x to x + 3 um and its gate from x + 1 to x + 2 um,
    so its gate centre is at (x + 1.5, y + 0.5). Its source is on s. Each row has its own lines,
    joined across rows by a Metal4 riser a net at the right.
    """
    shapes = {}

    def add(layer, *boxes):
        shapes.setdefault(layer, []).extend(boxes)

    def line_y(row_y, net):
        return row_y + 3.0 + nets.index(net)

    rows = sorted({y for _, y, _, _ in devices})
    right = max(x for x, _, _, _ in devices) + 6.0
    for layer, boxes in tie(-5, -1, -4, 0).items():
        add(layer, *boxes)
    for x, y, drain, gate in devices:
        add(ACTIV, (x, y, x + 3, y + 1))
        add(GATPOLY, (x + 1, y - 0.3, x + 2, y + 2.1))
        for cx, cy, net in ((x + 0.5, y + 0.5, "s"), (x + 2.5, y + 0.5, drain), (x + 1.5, y + 1.7, gate)):
            add(CONT, (cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08))
            add(METAL1, (cx - 0.2, cy - 0.2, cx + 0.2, cy + 0.2))
            add(VIA1, (cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1))
            top = line_y(y, net)
            add(METAL2, (cx - 0.15, cy - 0.2, cx + 0.15, top + 0.2))
            add(VIA2, (cx - 0.1, top - 0.1, cx + 0.1, top + 0.1))
    texts = []
    for row_y in rows:
        for k, net in enumerate(nets):
            y = line_y(row_y, net)
            riser = right + k
            add(METAL3, (-2, y - 0.2, riser + 0.2, y + 0.2))
            add(VIA3, (riser - 0.1, y - 0.1, riser + 0.1, y + 0.1))
            texts.append((METAL3_TEXT, net, -1.5, y))
    for k, net in enumerate(nets):
        add(METAL4, (right + k - 0.2, line_y(rows[0], net) - 0.2, right + k + 0.2, line_y(rows[-1], net) + 0.2))
    return shapes, texts


def run_centroids(tmp_path, devices, groups, gate="g", drop_label=None):
    shapes, texts = transistor_array(devices)
    texts = [text for text in texts if text[1] != drop_label]
    path = write_labelled_gds(tmp_path / "array.gds", shapes, texts)
    options = [option for name, net in groups for option in ("--group", f"{name}={net}")]
    if gate:
        options += ["--gate", gate]
    return run(path, *options)


# a: three gates along the bottom row, b: one in the row above. Gate centres a (1.5, 0.5),
# (11.5, 0.5), (21.5, 0.5) and b (1.5, 20.5); common centre (9, 5.5); a is off by
# (2.5, -5), b by (-7.5, 15).
UNEQUAL = [(0, 0, "a", "g"), (10, 0, "a", "g"), (20, 0, "a", "g"), (0, ROW_PITCH, "b", "g")]


@pytest.mark.parametrize("groups", [[("a", "a"), ("b", "b")], [("b", "b"), ("a", "a")]], ids=["a_first", "b_first"])
def test_centroid_known_answer(tmp_path, groups):
    result, figures = run_centroids(tmp_path, UNEQUAL, groups)
    assert result.returncode == 0, result.stderr
    assert figures["centroid_offset_a_um"] == pytest.approx(math.hypot(2.5, 5.0), abs=1e-3)
    assert figures["centroid_offset_b_um"] == pytest.approx(math.hypot(7.5, 15.0), abs=1e-3)
    assert figures["centroid_offset_um"] == pytest.approx(math.hypot(7.5, 15.0), abs=1e-3)
    assert "note: group a: 3 transistors, centroid +2.5000 um in x, -5.0000 um in y" in result.stdout


def test_common_centroid_is_zero_and_a_swap_moves_it(tmp_path):
    # a on one diagonal of a 2 x 2 array, b on the other
    crossed = [(0, 0, "a", "g"), (10, ROW_PITCH, "a", "g"), (10, 0, "b", "g"), (0, ROW_PITCH, "b", "g")]
    result, figures = run_centroids(tmp_path, crossed, [("a", "a"), ("b", "b")])
    assert result.returncode == 0, result.stderr
    assert figures["centroid_offset_um"] == pytest.approx(0.0, abs=1e-4)

    # one a and one b trade places: a along the bottom row, b along the top
    swapped = [(0, 0, "a", "g"), (10, ROW_PITCH, "b", "g"), (10, 0, "a", "g"), (0, ROW_PITCH, "b", "g")]
    result, figures = run_centroids(tmp_path, swapped, [("a", "a"), ("b", "b")])
    assert result.returncode == 0, result.stderr
    assert figures["centroid_offset_a_um"] == pytest.approx(ROW_PITCH / 2, abs=1e-3)
    assert figures["centroid_offset_um"] == pytest.approx(ROW_PITCH / 2, abs=1e-3)


def test_gate_net_picks_the_members(tmp_path):
    # a cascode-like gate on h with its drain on a sits far to the right; --gate g leaves it out
    devices = UNEQUAL + [(60, 0, "a", "h")]
    result, figures = run_centroids(tmp_path, devices, [("a", "a"), ("b", "b")])
    assert result.returncode == 0, result.stderr
    assert figures["centroid_offset_b_um"] == pytest.approx(math.hypot(7.5, 15.0), abs=1e-3)

    result, figures = run_centroids(tmp_path, devices, [("a", "a"), ("b", "b")], gate=None)
    assert result.returncode == 0, result.stderr
    assert "note: group a: 4 transistors" in result.stdout
    assert figures["centroid_offset_b_um"] > math.hypot(7.5, 15.0) + 1


@pytest.mark.parametrize("case, message", [
    ("missing_label", "labelled b"),
    ("unknown_net", "labelled nonet"),
    ("unknown_gate", "labelled nogate"),
    ("no_member", "group h has no transistor"),
    ("two_groups", "joins groups"),
])
def test_centroid_failures(tmp_path, case, message):
    groups = [("a", "a"), ("b", "b")]
    devices = UNEQUAL
    options = {}
    if case == "missing_label":
        options["drop_label"] = "b"
    elif case == "unknown_net":
        groups = [("a", "a"), ("c", "nonet")]
    elif case == "unknown_gate":
        options["gate"] = "nogate"
    elif case == "no_member":
        # h's only transistor has its gate on h, not on g
        devices = UNEQUAL + [(60, 0, "h", "h")]
        groups = [("a", "a"), ("h", "h")]
    else:
        groups = [("a", "a"), ("source", "s")]
    result, figures = run_centroids(tmp_path, devices, groups, **options)
    assert result.returncode != 0
    assert figures == {}
    assert message in result.stderr


def test_group_argument_needs_a_net(tmp_path):
    path = write_gds(tmp_path / "case.gds", lines(METAL1, (0, 0, 0.2, 1)))
    result, figures = run(path, "--group", "a")
    assert result.returncode != 0 and figures == {}


def load_layout_rules():
    sys.path.insert(0, str(SCRIPT.parent))
    import layout_rules
    return layout_rules


@pytest.mark.parametrize("radius", [0, 700, 5000])
def test_grown_equals_the_minkowski_sum_with_the_disk(radius):
    layout_rules = load_layout_rules()
    ring = db.Region(db.Box(0, 0, 20000, 12000)) - db.Region(db.Box(3000, 3000, 17000, 9000))
    grown = layout_rules.grown(ring, radius)
    exact = ring.minkowski_sum(layout_rules.circle(radius)) if radius else ring
    assert (grown ^ exact).is_empty()
    if radius:
        # just inside the grown ring's outer edge and just outside it
        assert not grown.interacting(db.Region(db.Box(-radius + 2, 6000, -radius + 3, 6001))).is_empty()
        assert grown.interacting(db.Region(db.Box(-radius - 3, 6000, -radius - 2, 6001))).is_empty()
    if 0 < radius < 3000:
        # the hole, 6 um tall, shrunk by the radius on every side
        assert grown.interacting(db.Region(db.Box(3000 + radius + 2, 6000, 3000 + radius + 3, 6001))).is_empty()
        assert not grown.interacting(db.Region(db.Box(3000 + radius - 3, 6000, 3000 + radius - 2, 6001))).is_empty()


def test_grown_slanted_edges_differ_only_by_grid_rounding():
    layout_rules = load_layout_rules()
    triangle = db.Region(db.Polygon([db.Point(30000, 0), db.Point(36000, 0), db.Point(33000, 7000)]))
    grown = layout_rules.grown(triangle, 5000)
    exact = triangle.minkowski_sum(layout_rules.circle(5000))
    assert (grown ^ exact).sized(-3).is_empty()
    assert abs(grown.merged().area() - exact.merged().area()) < 1e-4 * exact.merged().area()
