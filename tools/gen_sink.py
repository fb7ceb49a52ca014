#!/usr/bin/env python3
"""Type out xschem/sink.sch: the pedestal sink of four cascoded NMOS units and its bias copy.

Each unit's bottom device is six equal fingers, one instance each, named by their column in the
common-centroid row that layout/sink.tcl reads from the netlist; the bias diode sits in the middle
of that row. Run from the project root.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gen_drivers import Sch  # noqa: E402

OUT = Path("xschem/sink.sch")

PORTS = [("iopin", "vss"), ("iopin", "iout"), ("ipin", "vbs"), ("ipin", "vcs"), ("ipin", "rl"), ("ipin", "rlb")]

# One row of fingers: 1 to 4 are the units' bottom devices, S is the bias diode Mbs. A dummy
# finger at both ends is drawn only (shorted, dropped by LVS).
ROW = "123443211234S432112344321"

# A unit's bottom is 840 um / 4 um in six fingers of 140 um. Equal fingers would need 21 of them a
# unit for 84:16, so the bias diode is one finger of 160 um: the widths keep 84:16 exactly, and the
# wider finger moves a unit's current by +0.10 % to +0.13 % over the corners.
FINGER_W, FINGER_L = "140u", "4u"
BIAS_W = "160u"

BOTTOM_NOTE = ("sixth of unit {k}: 840 um, 5.25 x the vbs diode at 12 Iu; "
               "L = 4 um, so the drift over 0.6 V to vdd - 1 V stays small")
BIAS_NOTE = "bias diode at 12 Iu: 160 um against a unit's 840 um gives 63 Iu; in the middle of the row"

# (name, kind, drain, gate, source, bulk, w, l, ng, comment)
CASCODES = [
    ("MC1", "n", "iout", "vcs", "s1", "vss", "210u", "1u", 2, "unit 1, always on; Vov near 0.13 V, L = 1 um for output resistance"),
    ("MC2", "n", "iout", "cgn", "s2", "vss", "210u", "1u", 2, "unit 2, on in the high range; same as MC1"),
    ("MC3", "n", "iout", "cgn", "s3", "vss", "210u", "1u", 2, "unit 3, on in the high range; same as MC1"),
    ("MC4", "n", "iout", "cgn", "s4", "vss", "210u", "1u", 2, "unit 4, on in the high range; same as MC1"),
]

BIAS = [
    ("Mbsc", "n", "vbs", "vcs", "nbs", "vss", "40u", "1u", 1,
     "cascode copy at the units' density, so the bottom Vds match"),
    ("Mcs", "n", "vcs", "vcs", "ncs", "vss", "40u", "1u", 1, "cascode copy at the units' density"),
]
BIAS_R = ("Rs", "rppd", "ncs", "vss", "1e-6", "33e-6",
          "8.6 kohm at 12 Iu puts the sink bottom at 0.30 V to 0.37 V, about Vdsat + 0.1 V at 125 C, "
          "so MB keeps its output resistance at ff_hot")

SWITCHES = [
    ("MTP", "p", "cgn", "rlb", "vcs", "vcs", "40u", "0.5u", 1,
     "n-well on vcs: no body effect, so it passes vcs near 1 V; 40 um holds cgn to vcs well past 30 MHz against 3 pF of cascode gate"),
    ("MTN", "n", "vcs", "rl", "cgn", "vss", "40u", "0.6u", 1, "NMOS half of the transmission gate, as wide as MTP"),
    ("MPD", "n", "cgn", "rlb", "vss", "vss", "2u", "0.6u", 1, "holds the off cascodes at vss"),
]


def bottoms():
    """Bottom fingers in row order, each named by its column."""
    count = {}
    result = []
    for column, key in enumerate(ROW, start=1):
        count[key] = count.get(key, 0) + 1
        if key == "S":
            result.append((f"Mbs_c{column}", "n", "nbs", "vbs", "vss", "vss", BIAS_W, FINGER_L, 1, BIAS_NOTE))
        else:
            result.append((f"MB{key}_c{column}", "n", f"s{key}", "vbs", "vss", "vss", FINGER_W, FINGER_L, 1,
                           BOTTOM_NOTE.format(k=key)))
    assert count == {"1": 6, "2": 6, "3": 6, "4": 6, "S": 1}, count
    return result


def main():
    s = Sch()
    s.header("sink: cascoded NMOS pedestal sink, 1 x or 4 x 63 Iu, with its bias copy", "gen_sink.py",
             PORTS, -700, -560)

    s.text(0, -600, "bottom row, common centroid: units 1 to 4 and the bias diode (L 4 um, one finger each)", 0.3)
    for i, dev in enumerate(bottoms()):
        s.mos(600 * (i % 9), -480 + 160 * (i // 9), dev)

    s.text(0, -60, "cascodes: unit 1 always on, units 2 to 4 switched by their gate cgn", 0.3)
    for i, dev in enumerate(CASCODES):
        s.mos(600 * i, 60, dev)

    s.text(0, 200, "bias copy: vbs diode cascode and the cascode gate vcs", 0.3)
    for i, dev in enumerate(BIAS):
        s.mos(600 * i, 320, dev)
    s.res(1200, 320, BIAS_R)

    s.text(0, 500, "range switch on the cascode gates", 0.3)
    for i, dev in enumerate(SWITCHES):
        s.mos(600 * i, 620, dev)
    OUT.write_text("\n".join(s.lines) + "\n")


if __name__ == "__main__":
    main()
