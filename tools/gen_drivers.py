#!/usr/bin/env python3
"""Type out xschem/drivers.sch: receivers, thermometer decoder, switch drivers, range drivers, vlow rail.

The seven cell drivers differ only in widths, which scale with each cell's load, so this
script writes the schematic from the tables below; the reason for each size is in the table
and goes into the schematic as the comment beside the device. Run it from the project root.
"""
import math
from pathlib import Path

OUT = Path("xschem/drivers.sch")

# switch cells: the binary bits 0 to 3, then the three thermometer cells of 16 units
CELLS = ["0", "1", "2", "3", "t1", "t2", "t3"]

PORTS = [("iopin", "vdd"), ("iopin", "vss")] + [("ipin", f"d{b}") for b in range(6)] + [
    ("ipin", "range")] + [("opin", f"son{c}") for c in CELLS] + [
    ("opin", f"soff{c}") for c in CELLS] + [("opin", n) for n in ("rh", "rl", "rlb", "vlow")]

# (name, kind, drain, gate, source, bulk, w, l, ng, comment); kind p or n
# vlow sits a diode and a resistor below vdd. The diode runs a little above its zero-TC density and rhigh
# falls as it warms, so the swing vdd - vlow holds at about 1.48 V over temperature at 2.7 V.
VLOW = [
    ("MPref", "p", "ref_a", "ref_a", "vdd", "vdd", "3u", "2u", 1,
     "diode just above its zero-TC density at 9 to 21 uA, its rise with temperature taken out by Rtc"),
    ("MPreplica", "p", "pass_bias", "pass_bias", "vlow_replica", "vlow_replica", "4u", "0.75u", 1,
     "same L as MPsink, so vlow lands 0 to 0.13 V above the tap"),
    ("MPsink", "p", "vss", "pass_bias", "vlow", "vlow", "104u", "0.75u", 6,
     "follower in six 17.3 um fingers, each within 20 um of its well tie (LU.a), sinks the drivers' switching current"),
]
VLOW_R = [
    ("Rtc", "rhigh", "ref_a", "vlow_replica", "1e-6", "13e-6",
     "adds 0.19 to 0.34 V and falls as it warms, which cancels the diode's rise"),
    ("Rdiv", "rppd", "vlow_replica", "vss", "0.5e-6", "233e-6",
     "string current from the tap, rppd because it barely moves with temperature"),
    ("Rbias", "rhigh", "pass_bias", "vss", "0.5e-6", "100e-6",
     "replica current, 0.6 to 5 uA"),
    ("Rsource", "rppd", "vdd", "vlow", "1e-6", "58e-6",
     "90 to 135 uA standing in MPsink keeps vlow stiff and the drivers' DC solution direct"),
]
VLOW_C = [
    ("Cvlow", "vdd", "vlow", "68e-6", "68e-6", 3,
     "about 20 pF in three plates, each under the 5625 um2 of MIM.g, holds vlow through a 31 to 32 step"),
    ("Cbias", "pass_bias", "vss", "30e-6", "30e-6", 1, "quiet gate for MPsink and the pin clamps"),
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
                  rail="vlow", lp="0.5u", ln="0.6u")
RANGE += inverter("MPlowrlb", "MNlowrlb", "range_low_bb", "rlb", "2u", "2u", ("drives the sink's gate switches, static",) * 2,
                  rail="vlow", lp="0.5u", ln="0.6u")

# high domain: range_high swings vlow to vdd
RANGE += high_receiver("MPpass_rh", "MNkeep_rh", "range", "range_high", "range_high_b", "1u")
RANGE += inverter("MPhigh1", "MNhigh1", "range_high", "range_high_b", "0.5u", "0.5u", MINIMUM)
RANGE += inverter("MPhighrh", "MNhighrh", "range_high_b", "rh", "2u", "2u",
                  ("drives the mirror's cascode gate switches, static",) * 2)


def fmt(x):
    return f"{x:.1f}".rstrip("0").rstrip(".") + "u"




def receiver(b):
    """Pin clamp and receiver of input d<b>: high_in<b> follows the pin, high_inb<b> is its inverse.

    The on paths take high_in directly and the off paths take high_inb, so a falling pin passes one
    stage more than a rising one. That stage makes up for the input threshold, which sits near
    vdd - 0.7 V, so a falling pin crosses it earlier than a rising pin by about a third of the edge.
    Every device scales with the decoding gates that the input drives, except MNfloor. A keeper that held a low
    high_in at vlow would draw tens of uA through the clamp into the pin, and with nothing there high_in would
    leak down to the pin's 0 V and put the full supply across MPin. MNfloor holds it a threshold below vlow.
    """
    k = fan_out(b)
    fingers = math.ceil(2 * k / PASS_FINGER)
    return [(f"MPpass{b}", "p", f"high_in{b}", "pass_bias", f"d{b}", f"high_in{b}", fmt(2 * k), "0.5u", fingers,
             "pin clamp in its own well at high_in: no body effect, so high_in falls as fast as it rises"),
            (f"MNfloor{b}", "n", "vdd", "vlow", f"high_in{b}", "vss", "0.3u", "2u", 1,
             "weak follower holds a low high_in a threshold below vlow, where the clamp is off"),
            (f"MPin{b}", "p", f"high_inb{b}", f"high_in{b}", "vdd", "vdd", fmt(max(0.3, k / 2)), "0.4u", 1,
             "half the NMOS: trips low, so a falling pin reaches the off paths as late as a rising one"),
            (f"MNin{b}", "n", f"high_inb{b}", f"high_in{b}", "vlow", "vss", fmt(k), "0.45u", 1,
             f"receiver inverter, {k:.1f} x for its decoding gates")]


# A clamp wider than this is drawn in fingers, so that all of it lies within 20 um of its well tie (LU.a).
PASS_FINGER = 18.0


def gate_load(net):
    """Gate width (um) that a receiver node drives in the decoding gates and the receiver itself."""
    total = 0.0
    for cell in CELLS:
        for side in ("on", "off"):
            for device in decoding_gate(cell, side):
                if device[3] == net:
                    total += float(device[6][:-1])
    return total


# decoding gate width (um) that a receiver with a 1 um NMOS drives
RECEIVER_LOAD = 2.8


def fan_out(b):
    """Width of the receiver of d<b> in units of a 1 um NMOS, from the gate loads of its two outputs."""
    load = gate_load(f"high_in{b}") + gate_load(f"high_inb{b}")
    return round(load / RECEIVER_LOAD, 1)


def inverse(net):
    """The receiver node of the opposite level: high_in<b> and high_inb<b>."""
    return net.replace("high_inb", "high_in") if "high_inb" in net else net.replace("high_in", "high_inb")


def nand2(prefix, a, b, out, w, note, rise):
    """Two-input NAND between vdd and vlow. The series NMOS are twice w, so it falls like an inverter of w;
    the PMOS are rise times w (at least 0.3 um).

    With b tied to vdd its PMOS could never conduct and is left out. With two switching inputs the stack
    node would float whenever both are low, and ngspice then finds no operating point by gmin stepping,
    so a minimum NMOS gated by a's inverse ties it to vlow while MN_a is off.
    """
    middle = f"{prefix}_n"
    wn = fmt(2 * float(w[:-1]))
    wp = fmt(max(0.3, float(w[:-1]) * rise))
    strength = "full" if rise >= 1 else "half"
    gate = [(f"MP{prefix}_a", "p", out, a, "vdd", "vdd", wp, "0.4u", 1, note)]
    if b != "vdd":
        gate.append((f"MP{prefix}_b", "p", out, b, "vdd", "vdd", wp, "0.4u", 1, f"parallel pull-up, {strength} strength"))
    gate += [(f"MN{prefix}_a", "n", out, a, middle, "vss", wn, "0.45u", 1, "series pull-down, twice as wide"),
             (f"MN{prefix}_b", "n", middle, b, "vlow", "vss", wn, "0.45u", 1, "series pull-down, twice as wide")]
    if b != "vdd":
        gate.append((f"MN{prefix}_hold", "n", middle, inverse(a), "vlow", "vss", "0.3u", "0.45u", 1,
                     "holds the stack node at vlow while MN_a is off"))
    return gate


def nor2(prefix, a, b, out, w, note, rise):
    """Two-input NOR between vdd and vlow, falling like an inverter of w; the series PMOS are 2 rise times w.
    A minimum PMOS gated by b's inverse ties the stack node to vdd while MP_b is off, as in nand2."""
    middle = f"{prefix}_p"
    wp = fmt(2 * float(w[:-1]) * rise)
    strength = "full" if rise >= 1 else "half"
    return [(f"MP{prefix}_a", "p", middle, a, "vdd", "vdd", wp, "0.4u", 1, note),
            (f"MP{prefix}_b", "p", out, b, middle, "vdd", wp, "0.4u", 1, f"series pull-up, {strength} strength"),
            (f"MP{prefix}_hold", "p", middle, inverse(b), "vdd", "vdd", "0.3u", "0.4u", 1,
             "holds the stack node at vdd while MP_b is off"),
            (f"MN{prefix}_a", "n", out, a, "vlow", "vss", w, "0.45u", 1, "parallel pull-down"),
            (f"MN{prefix}_b", "n", out, b, "vlow", "vss", w, "0.45u", 1, "parallel pull-down")]


# Decoding gate of each path: (kind, inputs). The final stage inverts the gate's output, so an on path
# takes the pin's own level (high_in) and an off path its inverse (high_inb). An input tied to vdd leaves
# a NAND with one switching input and its series pair, so every path falls through the same stack. The two
# NOR paths (t1 on, t3 off) switch through one parallel pull-down instead of the series pair. d4 drives
# the device of each stack next to the output; with d5 there the operating point at tt needed ngspice's
# transient fallback at code 32.
DECODE = {
    "t1": {"on": ("nor", "high_in5", "high_in4"), "off": ("nand", "high_inb5", "high_inb4")},
    "t2": {"on": ("nand", "high_in5", "vdd"), "off": ("nand", "high_inb5", "vdd")},
    "t3": {"on": ("nand", "high_in5", "high_in4"), "off": ("nor", "high_inb5", "high_inb4")},
}
for bit in range(4):
    DECODE[str(bit)] = {"on": ("nand", f"high_in{bit}", "vdd"), "off": ("nand", f"high_inb{bit}", "vdd")}

UNITS = {"0": 1, "1": 2, "2": 4, "3": 8, "t1": 16, "t2": 16, "t3": 16}

# switch gate of one unit (1.5 um by 0.6 um) and the route of a binary and a thermometer cell, fF
UNIT_FF = 3.4
WIRE_FF = {"0": 10, "1": 10, "2": 10, "3": 10, "t1": 15, "t2": 15, "t3": 15}


def load_ff(cell):
    return UNITS[cell] * UNIT_FF + WIRE_FF[cell]


# Every node of the drawn drivers carries 6 to 7 fF of route (build/extracted/drivers.spice), which
# slowed the binary paths, sized for a few fF, by up to 0.9 ns against the thermometer paths and made
# the 15/16 and 47/48 glitches twice as large at ss_hot. Each path is therefore sized for its load plus
# ROUTE_FF, an equivalent of those routes at the output, and the thermometer paths keep their widths.
ROUTE_FF = 20


def scale(cell):
    """Drive of a cell's path against one sized for cell 0's 13.4 fF without routes; every stage of the
    path scales with it."""
    with_route = (load_ff(cell) + ROUTE_FF) / (load_ff("t1") + ROUTE_FF)
    return with_route * load_ff("t1") / load_ff("0")


def final_width(cell):
    """Final PMOS: 0.8 um for each 13.4 fF of scaled load, the same rise time for every cell."""
    return round(0.8 * scale(cell), 1)


# Rise strength of the decoding gates against their fall. A cell's current moves when the later of its two
# gate edges arrives, and that is the off path's in both directions: soff falls after son rises when the
# cell turns on, and soff rises after son falls when it turns off. The off path's gate therefore rises at
# full strength, so that soff falls as promptly as it rises; the on path's rises at half strength, so that
# son falls after soff has risen and the pair crosses high.
RISE = {"on": 0.5, "off": 1.0}


def decoding_gate(cell, side):
    wpre = round(0.5 * scale(cell), 1)  # fan-out of about two into the final stage
    kind, a, b = DECODE[cell][side]
    gate = nand2 if kind == "nand" else nor2
    return gate(f"{side}{cell}", a, b, f"{side}_a{cell}", fmt(wpre), f"decoding gate, {scale(cell):.1f} x a bare cell 0's",
                RISE[side])


def cell_devices(cell):
    """Decoding gate and final stage of both paths of one switch cell; outputs swing vlow to vdd."""
    n = UNITS[cell]
    wp = final_width(cell)
    wn = round(max(0.3, wp / 2), 1)
    d = []
    for side in ("on", "off"):
        middle, out = f"{side}_a{cell}", f"s{side}{cell}"
        d += decoding_gate(cell, side)
        d += inverter(f"MP{side}{cell}_2", f"MN{side}{cell}_2", middle, out, fmt(wp), fmt(wn),
                      (f"rise into {n} unit switch gate{'s' if n > 1 else ''} and the route",
                       "half the PMOS, so both edges are sharp"))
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
    s.text(0, -1300, "vlow rail, about 1.5 V below vdd", 0.3)
    for i, dev in enumerate(VLOW):
        s.mos(0, -1200 + 160 * i, dev)
    for i, dev in enumerate(VLOW_R):
        s.res(600, -1200 + 160 * i, dev)
    for i, dev in enumerate(VLOW_C):
        s.cap(600, -560 + 160 * i, dev)
    s.text(1300, -1300, "range: low domain (vss to vlow) and high domain (vlow to vdd)", 0.3)
    for i, dev in enumerate(RANGE):
        s.mos(1300 + 500 * (i // 5), -1200 + 160 * (i % 5), dev)
    s.text(-40, -300, "Each input: pin clamp and receiver. Each cell: two paths, a decoding gate that falls fast and rises at half (on) or full (off) strength, and a final stage,", 0.25)
    s.text(-40, -260, "so each switch gate rises before its partner falls and both switches never turn off together. t1 = d4 or d5, t2 = d5, t3 = d4 and d5. No latch: the DC solution is unique.", 0.25)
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
