import json

import numpy
import pytest

from lambent_idac import linearity_yield as ly
from lambent_idac import measure
from lambent_idac.measure import MeasureError

LSB = 3.175
LIMITS = [("dnl", "dnl", 0.5), ("inl", "inl", 0.75), ("inl_stretch", "inl", 0.5)]


def ramp():
    return [LSB * code for code in range(64)]


def bowed_ramp(height):
    return [LSB * code + height * code * (63 - code) / (31.5 * 31.5) for code in range(64)]


def write_sweep(path, currents):
    path.write_text("".join(f" {code:.10e}  {current:.10e} \n" for code, current in enumerate(currents)))
    return path


def synthetic_bits(own, common, count, seed=11):
    generator = numpy.random.default_rng(seed)
    nominal = numpy.array([LSB * 2 ** k for k in range(6)])
    gain = 1 + common * generator.standard_normal((count, 1))
    return nominal * gain * (1 + generator.standard_normal((count, 6)) * numpy.asarray(own))


# bit currents

def test_bits_of_a_pure_binary_sweep_come_back_exactly():
    bits = [3.1, 6.4, 12.5, 25.6, 50.3, 101.9]
    sweep = 2.0 + ly.bit_pattern() @ numpy.array(bits)
    assert ly.bit_currents(sweep) == pytest.approx(bits, abs=1e-9)


def test_a_falling_bit_fails():
    sweep = list(ramp())
    sweep = [value - 40 * LSB * ((code >> 5) & 1) for code, value in enumerate(sweep)]
    with pytest.raises(MeasureError, match="bit 5"):
        ly.bit_currents(sweep)


# drawn DACs

def test_zero_spread_gives_the_table_itself():
    table = bowed_ramp(0.4)
    dacs = ly.draw_independent(table, [0.0] * 6, 5, high_range=0)
    assert numpy.allclose(dacs, numpy.array(table)[None, :], atol=1e-12)
    dnl, inl = ly.worst_over(dacs)
    assert inl == pytest.approx([0.4 * 31 * 32 / 31.5 ** 2 / LSB] * 5, rel=1e-9)
    assert dnl == pytest.approx([ly.worst_linearity(table)[0]] * 5, rel=1e-9)


@pytest.mark.parametrize("error", [0.01, -0.01])
def test_one_bit_error_gives_the_known_dnl_at_the_major_carry(error):
    msb = 32 * (1 + error)
    errors = [0, 0, 0, 0, 0, error]
    dac = ly.apply_errors(ramp(), errors)[0]
    dnl, inl = measure.linearity(list(range(64)), list(dac))
    full_scale = 31 + msb
    assert dnl[31] == pytest.approx((msb - 31) * 63 / full_scale - 1, abs=1e-9)
    assert dac[32] - dac[0] == pytest.approx(LSB * msb, rel=1e-12)
    assert inl[31] == pytest.approx(31 * 63 / full_scale - 31, abs=1e-9)


def test_the_draw_repeats_with_its_seed_and_differs_between_ranges():
    own = [0.005] * 6
    first = ly.draw_independent(ramp(), own, 4, high_range=1)
    again = ly.draw_independent(ramp(), own, 4, high_range=1)
    other = ly.draw_independent(ramp(), own, 4, high_range=0)
    assert numpy.array_equal(first, again)
    assert not numpy.allclose(first, other)


def test_drawn_errors_carry_the_given_spread():
    own = [0.008, 0.006, 0.004, 0.003, 0.002, 0.001]
    dacs = ly.draw_independent(ramp(), own, 20000, high_range=0)
    fitted = numpy.array([ly.bit_currents(row) for row in dacs[:2000]])
    relative = fitted / numpy.array([LSB * 2 ** k for k in range(6)]) - 1
    assert relative.std(axis=0) == pytest.approx(own, rel=0.1)


def test_a_common_gain_alone_leaves_the_linearity_alone():
    table = [2.0 + value for value in ramp()]
    dacs = ly.draw_correlated(table, numpy.full((6, 6), 0.01 ** 2), 200, high_range=0)
    gains = (dacs[:, 63] - dacs[:, 0]) / (table[63] - table[0])
    assert gains.std() == pytest.approx(0.01, rel=0.2)
    dnl, inl = ly.worst_over(dacs)
    assert numpy.all(dnl < 1e-7) and numpy.all(inl < 1e-7)


def test_correlated_draw_with_a_diagonal_covariance_carries_its_spread():
    own = numpy.array([0.008, 0.006, 0.004, 0.003, 0.002, 0.001])
    dacs = ly.draw_correlated(ramp(), numpy.diag(own ** 2), 2000, high_range=1)
    fitted = numpy.array([ly.bit_currents(row) for row in dacs])
    relative = fitted / numpy.array([LSB * 2 ** k for k in range(6)]) - 1
    assert relative.std(axis=0) == pytest.approx(own, rel=0.1)


# spread

def test_spread_finds_own_and_common_parts():
    own = numpy.array([0.008, 0.006, 0.004, 0.003, 0.002, 0.0015])
    mean, total, found, common = ly.spread(synthetic_bits(own, 0.004, 4000))
    assert found == pytest.approx(own, rel=0.12)
    assert common == pytest.approx(0.004, rel=0.12)
    assert total == pytest.approx(numpy.sqrt(own ** 2 + 0.004 ** 2), rel=0.12)
    assert mean[5] == pytest.approx(32 * LSB, rel=1e-3)


def test_twice_the_mismatch_gives_twice_the_spread():
    own = numpy.array([0.008, 0.006, 0.004, 0.003, 0.002, 0.0015])
    _, _, single, _ = ly.spread(synthetic_bits(own, 0.003, 3000))
    _, _, double, _ = ly.spread(synthetic_bits(2 * own, 0.003, 3000))
    assert double / single == pytest.approx([2.0] * 6, rel=0.05)


def test_bits_that_move_only_together_fail():
    rows = synthetic_bits([0.0] * 6, 0.004, 30)
    with pytest.raises(MeasureError, match="together"):
        ly.spread(rows)


def test_two_samples_are_too_few():
    with pytest.raises(MeasureError, match="three samples"):
        ly.spread(synthetic_bits([0.01] * 6, 0.0, 2))


def test_superposition_error_sees_a_bow_and_nothing_else():
    rows = synthetic_bits([0.004] * 6, 0.002, 5)
    sweeps = [1.0 + ly.bit_pattern() @ row for row in rows]
    assert ly.superposition_error(sweeps) < 1e-9
    sweeps[2] = sweeps[2] + numpy.array(bowed_ramp(0.3)) - numpy.array(ramp())
    assert ly.superposition_error(sweeps) > 0.03


# summaries

def test_percentiles_and_largest():
    assert ly.distribution(numpy.arange(1001.0)) == pytest.approx([500, 900, 990, 999, 1000])


@pytest.mark.parametrize("values", [[0.2, 0.6, 0.5], [0.6, 0.5, 0.2]])
def test_share_within_counts_the_limit_itself_as_met(values):
    share, above = ly.share_within(values, 0.5)
    assert above == 1
    assert share == pytest.approx(2 / 3)


def test_range_yield_of_a_clean_set():
    rows = synthetic_bits([0.006, 0.004, 0.003, 0.002, 0.0015, 0.001], 0.003, 30)
    sweeps = [list(0.5 + ly.bit_pattern() @ row) for row in rows]
    result = ly.range_yield(sweeps, ramp(), 500, 0, LIMITS)
    assert result["samples"] == 30
    assert result["table_dnl"] < 1e-9 and result["table_inl"] < 1e-9
    for draw in result["draws"].values():
        assert draw["within"]["dnl"] == (1.0, 0)
        assert len(draw["dnl"]) == 5 and draw["dnl"][0] <= draw["dnl"][-1]


def test_an_unknown_figure_fails():
    rows = synthetic_bits([0.006] * 6, 0.003, 5)
    sweeps = [list(ly.bit_pattern() @ row) for row in rows]
    with pytest.raises(MeasureError, match="figure"):
        ly.range_yield(sweeps, ramp(), 10, 0, [("zero", "offset", 1.0)])


# inputs

def test_sweep_file_reads_back(tmp_path):
    path = write_sweep(tmp_path / "linearity.dat", ramp())
    assert ly.read_sweep(path) == pytest.approx(ramp())


def test_missing_sample_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        ly.read_sweep(tmp_path / "tt_high_range_0_sample_7" / "linearity.dat")


def test_garbled_sample_file_fails(tmp_path):
    path = write_sweep(tmp_path / "linearity.dat", ramp())
    lines = path.read_text().splitlines()
    lines[12] = " 1.2000000000e+01  nan(ind) "
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        ly.read_sweep(path)


def test_short_sample_file_fails(tmp_path):
    path = write_sweep(tmp_path / "linearity.dat", ramp()[:40])
    with pytest.raises(MeasureError, match="40 codes, not 64"):
        ly.read_sweep(path)


def test_codes_out_of_order_fail(tmp_path):
    path = write_sweep(tmp_path / "linearity.dat", ramp())
    lines = path.read_text().splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not 3"):
        ly.read_sweep(path)


def test_model_table_reads_in_microamps(tmp_path):
    parameters = {f"i_hi_{code}": 4 * LSB * code * 1e-6 for code in range(64)}
    path = tmp_path / "high_range_1.json"
    path.write_text(json.dumps({"high_range": 1, "parameters": parameters}))
    assert ly.read_model_table(path, 1) == pytest.approx([4 * value for value in ramp()])


@pytest.mark.parametrize("change, match", [
    (lambda data: data["parameters"].pop("i_lo_63"), "i_lo_63"),
    (lambda data: data.update(high_range=1), "high_range"),
    (lambda data: data["parameters"].update(i_lo_5="n/a"), "i_lo_5"),
])
def test_broken_model_table_fails(tmp_path, change, match):
    data = {"high_range": 0, "parameters": {f"i_lo_{code}": LSB * code * 1e-6 for code in range(64)}}
    change(data)
    path = tmp_path / "high_range_0.json"
    path.write_text(json.dumps(data))
    with pytest.raises(MeasureError, match=match):
        ly.read_model_table(path, 0)


def test_model_table_that_is_not_json_fails(tmp_path):
    path = tmp_path / "high_range_0.json"
    path.write_text("{\"high_range\": 0, \"parameters\": {")
    with pytest.raises(MeasureError, match="not JSON"):
        ly.read_model_table(path, 0)
