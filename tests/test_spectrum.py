import math

import numpy as np
import pytest

from lambent_idac import measure, spectrum
from lambent_idac.measure import MeasureError

PERIOD = 1.6e-6
OMEGA = 2 * math.pi / PERIOD
SEED = 20240611


def times(periods=8, per_period=2000, start=0.0):
    """Uneven time points, as an adaptive time step gives."""
    draw = np.random.default_rng(SEED)
    steps = draw.uniform(0.5, 1.5, periods * per_period) * PERIOD / per_period
    return start + np.concatenate(([0.0], np.cumsum(steps)))


def waveform(t, parts, amplitude=100.0, phase=0.0, dc=50.0):
    """dc plus a fundamental plus harmonics {order: (amplitude, phase)}."""
    x = dc + amplitude * np.sin(OMEGA * t + phase)
    for order, (size, shift) in parts.items():
        x = x + size * np.sin(order * OMEGA * t + shift)
    return x


# known answers

def test_known_harmonics():
    # 1 in 100 is -40 dBc, 0.1 is -60 dBc and 0.5 is -46.02 dBc; the window starts off a period's edge
    t = times()
    x = waveform(t, {2: (1.0, 0.3), 3: (0.1, -1.0), 7: (0.5, 2.0)})
    found = spectrum.analyse(t, x, PERIOD, start=0.37e-6, periods=6)
    assert found.fundamental == pytest.approx(100.0, rel=1e-5)
    assert found.dc == pytest.approx(50.0, abs=1e-4)
    assert found.harmonics_dbc[2] == pytest.approx(-40.0, abs=0.01)
    assert found.harmonics_dbc[3] == pytest.approx(-60.0, abs=0.01)
    assert found.harmonics_dbc[7] == pytest.approx(20 * math.log10(0.005), abs=0.01)
    for order in (4, 5, 6):
        assert found.harmonics_dbc[order] < -90.0
    assert found.thd_db == pytest.approx(10 * math.log10((1.0 + 0.01 + 0.25) / 1e4), abs=0.01)
    assert found.aperiodic_db < -90.0


def test_halved_harmonic_moves_six_db():
    t = times()
    full = spectrum.analyse(t, waveform(t, {3: (1.0, 0.0)}), PERIOD, 0.0, 6)
    half = spectrum.analyse(t, waveform(t, {3: (0.5, 0.0)}), PERIOD, 0.0, 6)
    assert full.harmonics_dbc[3] - half.harmonics_dbc[3] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_staircase_images():
    # a 16-step staircase of a sine: fundamental sinc(pi / 16), images at 1/15 and 1/17 of it
    levels = [math.sin(2 * math.pi * k / 16) for k in range(16)]
    t, x = spectrum.staircase(levels, PERIOD / 16, 0.0, 3)
    found = spectrum.analyse(t, x, PERIOD, 0.0, 3, highest=17)
    assert found.fundamental == pytest.approx(math.sin(math.pi / 16) / (math.pi / 16), rel=1e-9)
    assert found.harmonics_dbc[15] == pytest.approx(-20 * math.log10(15), abs=1e-6)
    assert found.harmonics_dbc[17] == pytest.approx(-20 * math.log10(17), abs=1e-6)
    assert found.harmonics_dbc[2] < -200


def test_stepped_sine_codes_third_harmonic():
    # the rounding of the 6-bit sequence alone: H3 at -44.09 dBc (from the staircase's closed form)
    codes = measure.stepped_sine_codes()
    t, x = spectrum.staircase(codes, 100e-9, 300e-9, 3)
    found = spectrum.analyse(t, x, PERIOD, 300e-9, 3)
    assert found.harmonics_dbc[3] == pytest.approx(-44.086, abs=0.005)
    assert found.dc == pytest.approx(sum(codes) / 16, rel=1e-12)


def test_lag_behind_the_reference():
    t = times()
    reference = spectrum.analyse(t, waveform(t, {}), PERIOD, 0.0, 6)
    late = spectrum.analyse(t, waveform(t, {}, phase=-OMEGA * 10e-9), PERIOD, 0.0, 6,
                            reference_phase=reference.phase)
    assert late.delay == pytest.approx(10e-9, abs=1e-12)
    early = spectrum.analyse(t, waveform(t, {}, phase=OMEGA * 10e-9), PERIOD, 0.0, 6,
                             reference_phase=reference.phase)
    assert early.delay == pytest.approx(-10e-9, abs=1e-12)


@pytest.mark.parametrize("second, third, order", [(2.0, 1.0, 2), (1.0, 2.0, 3)])
def test_largest_in_both_orders(second, third, order):
    t = times()
    found = spectrum.analyse(t, waveform(t, {2: (second, 0.0), 3: (third, 0.0)}), PERIOD, 0.0, 6)
    largest, level = found.largest()
    assert largest == order
    assert level == pytest.approx(20 * math.log10(0.02), abs=0.01)


# wrong sign or period

def test_swapped_sign_is_caught():
    t = times()
    x = waveform(t, {2: (1.0, 0.0)})
    reference = spectrum.analyse(t, x, PERIOD, 0.0, 6)
    with pytest.raises(MeasureError, match="sign"):
        spectrum.analyse(t, 100.0 - x, PERIOD, 0.0, 6, reference_phase=reference.phase)


@pytest.mark.parametrize("wrong", [PERIOD * 1.1, PERIOD * 0.9, PERIOD * 2, PERIOD / 2])
def test_wrong_period_is_caught(wrong):
    t = times(periods=16)
    with pytest.raises(MeasureError):
        spectrum.analyse(t, waveform(t, {2: (1.0, 0.0)}), wrong, 0.0, 6)


def test_drift_is_caught():
    t = times()
    x = waveform(t, {}) + 10.0 * t / t[-1]
    with pytest.raises(MeasureError, match="repeat"):
        spectrum.analyse(t, x, PERIOD, 0.0, 6)


# bad input

def write(path, rows):
    path.write_text("".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows))
    return path


def test_reads_wrdata(tmp_path):
    t = times()
    x = waveform(t, {5: (0.3, 0.0)})
    read_t, read_x = spectrum.read_waveform(write(tmp_path / "w.dat", zip(t, x)))
    found = spectrum.analyse(read_t, read_x, PERIOD, 0.0, 6)
    assert found.harmonics_dbc[5] == pytest.approx(20 * math.log10(0.003), abs=0.01)


@pytest.mark.parametrize("text", ["", "0 1\n1e-9 x\n", "0 1 2\n1e-9 1 2\n", "0 1\n1e-9 nan\n"])
def test_garbled_file_raises(tmp_path, text):
    path = tmp_path / "w.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        spectrum.read_waveform(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError):
        spectrum.read_waveform(tmp_path / "none.dat")


def test_falling_times_raise(tmp_path):
    with pytest.raises(MeasureError, match="fall"):
        spectrum.read_waveform(write(tmp_path / "w.dat", [(0.0, 1.0), (2e-9, 1.0), (1e-9, 1.0)]))


def test_too_short_raises():
    t = times(periods=4)
    with pytest.raises(MeasureError, match="window"):
        spectrum.analyse(t, waveform(t, {}), PERIOD, 0.0, 6)


def test_too_sparse_raises():
    t = times(per_period=32)
    with pytest.raises(MeasureError, match="a period"):
        spectrum.analyse(t, waveform(t, {}), PERIOD, 0.0, 6)


@pytest.mark.parametrize("periods", [0, 2.5, -1])
def test_whole_periods_only(periods):
    t = times()
    with pytest.raises(MeasureError):
        spectrum.analyse(t, waveform(t, {}), PERIOD, 0.0, periods)


def test_flat_waveform_raises():
    t = times()
    with pytest.raises(MeasureError):
        spectrum.analyse(t, np.full_like(t, 3.0), PERIOD, 0.0, 6)


# comparing two spectra

@pytest.mark.parametrize("swap", [False, True])
def test_largest_difference_in_both_orders(swap):
    t = times()
    ours = spectrum.analyse(t, waveform(t, {2: (1.0, 0.0), 3: (0.5, 0.0)}), PERIOD, 0.0, 6)
    theirs = spectrum.analyse(t, waveform(t, {2: (0.5, 0.0), 3: (0.4, 0.0)}), PERIOD, 0.0, 6)
    first, second = (theirs, ours) if swap else (ours, theirs)
    order, difference = spectrum.largest_difference(first, second, orders=(2, 3))
    # H2 differs by a factor of 2 (6.02 dB), H3 by 0.5 / 0.4 (1.94 dB)
    assert order == 2
    assert difference == pytest.approx(-6.02 if swap else 6.02, abs=0.01)


def test_largest_difference_needs_every_order():
    t = times()
    found = spectrum.analyse(t, waveform(t, {2: (1.0, 0.0)}), PERIOD, 0.0, 6)
    with pytest.raises(MeasureError, match="harmonic 9"):
        spectrum.largest_difference(found, found, orders=(2, 9))
    silent = spectrum.Spectrum(dc=0.0, fundamental=1.0, phase=0.0, harmonics_dbc={2: -math.inf},
                               thd_db=-math.inf, aperiodic_db=-math.inf, periods=1)
    with pytest.raises(MeasureError, match="finite"):
        spectrum.largest_difference(found, silent, orders=(2,))
