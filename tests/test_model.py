import cmath
import json
import math
import os
import re
import subprocess

import pytest

from lambent_idac import model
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


OPERATING = {"gm1_s": 2.4e-3, "gmt_s": 0.8e-3, "id1_a": 300e-6, "vdd_v": 3.3, "a_v": 2.48, "g_v": 2.48,
             "x_v": 2.9, "out_v": 1.4, "vcp_v": 1.9, "iref_a": 50.8e-6, "iref_v": 1.18, "iout_a": 406e-6}
ADMITTANCES = {"ca_f": 1.5e-12, "c1_f": 0.35e-12, "cx_f": 0.37e-12, "gx_s": 2.3e-3, "cout_f": 0.7e-12}


def test_parameters_of_the_high_range():
    table = [code * 12.7e-6 for code in range(64)]
    values = model.parameters(1, OPERATING, ADMITTANCES, table)
    assert values["rt_hi"] == pytest.approx(1250.0)
    assert values["vsg1_hi"] == pytest.approx(0.82)
    assert values["ca_hi"] == 1.5e-12 and values["c1_hi"] == 0.35e-12
    assert values["i_hi_63"] == pytest.approx(63 * 12.7e-6)
    assert not any(key.endswith("_lo") or key.startswith("i_lo") for key in values)


def test_parameters_refuse_a_negative_capacitance_or_short_table():
    table = [code * 12.7e-6 for code in range(64)]
    with pytest.raises(MeasureError, match="ca"):
        model.parameters(0, OPERATING, dict(ADMITTANCES, ca_f=-1e-12), table)
    with pytest.raises(MeasureError, match="64"):
        model.parameters(0, OPERATING, ADMITTANCES, table[:-1])


def test_model_card():
    card = model.model_card("idac6m", {"rt_hi": 1250.0, "i_hi_1": 12.7e-6})
    assert card.splitlines() == [".model idac6m idac6_model", "+ i_hi_1=1.27e-05", "+ rt_hi=1250"]
    with pytest.raises(MeasureError):
        model.model_card("idac6m", {"rt_hi": float("nan")})
    with pytest.raises(MeasureError):
        model.model_card("idac6m", {"rt hi": 1.0})


def test_admittance_deck_holds_every_node_at_its_voltage():
    deck = model.admittance_deck("h.spice", "c.spice", "/root", 1, OPERATING)
    assert "vha isum 0 dc 2.48 ac 0" in deck
    assert "vhg xdut.xcore.xmir.g1 0 dc 2.48 ac 0" in deck
    assert "vhx xdut.xcore.xmir.x1 0 dc 2.9 ac 0" in deck
    assert "vhout iout 0 dc 1.4 ac 0" in deck
    assert "vhvcp xdut.xcore.vcp 0 dc 1.9 ac 0" in deck
    # the load's current is taken off at the output only, at both frequencies
    assert deck.count("- i(vsense)") == 2


def test_flatness_check():
    flat = dict(ADMITTANCES, **{f"{name}_check": value * 1.01 for name, value in ADMITTANCES.items()})
    model.check_flat(flat)
    with pytest.raises(MeasureError, match="ca_f"):
        model.check_flat(dict(flat, ca_f_check=1.5e-12 * 1.05))
    with pytest.raises(MeasureError, match="cout_f"):
        model.check_flat(dict(flat, cout_f_check=0.7e-12 * 0.95))


def test_every_parameter_is_declared_in_the_module():
    table = [code * 12.7e-6 for code in range(64)]
    text = open(os.path.join(ROOT, "model", "idac6_model.va")).read()
    declared = set(re.findall(r"parameter real (\w+)", text))
    for high_range in (0, 1):
        keys = set(model.parameters(high_range, OPERATING, ADMITTANCES, table))
        assert keys <= declared, keys - declared
    assert len(declared) == 2 * 64 + 2 * 10 + 3



ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")




# one parameter set a range, unlike each other, so that a range that reads the other's values is caught
MIRROR = {
    1: {"gm1": 2.4e-3, "rt": 1150.0, "c1": 0.35e-12, "ca": 1.55e-12, "cx": 0.37e-12, "gx": 2.3e-3,
        "cout": 0.7e-12, "vsg1": 0.82, "vx1": 2.9, "id1": 300e-6},
    0: {"gm1": 2.2e-3, "rt": 900.0, "c1": 0.30e-12, "ca": 2.10e-12, "cx": 0.50e-12, "gx": 1.8e-3,
        "cout": 0.4e-12, "vsg1": 0.80, "vx1": 2.9, "id1": 280e-6},
}
LOAD_OHMS, LOAD_FARADS = 500.0, 1e-12


def expected_gain(high_range, frequency):
    """Load current per unit current into node A, from the model's node equations."""
    p = MIRROR[high_range]
    n = 4.0 if high_range else 1.0
    s = 2j * math.pi * frequency
    # node g: (v_a - v_g) / R = s C1 v_g; node x: -gm1 v_g = (g_x + s C_x) v_x; node A takes the rest
    a_over_g = 1 + s * p["rt"] * p["c1"]
    into_a = s * p["ca"] * a_over_g + s * p["c1"] + p["gm1"] * p["gx"] / (p["gx"] + s * p["cx"])
    load = (1 / LOAD_OHMS + s * LOAD_FARADS) / (1 / LOAD_OHMS + s * (LOAD_FARADS + p["cout"]))
    return n * p["gm1"] * a_over_g / into_a * load


def run_compiled_model(tmp_path, high_range, code):
    osdi = tmp_path / "idac6_model.osdi"
    if not osdi.exists():
        subprocess.run(["openvaf", os.path.join(ROOT, "model", "idac6_model.va"), "-o", str(osdi)],
                       check=True, capture_output=True)
        (tmp_path / ".spiceinit").write_text(f"osdi {osdi}\n")
    values = {f"{name}_{model.RANGE_TAG[part]}": value for part in (0, 1) for name, value in MIRROR[part].items()}
    values.update({f"i_{tag}_{step}": (step + 0.5) * unit for tag, unit in (("lo", 3.2e-6), ("hi", 12.8e-6))
                   for step in range(64)})
    deck = f"""* idac6_model against its node equations
.param vdd=3.3 high_range={high_range} code={code} iref_nom=50.79u vcm_level=1.2
.include {ROOT}/benches/fixture.inc
.include {ROOT}/benches/decode.inc
vcode code 0 {code}
{model.model_card("idac6m", values)}
nxdut vdd vss iref d0 d1 d2 d3 d4 d5 range iout isum idac6m
iinj 0 isum dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
op
let iout_a = i(vsense)
let iref_a = {{50.79u}} + (v(aux) - v(iref)) / 50e6
echo "iout_a = $&iout_a"
echo "iref_a = $&iref_a"
ac lin 4 1e5 4e8
let re_gain = real(i(vsense))
let im_gain = imag(i(vsense))
wrdata ac.dat re_gain im_gain
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    from lambent_idac import ratio
    figures = ratio.read_figures(result.stdout, ("iout_a", "iref_a"))
    rows = []
    for line in (tmp_path / "ac.dat").read_text().splitlines():
        fields = [float(field) for field in line.split()]
        rows.append((fields[0], complex(fields[1], fields[2])))
    return figures, rows


@pytest.mark.parametrize("high_range", [0, 1])
def test_compiled_model_follows_its_node_equations(tmp_path, high_range):
    figures, rows = run_compiled_model(tmp_path, high_range, 37)
    unit = 12.8e-6 if high_range else 3.2e-6
    # the table entry of code 37, scaled by the pin's current against iref_cal
    assert figures["iout_a"] == pytest.approx(37.5 * unit * figures["iref_a"] / 50.79e-6, rel=1e-4)
    assert len(rows) == 4
    # low-frequency gain N, then magnitude and phase of the whole response
    assert abs(rows[0][1]) == pytest.approx(4.0 if high_range else 1.0, rel=1e-3)
    for frequency, gain in rows:
        expected = -expected_gain(high_range, frequency)
        assert abs(gain) == pytest.approx(abs(expected), rel=1e-3)
        assert cmath.phase(gain / expected) == pytest.approx(0.0, abs=1e-3)


def test_unknown_parameter_fails_the_deck(tmp_path):
    osdi = tmp_path / "idac6_model.osdi"
    subprocess.run(["openvaf", os.path.join(ROOT, "model", "idac6_model.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    model.write_spiceinit(str(tmp_path), [str(osdi)])
    deck = f"""* a card with a name the module does not have
.param vdd=3.3 high_range=1 code=32 iref_nom=50.79u vcm_level=1.2
.include {ROOT}/benches/fixture.inc
.include {ROOT}/benches/decode.inc
vcode code 0 32
{model.model_card("idac6m", {"ca_high": 1.5e-12})}
nxdut vdd vss iref d0 d1 d2 d3 d4 d5 range iout isum idac6m
.control
op
.endc
.end
"""
    with pytest.raises(MeasureError, match="ignored a parameter"):
        model.run_deck(str(tmp_path), "unknown", deck)


def test_bench_writes_what_readers_ask_for(tmp_path):
    table = [code * 12.7e-6 for code in range(64)]
    for high_range in (0, 1):
        values = model.parameters(high_range, OPERATING, ADMITTANCES, table)
        assert sorted(values) == sorted(model.model_names(high_range))
        path = tmp_path / f"high_range_{high_range}.json"
        path.write_text(json.dumps({"high_range": high_range, "parameters": values}))
        assert model.read_parameters(str(path), high_range, model.model_names(high_range)) == values
        with pytest.raises(MeasureError, match="high_range"):
            model.read_parameters(str(path), 1 - high_range, model.table_names(1 - high_range))
