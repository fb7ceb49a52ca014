#!/usr/bin/env python3
"""Type out xschem/drivers.sch: receivers, skewed switch drivers, range drivers, vlow rail.

The six bit drivers differ only in their final widths, so this script writes the
schematic from the tables below; the reason for each size is in the table and goes
into the schematic as the comment beside the device. Run it from the project root.
"""
from pathlib import Path

OUT = Path("xschem/drivers.sch")

# switch cells: the binary bits 0 to 3, then the three thermometer cells of 16 units
CELLS = ["0", "1", "2", "3", "t1", "t2", "t3"]

PORTS = [("iopin", "vdd"), ("iopin", "vss")] + [("ipin", f"d{b}") for b in range(6)] + [
    ("ipin", "range")] + [("opin", f"son{c}") for c in CELLS] + [
    ("opin", f"soff{c}") for c in CELLS] + [("opin", n) for n in ("rh", "rhb", "rl", "rlb", "vlow")]

# (name, kind, drain, gate, source, bulk, w, l, ng, comment); kind p or n
VLOW = [
    ("MPstack1", "p", "mirror_gate", "mirror_gate", "vdd", "vdd", "16u", "1u", 4,
     "diode near threshold; two of them set vdd - vlow near 1.45 V"),
    ("MPstack2", "p", "vlow_replica", "vlow_replica", "mirror_gate", "mirror_gate", "16u", "1u", 4,
     "own well, same as MPstack1"),
    ("MPreplica", "p", "pass_bias", "pass_bias", "vlow_replica", "vlow_replica", "8u", "1u", 2,
     "one finger pair of MPsink at its current density"),
    ("MPsink", "p", "vss", "pass_bias", "vlow", "vlow", "104u", "1u", 26,
     "wide follower: low impedance for the switch gate charge"),
]
VLOW_R = [
    ("Rbias", "rhigh", "pass_bias", "vss", "0.5e-6", "90e-6",
     "string current, a few uA"),
    ("Rsource", "rhigh", "vdd", "vlow", "1e-6", "10e-6",
     "about 110 uA standing in MPsink: a stiff vlow keeps the drivers' DC solution direct"),
]
VLOW_C = [
    ("Cvlow", "vdd", "vlow", "30e-6", "30e-6", 15, "13.7 pF holds vlow through the 31 to 32 step"),
    ("Cbias", "pass_bias", "vss", "30e-6", "30e-6", 1, "quiet gate for MPsink and the pass devices"),
]


def inverter(pname, nname, source, out, wp, wn, notes, rail="vdd", lp="0.4u", ln="0.45u", ngp=1, ngn=1):
    """PMOS and NMOS of one inverter between rail and the domain's low side."""
    low = "vlow" if rail == "vdd" else "vss"
    return [(pname, "p", out, source, rail, rail, wp, lp, ngp, notes[0]),
            (nname, "n", out, source, low, "vss", wn, ln, ngn, notes[1])]


def high_receiver(pass_name, keep_name, pin, node, node_b, wpass, wkeep="0.3u"):
    """Pin clamp into the vdd to vlow domain, with a keeper that finishes the low level."""
    return [(pass_name, "p", node, "pass_bias", pin, "vdd", wpass, "0.5u", 1,
             "stops the pin near vlow; static gate, L 0.5 um for the 2.4 V gate-drain"),
            (keep_name, "n", node, node_b, "vlow", "vss", wkeep, "1u", 1,
             "weak keeper, loses to the pass device")]


SWING = "minimum; gate swings over 2 V at 3.6 V"
MINIMUM = ("minimum", "minimum")

# low domain: range_low swings vss to vlow
RANGE = [
    ("MNpass_rl", "n", "range", "vlow", "range_low", "vss", "1u", "0.6u", 1,
     "clamps the pin to vlow - Vth; L 0.6 um, the pin side swings the full supply"),
    ("MPpull_rl", "p", "range_low", "vss", "vlow", "vlow", "0.3u", "10u", 1,
     "weak pull-up finishes the high level, under 1 uA"),
]
RANGE += inverter("MPlow1", "MNlow1", "range_low", "range_low_b", "0.5u", "0.5u", (SWING, SWING),
                  rail="vlow", lp="0.5u", ln="0.6u")
RANGE += inverter("MPlow2", "MNlow2", "range_low_b", "range_low_bb", "0.5u", "0.5u", MINIMUM,
                  rail="vlow", lp="0.5u", ln="0.6u")
RANGE += inverter("MPlowrl", "MNlowrl", "range_low_b", "rl", "2u", "2u", ("drives the sink's gate switches, static",) * 2,
                  rail="vlow", lp="0.5u", ln="0.6u", ngp=2, ngn=2)
RANGE += inverter("MPlowrlb", "MNlowrlb", "range_low_bb", "rlb", "2u", "2u", ("drives the sink's gate switches, static",) * 2,
                  rail="vlow", lp="0.5u", ln="0.6u", ngp=2, ngn=2)

# high domain: range_high swings vlow to vdd
RANGE += high_receiver("MPpass_rh", "MNkeep_rh", "range", "range_high", "range_high_b", "1u")
RANGE += inverter("MPhigh1", "MNhigh1", "range_high", "range_high_b", "0.5u", "0.5u", MINIMUM)
RANGE += inverter("MPhigh2", "MNhigh2", "range_high_b", "range_high_bb", "0.5u", "0.5u", MINIMUM)
RANGE += inverter("MPhighrh", "MNhighrh", "range_high_b", "rh", "2u", "2u",
                  ("drives the mirror's cascode gate switches, static",) * 2, ngp=2, ngn=2)
RANGE += inverter("MPhighrhb", "MNhighrhb", "range_high_bb", "rhb", "2u", "2u",
                  ("drives the vcgen switches, static",) * 2, ngp=2, ngn=2)


def fmt(x):
    return f"{x:.1f}".rstrip("0").rstrip(".") + "u"




def receiver(b):
    """Pin clamp, receiver and buffer of input d<b>: high_buf<b> follows the pin, high_inb<b> is its inverse.

    The receiver of an input that drives k decoding gates is k times as wide throughout, clamp and keeper
    included, so that every input reaches its gates with the delays of a one-gate receiver.
    """
    k = fan_out(b)
    d = high_receiver(f"MPpass{b}", f"MNkeep{b}", f"d{b}", f"high_in{b}", f"high_inb{b}", fmt(2 * k),
                      fmt(0.3 * k))
    d += inverter(f"MPin{b}", f"MNin{b}", f"high_in{b}", f"high_inb{b}", fmt(k), fmt(k),
                  (f"receiver inverter, vdd to vlow, {k:.1f} x for its decoding gates",) * 2)
    d += inverter(f"MPbuf{b}", f"MNbuf{b}", f"high_inb{b}", f"high_buf{b}", fmt(k), fmt(k), MINIMUM)
    return d


def gate_load(net):
    """Gate width (um) that a receiver node drives in the decoding gates."""
    total = 0.0
    for cell in CELLS:
        for side in ("on", "off"):
            for device in decoding_gate(cell, side):
                if device[3] == net:
                    total += float(device[6][:-1])
    return total


def fan_out(b):
    """Width of the receiver of d<b> against that of d3, from the gate loads of its buffer."""
    return round(gate_load(f"high_buf{b}") / gate_load("high_buf3"), 1) if b > 3 else 1.0


def nand2(prefix, a, b, out, w, note):
    """Two-input NAND between vdd and vlow. Its falling edge sets the switch edge, so the series NMOS are
    twice w and it falls like an inverter of w; the PMOS only start the final stage's slow fall."""
    middle = f"{prefix}_n"
    wn = fmt(2 * float(w[:-1]))
    wp = fmt(max(0.5, float(w[:-1]) / 2))
    return [(f"MP{prefix}_a", "p", out, a, "vdd", "vdd", wp, "0.4u", 1, note),
            (f"MP{prefix}_b", "p", out, b, "vdd", "vdd", wp, "0.4u", 1, "parallel pull-up, slow edge"),
            (f"MN{prefix}_a", "n", out, a, middle, "vss", wn, "0.45u", 1, "series pull-down, twice as wide"),
            (f"MN{prefix}_b", "n", middle, b, "vlow", "vss", wn, "0.45u", 1, "series pull-down, twice as wide")]


def nor2(prefix, a, b, out, w, note):
    """Two-input NOR between vdd and vlow, falling like an inverter of w, as nand2."""
    middle = f"{prefix}_p"
    return [(f"MP{prefix}_a", "p", middle, a, "vdd", "vdd", w, "0.4u", 1, note),
            (f"MP{prefix}_b", "p", out, b, middle, "vdd", w, "0.4u", 1, "series pull-up, slow edge"),
            (f"MN{prefix}_a", "n", out, a, "vlow", "vss", w, "0.45u", 1, "parallel pull-down"),
            (f"MN{prefix}_b", "n", out, b, "vlow", "vss", w, "0.45u", 1, "parallel pull-down")]


# Decoding gate of each path: (kind, inputs). The gate's output is inverted once more by the final
# stage, so an on path needs the gate to give the inverse of the cell's state. An input tied to vdd
# leaves a NAND with one switching input and its series pair. The two NOR paths (t1 on, t3 off)
# switch through a series pull-up pair and one parallel pull-down instead; both gates are sized to
# fall like an inverter, and the NOR's edge leads the NAND's by 0.03 ns at tt and 0.05 ns at ss_cold.
DECODE = {
    "t1": {"on": ("nor", "high_buf4", "high_buf5"), "off": ("nand", "high_inb4", "high_inb5")},
    "t2": {"on": ("nand", "high_buf5", "vdd"), "off": ("nand", "high_inb5", "vdd")},
    "t3": {"on": ("nand", "high_buf4", "high_buf5"), "off": ("nor", "high_inb4", "high_inb5")},
}
for bit in range(4):
    DECODE[str(bit)] = {"on": ("nand", f"high_buf{bit}", "vdd"), "off": ("nand", f"high_inb{bit}", "vdd")}

UNITS = {"0": 1, "1": 2, "2": 4, "3": 8, "t1": 16, "t2": 16, "t3": 16}


def final_width(cell):
    """Final PMOS: about 1 ns rise into n units of 2 fF plus wire."""
    return round(0.6 + 0.16 * UNITS[cell], 1)


def decoding_gate(cell, side):
    wp = final_width(cell)
    wpre = round(max(0.5, wp / 3), 1)  # fan-out of three
    kind, a, b = DECODE[cell][side]
    gate = nand2 if kind == "nand" else nor2
    return gate(f"{side}{cell}", a, b, f"{side}_a{cell}", fmt(wpre), f"decoding gate, drives a third of the final {fmt(wp)}")


def cell_devices(cell):
    """Decoding gate and final stage of both paths of one switch cell; outputs swing vlow to vdd."""
    n = UNITS[cell]
    wp = final_width(cell)
    wn = round(max(0.3, wp / 4), 1)    # final NMOS a quarter: slow fall, so son and soff cross high
    ngp = max(1, round(wp / 2))
    d = []
    for side in ("on", "off"):
        middle, out = f"{side}_a{cell}", f"s{side}{cell}"
        d += decoding_gate(cell, side)
        d += inverter(f"MP{side}{cell}_2", f"MN{side}{cell}_2", middle, out, fmt(wp), fmt(wn),
                      (f"fast rise into {n} unit switch gate{'s' if n > 1 else ''} and wire",
                       "a quarter of the PMOS: slow fall, so son and soff cross high"), ngp=ngp)
    return d


class Sch:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.nl = 0

    def header(self, title, script, ports, top, ports_top):
        """Title, the generated-file note and the port pins down the left side."""
        self.text(-400, top, title, 0.4)
        self.text(-400, top + 50, f"Generated by tools/{script}; edit the script, not this file.", 0.25)
        for i, (kind, net) in enumerate(ports):
            self.lines.append(f"C {{{kind}.sym}} -400 {ports_top + 30 * i} 0 0 {{name=p{i + 1} lab={net}}}")

    def lab(self, x, y, flip, net):
        self.nl += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.nl} sig_type=std_logic lab={net}}}")

    def text(self, x, y, s, size=0.2):
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")

    def mos(self, x, y, dev):
        name, kind, dr, g, s, bk, w, l, ng, note = dev
        model = "sg13_hv_pmos" if kind == "p" else "sg13_hv_nmos"
        self.lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 "
                          f"{{name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X}}")
        # pmos: source on top, drain below; nmos: drain on top, source below
        top, bot = (s, dr) if kind == "p" else (dr, s)
        self.lab(x + 20, y - 30, 1, top)
        self.lab(x - 20, y, 0, g)
        self.lab(x + 20, y + 30, 1, bot)
        self.lab(x + 20, y, 1, bk)
        self.text(x + 90, y - 10, note, 0.16)

    def res(self, x, y, dev):
        name, model, p, m, w, l, note = dev
        self.lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 "
                          f"{{name={name} w={w} l={l} model={model} body=vss spiceprefix=X b=0 m=1}}")
        self.lab(x, y - 30, 1, p)
        self.lab(x, y + 30, 1, m)
        self.text(x + 60, y - 10, note, 0.16)

    def cap(self, x, y, dev):
        name, a, b, w, l, m, note = dev
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 "
                          f"{{name={name} model=cap_cmim w={w} l={l} m={m} spiceprefix=X}}")
        self.lab(x, y - 30, 1, a)
        self.lab(x, y + 30, 1, b)
        self.text(x + 60, y - 10, note, 0.16)


def main():
    s = Sch()
    s.header("drivers: receivers, skewed switch drivers, range drivers and the vlow rail", "gen_drivers.py",
             PORTS, -1400, -1200)
    s.text(0, -1300, "vlow rail, vdd - 1.45 V", 0.3)
    for i, dev in enumerate(VLOW):
        s.mos(0, -1200 + 160 * i, dev)
    for i, dev in enumerate(VLOW_R):
        s.res(600, -1200 + 160 * i, dev)
    for i, dev in enumerate(VLOW_C):
        s.cap(600, -880 + 160 * i, dev)
    s.text(1300, -1300, "range: low domain (vss to vlow) and high domain (vlow to vdd)", 0.3)
    for i, dev in enumerate(RANGE):
        s.mos(1300 + 500 * (i // 5), -1200 + 160 * (i % 5), dev)
    s.text(-40, -300, "Each input: pin clamp, receiver and buffer. Each cell: two paths, a decoding gate and a final stage that rises fast and falls slowly,", 0.25)
    s.text(-40, -260, "so son and soff cross high and both switches never turn off together. t1 = d4 or d5, t2 = d5, t3 = d4 and d5. No latch: the DC solution is unique.", 0.25)
    for b in range(6):
        x0 = 600 * b
        s.text(x0, -180, f"input d{b}", 0.3)
        for i, dev in enumerate(receiver(b)):
            s.mos(x0, -60 + 160 * i, dev)
    for k, cell in enumerate(CELLS):
        x0 = 600 * k
        s.text(x0, 900, f"cell {cell}, {UNITS[cell]} unit{'s' if UNITS[cell] > 1 else ''}", 0.3)
        for i, dev in enumerate(cell_devices(cell)):
            s.mos(x0, 1020 + 160 * i, dev)
    OUT.write_text("\n".join(s.lines) + "\n")


if __name__ == "__main__":
    main()
