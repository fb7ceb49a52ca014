import cmath
import json
import math
import os
import re
import subprocess

import numpy
import pytest

from lambent_idac import model, ratio
from lambent_idac.measure import MeasureError


ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def test_two_pole_known_answer():
    # gm1 = 2 mS, R = 500 ohm, C1 = C_A = 1 pF: w0^2 = 2e-3 / (500 * 1e-24) = 4e18, so w0 = 2e9
    f0, q, zero = model.two_pole(2e-3, 500.0, 1e-12, 1e-12)
    assert f0 == pytest.approx(2e9 / (2 * math.pi), rel=1e-12)
    # w0 / Q = 2e-12 / 5e-22 = 4e9, so Q = 0.5
    assert q == pytest.approx(0.5, rel=1e-12)
    assert zero == pytest.approx(1 / (2 * math.pi * 500e-12), rel=1e-12)


def test_two_pole_tells_the_capacitors_apart():
    # Q follows C1 C_A / (C1 + C_A), symmetric, but the zero follows C1 alone
    _, q_small_c1, zero_small_c1 = model.two_pole(2e-3, 500.0, 0.5e-12, 2e-12)
    _, q_small_ca, zero_small_ca = model.two_pole(2e-3, 500.0, 2e-12, 0.5e-12)
    assert q_small_c1 == pytest.approx(q_small_ca)
    assert zero_small_c1 == pytest.approx(4 * zero_small_ca)


def test_two_pole_doubling_gm1():
    f0, q, _ = model.two_pole(2e-3, 500.0, 1e-12, 1e-12)
    f0_double, q_double, _ = model.two_pole(4e-3, 500.0, 1e-12, 1e-12)
    assert f0_double == pytest.approx(f0 * math.sqrt(2))
    assert q_double == pytest.approx(q * math.sqrt(2))


@pytest.mark.parametrize("bad", [0.0, -1e-12, float("nan"), float("inf"), "1p", None])
def test_two_pole_rejects_bad_values(bad):
    with pytest.raises(MeasureError):
        model.two_pole(2e-3, 500.0, bad, 1e-12)


def test_error_sign_and_size():
    assert model.error_percent(330.0, 300.0) == pytest.approx(10.0)
    assert model.error_percent(270.0, 300.0) == pytest.approx(-10.0)
    assert model.error_percent(600.0, 300.0) == pytest.approx(100.0)


@pytest.mark.parametrize("pair", [(0.0, 300.0), (300.0, 0.0), (float("nan"), 300.0), (300.0, -1.0)])
def test_error_rejects_bad_bandwidths(pair):
    with pytest.raises(MeasureError):
        model.error_percent(*pair)


# following the code

def test_parabola_known_answer():
    # through (1, 2), (32, 4), (63, 8): u = (code - 32) / 31, p = 4 + 3 u + u^2
    points = {1: 2.0, 32: 4.0, 63: 8.0}
    for code, value in points.items():
        assert model.quadratic(points, code) == pytest.approx(value, rel=1e-12)
    assert model.quadratic(points, 16.5) == pytest.approx(4 - 1.5 + 0.25, rel=1e-12)
    assert model.quadratic(points, 47.5) == pytest.approx(4 + 1.5 + 0.25, rel=1e-12)
    assert model.quadratic(points, 0) == pytest.approx(4 - 3 * 32 / 31 + (32 / 31) ** 2, rel=1e-12)


def test_parabola_falling_and_rising_alike():
    rising = {1: 1.0, 32: 2.0, 63: 4.0}
    falling = {1: 4.0, 32: 2.0, 63: 1.0}
    # the same parabola mirrored about code 32
    for code in (1, 10, 16, 32, 40, 63):
        assert model.quadratic(falling, code) == pytest.approx(model.quadratic(rising, 64 - code), rel=1e-12)
    assert model.quadratic(rising, 16) < model.quadratic(rising, 48)
    assert model.quadratic(falling, 16) > model.quadratic(falling, 48)


@pytest.mark.parametrize("points", [
    {1: 1.0, 32: 2.0},
    {0: 1.0, 32: 2.0, 63: 3.0},
    {1: 1.0, 32: float("nan"), 63: 3.0},
    {1: 1.0, 32: "2", 63: 3.0},
    [1.0, 2.0, 3.0],
])
def test_parabola_refuses_garbled_points(points):
    with pytest.raises(MeasureError):
        model.quadratic(points, 16)


# square law i = k (v - vt)^2, which the cubic Hermite reproduces exactly between its knots
K, VT = 3e-3, 0.5


def square(v):
    return K * (v - VT) ** 2, 2 * K * (v - VT)


SQUARE_KNOTS = [(v,) + square(v) for v in (0.75, 0.80, 0.87)]


def test_law_known_answer_at_and_between_the_knots():
    for voltage in (0.75, 0.77, 0.80, 0.83, 0.87):
        current, slope = model.law(voltage, SQUARE_KNOTS)
        assert current == pytest.approx(square(voltage)[0], rel=1e-12)
        assert slope == pytest.approx(square(voltage)[1], rel=1e-12)


def test_law_is_straight_beyond_the_end_knots():
    below, slope_below = model.law(0.70, SQUARE_KNOTS)
    assert below == pytest.approx(square(0.75)[0] - 0.05 * square(0.75)[1], rel=1e-12)
    assert slope_below == pytest.approx(square(0.75)[1])
    above, slope_above = model.law(0.90, SQUARE_KNOTS)
    assert above == pytest.approx(square(0.87)[0] + 0.03 * square(0.87)[1], rel=1e-12)
    assert slope_above == pytest.approx(square(0.87)[1])


@pytest.mark.parametrize("knots", [
    SQUARE_KNOTS[::-1],
    [SQUARE_KNOTS[0], SQUARE_KNOTS[2], SQUARE_KNOTS[1]],
    # current falling while the voltage rises
    [(0.75, 3e-4, 1e-3), (0.80, 2e-4, 1e-3), (0.87, 1e-4, 1e-3)],
    # a slope more than three times the secant would make the cubic dip
    [(0.75, 2e-4, 1e-3), (0.80, 3e-4, 7e-3), (0.87, 4e-4, 2e-3)],
    [(0.75, 2e-4, 0.0), (0.80, 3e-4, 2e-3), (0.87, 4e-4, 2e-3)],
    SQUARE_KNOTS[:2],
    [(0.75, 2e-4), (0.80, 3e-4), (0.87, 4e-4)],
    [(0.75, 2e-4, 1e-3), (0.80, float("nan"), 2e-3), (0.87, 4e-4, 2e-3)],
])
def test_law_refuses_knots_that_do_not_rise(knots):
    with pytest.raises(MeasureError):
        model.law(0.8, knots)


# reading the sweep

def table_text(currents):
    return "".join(f" {code:.8e}  {current:.8e}\n" for code, current in enumerate(currents))


def test_code_table_reads_sweep(tmp_path):
    currents = [code * 12.7e-6 for code in range(64)]
    path = tmp_path / "table.dat"
    path.write_text(table_text(currents))
    assert model.read_code_table(str(path)) == pytest.approx(currents)


def test_code_table_with_a_missing_code_fails(tmp_path):
    currents = [code * 12.7e-6 for code in range(64)]
    path = tmp_path / "table.dat"
    path.write_text(table_text(currents).replace(" 3.00000000e+00", " 3.50000000e+00"))
    with pytest.raises(MeasureError, match="code"):
        model.read_code_table(str(path))


def test_code_table_short_or_garbled_fails(tmp_path):
    currents = [code * 12.7e-6 for code in range(64)]
    short = tmp_path / "short.dat"
    short.write_text(table_text(currents[:63]))
    with pytest.raises(MeasureError, match="63 codes"):
        model.read_code_table(str(short))
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(table_text(currents).replace("1.27000000e-05", "1.27e-0x"))
    with pytest.raises(MeasureError):
        model.read_code_table(str(garbled))
    with pytest.raises(MeasureError):
        model.read_code_table(str(tmp_path / "absent.dat"))


def test_code_table_with_swapped_sign_fails(tmp_path):
    path = tmp_path / "table.dat"
    path.write_text(table_text([-code * 12.7e-6 for code in range(64)]))
    with pytest.raises(MeasureError, match="code 63"):
        model.read_code_table(str(path))


# parameters from the bench's figures

def operating_point(code):
    share = (code - 32) / 31
    vsg = 0.82 + 0.04 * share
    return {"gm1_s": 2 * K * (vsg - VT), "gmt_s": 0.8e-3 * (1 + 0.1 * share), "id1_a": K * (vsg - VT) ** 2,
            "vdd_v": 3.3, "a_v": 3.3 - vsg, "g_v": 3.3 - vsg, "x_v": 2.9 + 0.05 * share, "out_v": 1.4,
            "vcp_v": 1.9, "iref_a": 50.8e-6, "iref_v": 1.18, "iout_a": 406e-6}


def admittance(code):
    share = (code - 32) / 31
    figures = {"ca_f": 1.5e-12 * (1 + 0.03 * share), "c1_f": 0.35e-12, "cx_f": 0.37e-12,
               "gx_s": 2.3e-3 * (1 + 0.2 * share), "g3_s": 2.2e-3 * (1 + 0.2 * share),
               "gds3_s": 0.2e-3 * (1 - 0.4 * share), "cout_f": 0.7e-12, "tout_s": 0.3e-9 * (1 - 0.1 * share),
               "cag_f": -40e-15, "cga_f": -38e-15, "cax_f": 100e-15, "cxa_f": 35e-15, "cgx_f": -20e-15,
               "cxg_f": -90e-15}
    figures.update({f"{key}_check": figures[key] for key in ("ca_f", "c1_f", "cx_f", "cout_f", "tout_s")})
    return figures


OPERATING = {code: operating_point(code) for code in model.POINTS}
ADMITTANCES = {code: admittance(code) for code in model.POINTS}
TABLE = [code * 12.7e-6 for code in range(64)]


def test_parameters_of_the_high_range():
    values = model.parameters(1, OPERATING, ADMITTANCES, TABLE)
    assert values["rt_hi_32"] == pytest.approx(1250.0)
    assert values["rt_hi_1"] == pytest.approx(1250.0 / 0.9)
    assert values["vsg1_hi_32"] == pytest.approx(0.82)
    assert values["vsg1_hi_63"] == pytest.approx(0.86)
    assert values["ca_hi_63"] == pytest.approx(1.5e-12 * 1.03) and values["c1_hi_1"] == 0.35e-12
    assert values["gx_hi_1"] == pytest.approx(2.3e-3 * 0.8)
    assert values["gds3_hi_63"] == pytest.approx(0.2e-3 * 0.6)
    assert values["vsd3_hi_63"] == pytest.approx(2.95 - 3.3 + 0.86)
    assert values["tout_hi_1"] == pytest.approx(0.33e-9)
    assert values["cxg_hi_32"] == -90e-15
    assert values["i_hi_63"] == pytest.approx(63 * 12.7e-6)
    assert not any("_lo" in key for key in values)


def test_parameters_refuse_a_negative_capacitance_or_short_table():
    with pytest.raises(MeasureError, match="ca"):
        model.parameters(0, OPERATING, {**ADMITTANCES, 63: dict(ADMITTANCES[63], ca_f=-1e-12)}, TABLE)
    with pytest.raises(MeasureError, match="64"):
        model.parameters(0, OPERATING, ADMITTANCES, TABLE[:-1])
    with pytest.raises(MeasureError, match="codes"):
        model.parameters(0, {code: OPERATING[code] for code in (1, 32)}, ADMITTANCES, TABLE)
    # a transcapacitance may be negative, but it must be a number
    assert model.parameters(0, OPERATING, ADMITTANCES, TABLE)["cag_lo_32"] == -40e-15
    with pytest.raises(MeasureError, match="cxg at code 63 is not a finite number"):
        model.parameters(0, OPERATING, {**ADMITTANCES, 63: dict(ADMITTANCES[63], cxg_f=float("nan"))}, TABLE)


def test_parameters_refuse_points_that_swap_codes():
    # codes 1 and 63 read the other's operating point: the law would fall
    swapped = {**OPERATING, 1: OPERATING[63], 63: OPERATING[1]}
    with pytest.raises(MeasureError, match="M1's law"):
        model.parameters(1, swapped, ADMITTANCES, TABLE)
    # M1's drain conductance g_x - g3 must be positive
    with pytest.raises(MeasureError, match="M1's drain law"):
        model.parameters(1, OPERATING, {**ADMITTANCES, 1: dict(ADMITTANCES[1], g3_s=2.0e-3)}, TABLE)
    # a capacitance whose parabola goes below zero at code 0, just outside the points
    bent = {code: dict(ADMITTANCES[code]) for code in model.POINTS}
    bent[1]["c1_f"], bent[32]["c1_f"], bent[63]["c1_f"] = 0.02e-12, 1.0e-12, 0.6e-12
    with pytest.raises(MeasureError, match="c1_hi falls"):
        model.parameters(1, OPERATING, bent, TABLE)


def test_model_card():
    card = model.model_card("idac6m", {"rt_hi_32": 1250.0, "i_hi_1": 12.7e-6})
    assert card.splitlines() == [".model idac6m idac6_model", "+ i_hi_1=1.27e-05", "+ rt_hi_32=1250"]
    with pytest.raises(MeasureError):
        model.model_card("idac6m", {"rt_hi_32": float("nan")})
    with pytest.raises(MeasureError):
        model.model_card("idac6m", {"rt hi": 1.0})


def test_operating_deck_visits_every_code_once():
    deck = model.operating_deck("h.spice", "c.spice", "/root", 1, ["xm1"], ["xmt"])
    assert [int(code) for code in re.findall(r"^alter vcode dc=(\d+)$", deck, flags=re.MULTILINE)] == \
        [1, 16, 32, 48, 63]
    assert deck.count("\nop\n") == 3
    assert deck.count("ac dec 40") == 5
    for code in model.COMPARED:
        assert f"wrdata transistor_ac_{code}.dat gain" in deck
    assert 'echo "gm1_s_c63 = $&gm1_s_c63"' in deck


def test_admittance_deck_holds_every_node_at_each_code_voltage():
    deck = model.admittance_deck("h.spice", "c.spice", "/root", 1, OPERATING)
    assert "vha isum 0 dc 2.48 ac 0" in deck
    assert "vhg xdut.xcore.xmir.g1 0 dc 2.48 ac 0" in deck
    assert "vhx xdut.xcore.xmir.x1 0 dc 2.9 ac 0" in deck
    assert "vhout iout 0 dc 1.4 ac 0" in deck
    assert "vhvcp xdut.xcore.vcp 0 dc 1.9 ac 0" in deck
    # each code's own voltages, then the operating point with them
    block = deck.split("alter vcode dc=63")[1]
    assert block.index("alter vha dc=2.44") < block.index("op")
    assert "alter vhx dc=2.95" in block
    # the load's current is taken off at the output only: its capacitance and the output's delay, each code
    assert deck.count("- i(vsense)") == 6
    assert deck.count("ac lin 3 1e+07 3e+07") == 12
    # transcapacitances between the loop's nodes, the cascode's conductances, the output's delay
    for figure in ("cag_f_c1", "cga_f_c1", "cax_f_c1", "cxa_f_c1", "cgx_f_c1", "cxg_f_c1", "g3_s_c32",
                   "gds3_s_c63", "tout_s_c1", "tout_s_check_c63"):
        assert deck.count(f'echo "{figure} = $&{figure}"') == 1, figure


def test_flatness_check():
    flat = dict(ADMITTANCES[32], **{f"{key}_check": ADMITTANCES[32][key] * 1.01
                                    for key in ("ca_f", "c1_f", "cx_f", "cout_f", "tout_s")})
    model.check_flat(flat)
    with pytest.raises(MeasureError, match="ca_f"):
        model.check_flat(dict(flat, ca_f_check=1.5e-12 * 1.05))
    with pytest.raises(MeasureError, match="cout_f"):
        model.check_flat(dict(flat, cout_f_check=0.7e-12 * 0.95))
    with pytest.raises(MeasureError, match="tout_s"):
        model.check_flat(dict(flat, tout_s_check=0.3e-9 * 1.03))


def test_figures_by_code_must_each_be_there():
    log = "".join(f"gm1_s_c{code} = {code * 1e-4}\n" for code in model.POINTS)
    assert model.by_code(log, ("gm1_s",), model.POINTS)[63]["gm1_s"] == pytest.approx(6.3e-3)
    with pytest.raises(MeasureError, match="gm1_s_c32"):
        model.by_code(log.replace("gm1_s_c32", "gm1_s_c33"), ("gm1_s",), model.POINTS)


def test_every_parameter_is_declared_in_the_module():
    text = open(os.path.join(ROOT, "model", "idac6_model.va")).read()
    declared = set(re.findall(r"parameter real (\w+)", text))
    for high_range in (0, 1):
        keys = set(model.parameters(high_range, OPERATING, ADMITTANCES, TABLE))
        assert keys <= declared, keys - declared
    assert len(declared) == 2 * 64 + 2 * 20 * 3 + 3


def test_bench_writes_what_readers_ask_for(tmp_path):
    for high_range in (0, 1):
        values = model.parameters(high_range, OPERATING, ADMITTANCES, TABLE)
        assert sorted(values) == sorted(model.model_names(high_range))
        path = tmp_path / f"high_range_{high_range}.json"
        path.write_text(json.dumps({"high_range": high_range, "parameters": values}))
        assert model.read_parameters(str(path), high_range, model.model_names(high_range)) == values
        with pytest.raises(MeasureError, match="high_range"):
            model.read_parameters(str(path), 1 - high_range, model.table_names(1 - high_range))


# the compiled model

# one parameter set a range, unlike each other, so that a range that reads the other's values is caught;
# M1 follows the square law above, and the rest moves with the code in its own way
UNIT = {0: 3.2e-6, 1: 12.8e-6}
N = {0: 1.0, 1: 4.0}
VDD = 3.3


def synthetic(high_range):
    values = {}
    pedestal = 300e-6 - 32.5 * UNIT[high_range] / N[high_range]
    side = 1.0 if high_range else -1.0
    for code in model.POINTS:
        share = (code - 32) / 31
        current = (code + 0.5) * UNIT[high_range] / N[high_range] + pedestal
        vsg = VT + math.sqrt(current / K)
        vx = (2.9 if high_range else 2.85) + (0.05 if high_range else 0.06) * share
        gx = 2.3e-3 * (1 + 0.2 * share)
        point = {"gm1": 2 * K * (vsg - VT), "id1": current, "vsg1": vsg, "vx1": vx, "vsd3": vx - (VDD - vsg),
                 "gx": gx, "g3": gx - 0.1e-3 * (1 + 0.5 * share), "gds3": 0.2e-3 * (1 - 0.4 * share),
                 "rt": (1150.0 if high_range else 900.0) * (1 + 0.1 * share + 0.05 * side * share ** 2),
                 "c1": (0.35e-12 if high_range else 0.30e-12) * (1 + 0.05 * share),
                 "ca": (1.55e-12 if high_range else 2.10e-12) * (1 - 0.04 * share),
                 "cx": (0.37e-12 if high_range else 0.50e-12) * (1 + 0.2 * share * share),
                 "cout": (0.7e-12 if high_range else 0.4e-12) * (1 + 0.5 * share),
                 "tout": (0.3e-9 if high_range else 0.35e-9) * (1 - 0.1 * share),
                 "cag": -40e-15 * (1 + 0.1 * side * share), "cga": -38e-15, "cax": 100e-15 * (1 + 0.2 * share),
                 "cxa": 35e-15 * side, "cgx": -20e-15 * (1 - 0.3 * share), "cxg": -90e-15 * (1 + 0.1 * share)}
        for key, value in point.items():
            values[model.name(key, high_range, code)] = value
    values.update({f"i_{model.RANGE_TAG[high_range]}_{step}": (step + 0.5) * UNIT[high_range] for step in range(64)})
    return values


def all_parameters():
    values = synthetic(0)
    values.update(synthetic(1))
    return values


LOAD_OHMS, LOAD_FARADS = 500.0, 1e-12


def bisect(function, low, high):
    """The root of a rising function between low and high."""
    for _ in range(100):
        middle = 0.5 * (low + high)
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def expected_gain(high_range, code, scale, frequencies):
    """Load current per unit current into node A at each frequency, from the model's node equations."""
    values = all_parameters()
    laws = model.laws(values, high_range)

    def law(which, voltage):
        return model.law(voltage, laws[which])

    def at(key):
        return model.quadratic({point: values[model.name(key, high_range, point)] for point in model.POINTS}, code)

    # operating point: node A's current through M1 and through the cascode
    n = N[high_range]
    tag = model.RANGE_TAG[high_range]
    current = scale * values[f"i_{tag}_{code}"] / n + values[model.name("id1", high_range, 32)] \
        - values[f"i_{tag}_32"] / n

    def gate(vx):
        return bisect(lambda vsg: law("f", vsg)[0] + law("m", -vx)[0] - current, 0.0, 2.0)

    vx = bisect(lambda vx: law("h", vx)[0] + law("k", vx - (VDD - gate(vx)))[0] - current, 1.0, VDD)
    vsg = gate(vx)
    gm1, gds1 = law("f", vsg)[1], law("m", -vx)[1]
    gh, gds3 = law("h", vx)[1], law("k", vx - (VDD - vsg))[1]

    gains = []
    for frequency in frequencies:
        s = 2j * math.pi * frequency
        # currents drawn from nodes A, g and x per volt at A, g and x
        matrix = numpy.array([
            [1 / at("rt") + gds3 + s * at("ca"), -1 / at("rt") + s * at("cag"), -(gh + gds3) + s * at("cax")],
            [-1 / at("rt") + s * at("cga"), 1 / at("rt") + s * at("c1"), s * at("cgx")],
            [-gds3 + s * at("cxa"), gm1 + s * at("cxg"), gds1 + gh + gds3 + s * at("cx")],
        ])
        v_a, _, v_x = numpy.linalg.solve(matrix, numpy.array([1.0, 0.0, 0.0]))
        units = -n * (gm1 * v_a + gds1 * v_x) / (1 + s * at("tout"))
        load = 1 / LOAD_OHMS + s * LOAD_FARADS
        gains.append(units * load / (load + s * at("cout")))
    return gains


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("osdi")
    osdi = folder / "idac6_model.osdi"
    subprocess.run(["openvaf", os.path.join(ROOT, "model", "idac6_model.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    return osdi


def run_deck(folder, osdi, high_range, code, control, values=None, source=None):
    (folder / ".spiceinit").write_text(f"osdi {osdi}\n")
    # without the fixture's node shunt, whose pA would blur the exact node equations
    with open(os.path.join(ROOT, "benches", "fixture.inc")) as handle:
        fixture = handle.read()
    (folder / "fixture.inc").write_text(fixture.replace(".option rshunt=1e12", ""))
    deck = f"""* idac6_model against its node equations
.param vdd=3.3 high_range={high_range} code={code} iref_nom=50.79u vcm_level=1.2
.include fixture.inc
.include {ROOT}/benches/decode.inc
vcode code 0 {source or code}
{model.model_card("idac6m", values or all_parameters())}
nxdut vdd vss iref d0 d1 d2 d3 d4 d5 range iout isum idac6m
iinj 0 isum dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
{control}
.endc
.end
"""
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in result.stdout.lower(), result.stdout
    return result.stdout


AC_CONTROL = """op
let iout_a = i(vsense)
let iref_a = {50.79u} + (v(aux) - v(iref)) / 50e6
echo "iout_a = $&iout_a"
echo "iref_a = $&iref_a"
ac lin 4 1e5 4e8
let re_gain = real(i(vsense))
let im_gain = imag(i(vsense))
wrdata ac.dat re_gain im_gain"""


@pytest.mark.parametrize("high_range", [0, 1])
@pytest.mark.parametrize("code", [1, 16, 32, 37, 63])
def test_compiled_model_follows_its_node_equations(tmp_path, compiled, high_range, code):
    log = run_deck(tmp_path, compiled, high_range, code, AC_CONTROL)
    figures = ratio.read_figures(log, ("iout_a", "iref_a"))
    scale = figures["iref_a"] / 50.79e-6
    # the table entry of the code, scaled by the pin's current against iref_cal
    assert figures["iout_a"] == pytest.approx((code + 0.5) * UNIT[high_range] * scale, rel=1e-4)
    rows = []
    for line in (tmp_path / "ac.dat").read_text().splitlines():
        fields = [float(field) for field in line.split()]
        rows.append((fields[0], complex(fields[1], fields[2])))
    assert len(rows) == 4
    # low-frequency gain N, then magnitude and phase of the whole response
    assert abs(rows[0][1]) == pytest.approx(N[high_range], rel=1e-3)
    expected = expected_gain(high_range, code, scale, [frequency for frequency, _ in rows])
    for (_, gain), wanted in zip(rows, expected):
        assert abs(gain) == pytest.approx(abs(wanted), rel=1e-3)
        assert cmath.phase(gain / wanted) == pytest.approx(0.0, abs=1e-3)


def test_compiled_model_bandwidth_rises_with_the_code(tmp_path, compiled):
    # M1's slope rises from code 1 to 63 and C_A falls, so the response widens; a model held at one
    # code would give the same magnitude at every code
    gains = {}
    for code in (1, 63):
        folder = tmp_path / f"code{code}"
        folder.mkdir()
        run_deck(folder, compiled, 1, code, "ac lin 1 3e8 3e8\nlet gain = mag(i(vsense))\nwrdata ac.dat gain")
        gains[code] = float((folder / "ac.dat").read_text().split()[1])
    assert gains[63] > 1.05 * gains[1]


@pytest.mark.parametrize("high_range", [0, 1])
def test_compiled_model_table_is_exact_at_every_code(tmp_path, compiled, high_range):
    control = """dc vcode 0 63 1
let iout_a = i(vsense)
let iref_a = {50.79u} + (v(aux) - v(iref)) / 50e6
wrdata table.dat iout_a iref_a"""
    run_deck(tmp_path, compiled, high_range, 0, control)
    rows = [[float(field) for field in line.split()] for line in (tmp_path / "table.dat").read_text().splitlines()]
    assert [round(row[0]) for row in rows] == list(range(64))
    for code, row in enumerate(rows):
        assert row[1] == pytest.approx((code + 0.5) * UNIT[high_range] * row[2] / 50.79e-6, rel=1e-6)


@pytest.mark.parametrize("high_range", [0, 1])
def test_a_code_step_moves_no_output_current_by_itself(tmp_path, compiled, high_range):
    # With C_A at 1 uF node A cannot move within a few ns, so the output must hold its value across a
    # step from code 16 to code 48, although every other capacitance and R differ between the two codes.
    # A model whose output were linear about each code's own operating point would jump here.
    values = all_parameters()
    for code in model.POINTS:
        values[model.name("ca", high_range, code)] = 1e-6
    control = """tran 1p 3n 0 5p
let iout_a = i(vsense)
wrdata step.dat iout_a"""
    run_deck(tmp_path, compiled, high_range, 16, control, values, source="pwl(0 16 1n 16 1.01n 48)")
    rows = [[float(field) for field in line.split()] for line in (tmp_path / "step.dat").read_text().splitlines()]
    before = [current for time, current in rows if 0.8e-9 < time < 0.95e-9]
    after = [current for time, current in rows if 1.1e-9 < time < 3e-9]
    assert before and after
    # the table's entry, scaled by the pin's current (about 0.1 % above iref_cal in the fixture)
    assert before[-1] == pytest.approx(16.5 * UNIT[high_range], rel=2e-3)
    assert max(abs(current - before[-1]) for current in after) < 0.01 * 32 * UNIT[high_range]


def test_compiled_model_transient_takes_few_steps(tmp_path, compiled):
    # A rate that Newton cannot settle to ngspice's vntol cuts the time step to picoseconds; with plain
    # ddt(V) in the module this deck took nearly four minutes and failed here.
    control = """tran 0.1n 200n 0 1n
rusage all"""
    log = run_deck(tmp_path, compiled, 1, 16, control, source="pwl(0 16 50n 16 50.5n 48 120n 48 120.5n 16)")
    accepted = re.search(r"^Accepted timepoints = (\d+)", log, flags=re.MULTILINE)
    assert accepted, log
    assert int(accepted.group(1)) < 2000
