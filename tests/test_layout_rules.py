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
