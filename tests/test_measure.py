import math

import pytest

from lambent_idac import measure
from lambent_idac.measure import MeasureError

LSB = 3.175


def ramp(errors=None):
    errors = errors or {}
    return [LSB * (code + errors.get(code, 0.0)) for code in range(64)]


# linearity

def test_ideal_ramp_has_no_error():
    dnl, inl = measure.linearity(list(range(64)), ramp())
    assert measure.worst_abs(dnl) < 1e-9
    assert measure.worst_abs(inl) < 1e-9


def test_gain_and_offset_do_not_count_against_the_end_point_line():
    currents = [5.0 + 2.0 * value for value in ramp()]
    dnl, inl = measure.linearity(list(range(64)), currents)
    assert measure.worst_abs(dnl) < 1e-9
    assert measure.worst_abs(inl) < 1e-9


def test_one_raised_code_gives_known_inl_and_dnl():
    dnl, inl = measure.linearity(list(range(64)), ramp({32: 0.3}))
    assert inl[32] == pytest.approx(0.3, abs=1e-9)
    assert dnl[31] == pytest.approx(0.3, abs=1e-9)
    assert dnl[32] == pytest.approx(-0.3, abs=1e-9)
    assert measure.worst_abs(inl) == pytest.approx(0.3, abs=1e-9)


def test_bow_against_the_end_points():
    currents = [code + 0.01 * code * (63 - code) for code in range(64)]
    _, inl = measure.linearity(list(range(64)), currents)
    assert measure.worst_abs(inl) == pytest.approx(0.01 * 31 * 32, rel=1e-9)
    assert inl[0] == pytest.approx(0.0) and inl[63] == pytest.approx(0.0)


@pytest.mark.parametrize("first, second", [(-0.4, 0.2), (0.4, -0.2), (-0.2, 0.4), (0.2, -0.4)])
def test_worst_dnl_in_either_order_and_sign(first, second):
    dnl, _ = measure.linearity(list(range(64)), ramp({10: first, 50: second}))
    assert measure.worst_abs(dnl) == pytest.approx(0.4, abs=1e-9)


def test_gap_in_codes_fails():
    codes = list(range(64))
    codes[20] = 21
    with pytest.raises(MeasureError, match="without gaps"):
        measure.linearity(codes, ramp())


def test_falling_transfer_fails():
    with pytest.raises(MeasureError, match="not positive"):
        measure.linearity(list(range(64)), [-value for value in ramp()])


# ac response

def pole_pair(f0, q, frequencies):
    out = []
    for f in frequencies:
        x = f / f0
        out.append(1.0 / math.sqrt((1 - x * x) ** 2 + (x / q) ** 2))
    return out


def sweep(start=1e5, stop=3e9, per_decade=200):
    count = int(per_decade * math.log10(stop / start)) + 1
    return [start * 10 ** (k / per_decade) for k in range(count)]


def test_butterworth_pair_has_bandwidth_f0_and_no_peak():
    f = sweep()
    bandwidth, peak = measure.ac_response(f, pole_pair(100e6, 1 / math.sqrt(2), f))
    assert bandwidth == pytest.approx(100e6, rel=2e-3)
    assert peak == pytest.approx(0.0, abs=1e-3)


def test_pole_pair_with_q_of_one():
    f = sweep()
    bandwidth, peak = measure.ac_response(f, pole_pair(100e6, 1.0, f))
    golden = math.sqrt((1 + math.sqrt(5)) / 2)
    assert bandwidth == pytest.approx(golden * 100e6, rel=2e-3)
    assert peak == pytest.approx(20 * math.log10(1 / math.sqrt(0.75)), abs=5e-3)


def test_gain_scale_does_not_move_the_figures():
    f = sweep()
    scaled = [4.0 * m for m in pole_pair(100e6, 1.0, f)]
    bandwidth, peak = measure.ac_response(f, scaled)
    assert bandwidth == pytest.approx(math.sqrt((1 + math.sqrt(5)) / 2) * 100e6, rel=2e-3)
    assert peak == pytest.approx(1.249, abs=5e-3)


def test_response_that_never_falls_fails():
    f = sweep(stop=1e7)
    with pytest.raises(MeasureError, match="never falls"):
        measure.ac_response(f, pole_pair(100e6, 0.7, f))


def test_unsorted_frequencies_fail():
    with pytest.raises(MeasureError, match="rise"):
        measure.ac_response([1e6, 3e6, 2e6], [1.0, 0.9, 0.5])


# settling

def exponential(tau, rising, stop=100e-9, step=0.05e-9):
    times = [k * step for k in range(int(stop / step) + 1)]
    values = [(1 - math.exp(-t / tau)) if rising else math.exp(-t / tau) for t in times]
    return times, values


@pytest.mark.parametrize("rising", [True, False])
def test_first_order_settling(rising):
    times, values = exponential(2e-9, rising)
    final = 1.0 if rising else 0.0
    settle = measure.settling_time(times, values, 0.0, 100e-9, 0.01, final=final)
    assert settle == pytest.approx(2e-9 * math.log(100), rel=0.01)


def test_late_excursion_counts():
    times, values = exponential(1e-9, True)
    values = [v + (0.05 if 40e-9 <= t <= 41e-9 else 0.0) for t, v in zip(times, values)]
    settle = measure.settling_time(times, values, 0.0, 100e-9, 0.01, final=1.0)
    assert settle == pytest.approx(41e-9, abs=0.1e-9)


def test_unsettled_signal_fails():
    times, values = exponential(50e-9, True)
    with pytest.raises(MeasureError, match="still outside"):
        measure.settling_time(times, values, 0.0, 100e-9, 0.001, final=1.0)


# compliance

def test_drift_over_the_window_only():
    voltages = [0.02 * k for k in range(151)]
    currents = [800.0 + (0.0 if v < 2.4 else 100.0) + 4.0 * min(v, 2.3) for v in voltages]
    drift = measure.drift_percent(voltages, currents, 0.6, 2.3, 800.0)
    assert drift == pytest.approx(100 * 4.0 * 1.7 / 800.0, rel=1e-6)


def test_sweep_short_of_the_window_fails():
    voltages = [0.8 + 0.02 * k for k in range(50)]
    with pytest.raises(MeasureError, match="does not reach"):
        measure.drift_percent(voltages, [1.0] * 50, 0.6, 2.3, 800.0)


# stepped waveform

def test_stepped_sine_codes_cover_both_ends():
    codes = measure.stepped_sine_codes()
    assert len(codes) == 16 and min(codes) == 0 and max(codes) == 63
    assert codes[4] == 63 and codes[12] == 0


def test_step_error_of_half_an_lsb():
    codes = measure.stepped_sine_codes()
    levels = [LSB * code + (0.5 * LSB if index == 2 else 0.0) for index, code in enumerate(codes)]
    errors = measure.step_errors(codes, levels)
    assert errors[2] == pytest.approx(0.5, abs=1e-9)
    assert measure.worst_abs(errors) == pytest.approx(0.5, abs=1e-9)


# table input

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_table(str(tmp_path / "none.dat"), 2)


@pytest.mark.parametrize("text, message", [
    ("", "no data rows"),
    ("1 2 3\n", "expected 2 columns"),
    ("1 two\n", "not a number"),
    ("1 nan\n", "not finite"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_table(str(path), 2)


def shaped_step(before, after, dip, overshoot):
    """A step that first moves dip against its direction, then passes its end by overshoot (both shares)."""
    size = after - before
    times = [k * 1e-9 for k in range(100)]
    values = []
    for t in times:
        if t < 10e-9:
            values.append(before)
        elif t < 12e-9:
            values.append(before - dip * size)
        elif t < 20e-9:
            values.append(after + overshoot * size)
        else:
            values.append(after)
    return times, values


@pytest.mark.parametrize("before, after", [(0.0, 800.0), (800.0, 0.0), (-2.0, 198.0)])
def test_step_shape_known_answer(before, after):
    times, values = shaped_step(before, after, 0.0725, 0.12)
    dip, overshoot = measure.step_shape(times, values, 0.0, 99e-9, before, after)
    assert dip == pytest.approx(7.25)
    assert overshoot == pytest.approx(12.0)


def test_step_shape_clean_step_gives_zero():
    times, values = shaped_step(0.0, 800.0, 0.0, 0.0)
    assert measure.step_shape(times, values, 0.0, 99e-9, 0.0, 800.0) == (0.0, 0.0)


def test_step_shape_keeps_dip_and_overshoot_apart():
    times, values = shaped_step(0.0, 800.0, 0.02, 0.20)
    dip, overshoot = measure.step_shape(times, values, 0.0, 99e-9, 0.0, 800.0)
    assert (dip, overshoot) == (pytest.approx(2.0), pytest.approx(20.0))


@pytest.mark.parametrize("levels, window", [((5.0, 5.0), (0.0, 99e-9)), ((0.0, 800.0), (200e-9, 300e-9))])
def test_step_shape_bad_input_fails(levels, window):
    times, values = shaped_step(0.0, 800.0, 0.05, 0.1)
    with pytest.raises(MeasureError):
        measure.step_shape(times, values, window[0], window[1], *levels)


# glitch

def test_glitch_area_of_a_rectangle_and_a_triangle():
    times = [0.0, 1.0, 1.5, 2.0, 3.0, 4.0]
    values = [5.0, 5.0, 7.0, 7.0, 5.0, 5.0]
    # above the final value 5: a rise of 0.5, a 2 x 0.5 rectangle and a fall of 1
    assert measure.glitch_area(times, values, 0.0, 4.0, 5.0) == pytest.approx(2.5)
    assert measure.glitch_area(times, values, 1.5, 2.0, 5.0) == pytest.approx(1.0)
    assert measure.glitch_area(times, values, 1.5, 2.5, 5.0) == pytest.approx(1.75)


def test_glitch_area_counts_both_sides_of_the_final_value():
    times = [0.0, 1.0, 2.0]
    values = [-1.0, 1.0, 1.0]
    # falls through zero at 0.5: two triangles of 0.25, then nothing past t = 1 against final 1
    assert measure.glitch_area(times, values, 0.0, 1.0, 0.0) == pytest.approx(0.5)
    assert measure.glitch_area(times, values, 0.0, 2.0, 1.0) == pytest.approx(1.0)


def test_glitch_area_is_the_same_for_a_rising_and_a_falling_step():
    times = [0.0, 1.0, 3.0]
    up = measure.glitch_area(times, [0.0, 2.0, 2.0], 0.0, 3.0, 2.0)
    down = measure.glitch_area(times, [2.0, 0.0, 0.0], 0.0, 3.0, 0.0)
    assert up == pytest.approx(1.0)
    assert down == pytest.approx(1.0)


def test_glitch_area_needs_the_whole_window():
    with pytest.raises(MeasureError):
        measure.glitch_area([0.0, 1.0], [0.0, 1.0], 0.0, 2.0, 1.0)
    with pytest.raises(MeasureError):
        measure.glitch_area([0.0, 2.0, 1.0], [0.0, 1.0, 1.0], 0.0, 1.0, 1.0)
    with pytest.raises(MeasureError):
        measure.glitch_area([0.0, 1.0], [0.0], 0.0, 1.0, 1.0)


def test_glitch_net_peak_and_dip_keep_the_sign():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [5.0, 7.0, 4.0, 5.0]
    # against 5: +1 up to t = 1, +0.5 from 1 to 2 (through the crossing), -0.5 from 2 to 3
    assert measure.glitch_net(times, values, 0.0, 3.0, 5.0) == pytest.approx(1.0)
    assert measure.glitch_peaks(times, values, 0.0, 3.0, 5.0) == (pytest.approx(2.0), pytest.approx(1.0))
    assert measure.glitch_peaks(times, values, 2.0, 3.0, 3.0) == (pytest.approx(2.0), pytest.approx(0.0))


def test_glitch_edges_are_the_major_and_the_skewed_transitions():
    edges = {name: (start, end) for name, start, end in measure.glitch_edges()}
    assert list(edges) == ["up_15_16", "down_15_16", "up_31_32", "down_31_32", "up_47_48", "down_47_48",
                           "up_31_32_d5_early", "down_31_32_d5_early", "up_31_32_d5_late", "down_31_32_d5_late"]
    assert edges["up_31_32"] == (pytest.approx(700e-9), pytest.approx(799e-9))
    # d5 early opens the window 0.5 ns before the other bits; the level ends 1 ns before the next d5 edge
    assert edges["up_31_32_d5_early"] == (pytest.approx(1299.5e-9), pytest.approx(1398.5e-9))
    assert edges["down_31_32_d5_early"] == (pytest.approx(1399.5e-9), pytest.approx(1499e-9))
    assert edges["up_31_32_d5_late"] == (pytest.approx(1500e-9), pytest.approx(1599e-9))
    assert edges["down_31_32_d5_late"] == (pytest.approx(1600e-9), pytest.approx(1699e-9))
