#!/usr/bin/env python3
"""Type out xschem/array.sch: the unit sources, cascodes and switches of the current cells, and the reference diode.

Every unit source is its own instance, named by its slot in the common-centroid array that
layout/array.tcl draws, so that each carries its own mismatch draw. Run from the project root.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gen_drivers import Sch  # noqa: E402

OUT = Path("xschem/array.sch")

CELLS = ["0", "1", "2", "3", "t1", "t2", "t3"]
PORTS = ([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "iref"), ("iopin", "vbn"), ("ipin", "vcn"),
          ("iopin", "na")] + [("ipin", f"son{cell}") for cell in CELLS]
         + [("ipin", f"soff{cell}") for cell in CELLS])

UNIT_W, UNIT_L = 2.0, 10.0
CASCODE_L = "1u"
SWITCH_W, SWITCH_L = 1.5, "0.6u"

# The array as drawn, top row first; rows and columns count from the bottom left slot of the
# dummy ring (r0 c0). 0 to 3 are the binary cells, A B C the thermometer cells t1 t2 t3, P the
# pedestal, R the reference diode, - a shorted dummy unit and . a slot without a transistor
# (the ring, drawn as diffusion and poly that form none).
# Each group sits point-symmetric about the centre slot r7 c6, which b0 takes. The pedestal's
# odd unit is at r6 c6 and the spare r8 c6 opposite it holds a shorted dummy. The pairs were
# spread so that the mean squared distance of each 16-unit group from the centre agrees within
# 2 %, so a bowl-shaped gradient also nearly cancels between the thermometer cells and the
# reference.
PICTURE = [
    ".............",
    ".PPC3RBPBRAP.",
    ".ABPPAPCPCP1.",
    ".CPA2PPPR3AP.",
    ".RPRPPPPPCBP.",
    ".PBP3PCRBP2C.",
    ".PRPAP-APAR3.",
    ".BPPCB0BCPPB.",
    ".3RAPAPPAPRP.",
    ".C2PBRCP3PBP.",
    ".PBCPPPPPRPR.",
    ".PA3RPPP2APC.",
    ".1PCPCPAPPBA.",
    ".PARBPBR3CPP.",
    ".............",
]

# key: cell name, drain net, units
GROUPS = {
    "0": ("b0", "bottom0", 1), "1": ("b1", "bottom1", 2), "2": ("b2", "bottom2", 4),
    "3": ("b3", "bottom3", 8), "A": ("t1", "bottom_t1", 16), "B": ("t2", "bottom_t2", 16),
    "C": ("t3", "bottom_t3", 16), "P": ("pedestal", "bottom_pedestal", 63),
    "R": ("reference", "nin", 16),
}
SPARE_NOTE = "shorted dummy unit, keeps the pattern opposite the pedestal's odd unit"
NOTES = {"P": "same unit as the cells", "R": "reference diode unit; 16 set vbn for 16 Iu"}


def um(value):
    return f"{value:g}u"


def units():
    """Unit sources in placement order, with their row and column."""
    found = {key: 0 for key in GROUPS}
    result = []
    for index, line in enumerate(PICTURE):
        row = len(PICTURE) - 1 - index
        for column, key in enumerate(line):
            if key == ".":
                continue
            if key == "-":
                result.append((row, column, (f"MU_spare_r{row}c{column}", "n", "vss", "vbn", "vss", "vss",
                                             um(UNIT_W), um(UNIT_L), 1, SPARE_NOTE)))
                continue
            cell, drain, _ = GROUPS[key]
            found[key] += 1
            note = NOTES.get(key, "20 um2 for 0.6 % sigma, as bias input")
            result.append((row, column, (f"MU_{cell}_r{row}c{column}", "n", drain, "vbn", "vss", "vss",
                                         um(UNIT_W), um(UNIT_L), 1, note)))
    assert found == {key: group[2] for key, group in GROUPS.items()}, found
    return result


def centroids():
    """Centroid of each group in slot pitches from the array's centre slot."""
    rows, columns = len(PICTURE), len(PICTURE[0])
    sums = {}
    for row, column, device in units():
        key = device[0].split("_")[1]
        if key == "spare":
            continue
        x, y, n = sums.get(key, (0, 0, 0))
        sums[key] = (x + column - (columns - 1) / 2, y + row - (rows - 1) / 2, n + 1)
    return {key: (x / n, y / n) for key, (x, y, n) in sums.items()}


def cell_devices(key):
    """Cascode and switch pair of one cell, each one wide device."""
    cell, drain, count = GROUPS[key]
    suffix = cell[1:] if cell.startswith("b") else f"_{cell}"
    port = cell[1:] if cell.startswith("b") else cell
    tail = f"tail{suffix}"
    return [
        (f"Mcascode{suffix}", "n", tail, "vcn", drain, "vss", um(count * UNIT_W), CASCODE_L, 1,
         "unit density, Vdsat near 0.2 V"),
        (f"Mon{suffix}", "n", "na", f"son{port}", tail, "vss", um(count * SWITCH_W), SWITCH_L, 1,
         "about 2 fF of gate per unit"),
        (f"Moff{suffix}", "n", "vdd", f"soff{port}", tail, "vss", um(count * SWITCH_W), SWITCH_L, 1,
         "twin of the on switch"),
    ]


PEDESTAL = [
    ("Mpedestal_cascode", "n", "tail_pedestal", "vcn", "bottom_pedestal", "vss", um(63 * UNIT_W), CASCODE_L, 1,
     "same density as the cells"),
    ("Mpedestal_switch", "n", "na", "vdd", "tail_pedestal", "vss", um(63 * SWITCH_W), SWITCH_L, 1,
     "copies the cells' tail bias"),
]
REFERENCE = [
    ("Minc", "n", "iref", "vcn", "nin", "vss", um(16 * UNIT_W), CASCODE_L, 1,
     "16 unit cascodes in one device, same density as the array"),
]


def main():
    s = Sch()
    s.header("array: current cells b0 to b3, t1 to t3, pedestal and reference diode", "gen_array.py",
             PORTS, -1300, -1200)
    s.text(-400, -500, "vcn must be decoupled at the bias block. With na near vdd - 0.8 V a full-scale step moves "
           "about 14 fC onto vcn, and an undecoupled diode bias turns that into a 10 ns settling tail.", 0.3)

    s.text(0, -1300, "cascodes and switches, one device a cell", 0.3)
    for i, key in enumerate(["0", "1", "2", "3", "A", "B", "C"]):
        cell = GROUPS[key][0]
        s.text(600 * i, -1220, f"{cell}, {GROUPS[key][2]} unit{'s' if GROUPS[key][2] > 1 else ''}", 0.3)
        for j, device in enumerate(cell_devices(key)):
            s.mos(600 * i, -1100 + 160 * j, device)
    s.text(4200, -1220, "pedestal, 63 units", 0.3)
    for j, device in enumerate(PEDESTAL):
        s.mos(4200, -1100 + 160 * j, device)
    s.text(4800, -1220, "reference diode cascode", 0.3)
    s.mos(4800, -1100, REFERENCE[0])

    s.text(0, -200, "unit sources in the common-centroid array (W 2 um, L 10 um); name: cell, row, column", 0.3)
    for row, column, device in units():
        s.mos(600 * column, 160 * (len(PICTURE) - 1 - row), device)
    OUT.write_text("\n".join(s.lines) + "\n")
    for key, (x, y) in sorted(centroids().items()):
        print(f"{key}: centroid {x:+.3f} columns, {y:+.3f} rows from the centre slot")


if __name__ == "__main__":
    main()
