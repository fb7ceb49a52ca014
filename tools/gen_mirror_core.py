#!/usr/bin/env python3
"""Type out xschem/mirror_core.sch: the compensated PMOS output mirror and its replica devices.

M1, the four output units and MRD are 51 equal unit devices, one instance each, so that every
unit carries its own threshold and length draw as the drawn array does. Their names give their
place in the common-centroid array (row r, column c), which layout/mirror_core.tcl reads from the
netlist. Run from the project root.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gen_drivers import Sch  # noqa: E402

OUT = Path("xschem/mirror_core.sch")

PORTS = [("iopin", "vdd"), ("iopin", "vss"), ("iopin", "na"), ("iopin", "iout"), ("ipin", "vcp"),
         ("ipin", "vc"), ("ipin", "rh"), ("iopin", "nr"), ("iopin", "nro")]

# unit of M1, the output units and MRD
UNIT_W, UNIT_L, UNIT_NG = "20u", "0.5u", 2

# Rows of the array, dummies at both ends of each row are drawn only (shorted, dropped by LVS).
# 1 is M1, A to D the output units, R is MRD and - a dummy.
ROWS = ["1ABCD-DCBA1", "1ABCD-DCBA1", "1ABCDRDCBA1", "1ABCD-DCBA1", "1ABCD-DCBA1"]

# unit kinds: (name prefix, drain, gate)
KINDS = {"1": ("M1", "x1", "g1"), "A": ("M2A", "x2a", "na"), "B": ("M2B", "x2b", "na"),
         "C": ("M2C", "x2c", "na"), "D": ("M2D", "x2d", "na"), "R": ("MRD", "xr", "nr")}

UNIT_NOTES = {
    "1": "diode unit; 10 units W L 100 um2, own draw each",
    "A": "output unit 1 of 10, always on",
    "B": "output unit 2 of 10, high range",
    "C": "output unit 3 of 10, high range",
    "D": "output unit 4 of 10, high range",
    "R": "replica diode, one unit: M1 / 10 at 9 Iu",
}

# (name, kind, drain, gate, source, bulk, w, l, ng, comment)
CASCODES = [
    ("M3", "p", "na", "vcp", "x1", "vdd", "120u", "0.75u", 12,
     "L 0.75 um for the output resistance at ff_hot; x1 pole inside the loop stays far above the band"),
    ("M4A", "p", "iout", "vcp", "x2a", "vdd", "120u", "0.75u", 12, "copy of M3, always on"),
    ("M4B", "p", "iout", "cgh", "x2b", "vdd", "120u", "0.75u", 12, "copy of M3, gate switched"),
    ("M4C", "p", "iout", "cgh", "x2c", "vdd", "120u", "0.75u", 12, "copy of M3, gate switched"),
    ("M4D", "p", "iout", "cgh", "x2d", "vdd", "120u", "0.75u", 12, "copy of M3, gate switched"),
    ("MRC", "p", "nr", "vcp", "xr", "vdd", "12u", "0.75u", 1, "M3 / 10, so MRD sees the drain voltage of M1"),
]

COMPENSATION = [
    ("MT", "p", "g1", "vc", "na", "na", "20u", "0.5u", 2,
     "triode, no DC current; own n-well on na; W/L 40 at 0.6 V overdrive sets r"),
    ("MRO", "p", "nro", "nro", "nr", "nr", "2u", "0.5u", 1,
     "diode on nr, own n-well like MT; W/L 4 puts its overdrive, and MT's, near 0.6 V"),
]

SWITCHES = [
    ("MSP", "n", "cgh", "rh", "vcp", "vss", "10u", "0.6u", 1,
     "NMOS pass, off by body effect with rh at vlow; as wide as a finger of MT, so that cgh follows vcp at the mirror's frequencies"),
    ("MSU", "p", "cgh", "rh", "vdd", "vdd", "2u", "0.5u", 1, "pulls the off cascodes to vdd"),
]


def units():
    """Unit devices in placement order, each with its row and column."""
    count = {key: 0 for key in KINDS}
    result = []
    for row, pattern in enumerate(ROWS):
        for column, key in enumerate(pattern, start=1):
            if key == "-":
                continue
            prefix, drain, gate = KINDS[key]
            count[key] += 1
            name = f"{prefix}_r{row}c{column}"
            result.append((key, (name, "p", drain, gate, "vdd", "vdd", UNIT_W, UNIT_L, UNIT_NG,
                                 UNIT_NOTES[key])))
    assert count == {"1": 10, "A": 10, "B": 10, "C": 10, "D": 10, "R": 1}, count
    return result


def main():
    s = Sch()
    s.header("mirror_core: PMOS cascode output mirror with resistive gate compensation", "gen_mirror_core.py",
             PORTS, -700, -560)

    s.text(0, -600, "unit array, common centroid: M1, output units 1 to 4, MRD (W 20 um, L 0.5 um, 2 fingers)", 0.3)
    for i, (key, dev) in enumerate(units()):
        s.mos(600 * (i % 11), -480 + 160 * (i // 11), dev)

    s.text(0, 440, "cascodes", 0.3)
    for i, dev in enumerate(CASCODES):
        s.mos(600 * i, 560, dev)
    s.text(0, 760, "compensation: triode device and replica diode", 0.3)
    for i, dev in enumerate(COMPENSATION):
        s.mos(600 * i, 880, dev)
    s.text(1800, 760, "range switch on the cascode gates", 0.3)
    for i, dev in enumerate(SWITCHES):
        s.mos(1800 + 600 * i, 880, dev)
    OUT.write_text("\n".join(s.lines) + "\n")


if __name__ == "__main__":
    main()
