import bisect
import math

import pytest

from lambent_idac import cli, oxide
from lambent_idac.measure import MeasureError


def write_rows(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def figures(capsys):
    out = {}
    for line in capsys.readouterr().out.splitlines():
        if "=" in line and not line.startswith("#"):
            name, value = line.split("=")
            out[name.strip()] = float(value)
    return out


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HIGH_RANGE", "1")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    return tmp_path


def step_trace(tau_rise, tau_fall, high=800.0):
    rows = []
    for k in range(5001):
        t = k * 0.1e-9
        if t < 300.25e-9:
            value = 0.0
        elif t < 400.25e-9:
            value = high * (1 - math.exp(-(t - 300.25e-9) / tau_rise))
        else:
            top = high * (1 - math.exp(-100e-9 / tau_rise))
            value = top * math.exp(-(t - 400.25e-9) / tau_fall)
        rows.append((t, value))
    return rows


@pytest.mark.parametrize("tau_rise, tau_fall", [(4e-9, 2e-9), (2e-9, 4e-9)])
def test_settle_takes_the_slower_edge(run, capsys, tau_rise, tau_fall):
    write_rows(run / "settle.dat", step_trace(tau_rise, tau_fall))
    assert cli.main(["settle"]) == 0
    out = figures(capsys)
    slow = max(tau_rise, tau_fall)
    assert out["settle_ns"] == pytest.approx(slow * math.log(63) * 1e9, rel=0.02)
    assert out["settle_rise_ns"] == pytest.approx(tau_rise * math.log(63) * 1e9, rel=0.02)


def test_startup_peak_and_dip_against_the_settled_current(run, capsys):
    rows = []
    for k in range(12001):
        t = k * 1e-9
        value = 406.4
        if t < 1e-6:
            value = 0.0
        elif t < 1.6e-6:
            value = 2600.0
        elif t < 3e-6:
            value = -280.0
        rows.append((t, value))
    write_rows(run / "startup.dat", rows)
    assert cli.main(["startup"]) == 0
    out = figures(capsys)
    assert out["peak_ua"] == pytest.approx(2600.0 - 406.4)
    assert out["dip_ua"] == pytest.approx(406.4 + 280.0)
    assert out["settle_us"] == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("slopes", [(1.0, 6.0, 2.0), (6.0, 1.0, 2.0), (2.0, 1.0, 6.0)])
def test_compliance_takes_the_worst_code(run, capsys, slopes):
    for code, slope in zip((0, 32, 63), slopes):
        falling = [(k * 0.1e-6, 1.2 - k * 0.02, code * 12.7 - 50.0) for k in range(60)]
        rising = [(15e-6 + k * 0.2e-6, k * 0.02, code * 12.7 + slope * k * 0.02) for k in range(140)]
        rows = falling + rising
        write_rows(run / f"compliance_{code}.dat", rows)
    assert cli.main(["compliance"]) == 0
    assert figures(capsys)["drift_pct"] == pytest.approx(100 * 6.0 * 1.7 / 800, rel=1e-3)


def staircase(levels, start=300e-9, step=30e-9, settle=3e-9):
    """Transient of the linearity bench: each level reached settle after its edge, one sample each 0.1 ns."""
    rows = []
    for k in range(int((start + len(levels) * step) / 0.1e-9) + 1):
        t = k * 0.1e-9
        code = min(len(levels) - 1, max(0, int((t - start) // step)))
        since = t - (start + code * step)
        before = levels[code - 1] if code > 0 else levels[0]
        value = levels[code] if since >= settle or code == 0 else before + (levels[code] - before) * since / settle
        rows.append((t, value))
    return rows


@pytest.mark.parametrize("raised", [40, 9])
def test_linearity_figures_from_the_staircase(run, capsys, raised):
    from lambent_idac.measure import LINEARITY_START_NS, LINEARITY_STEP_NS
    levels = [12.7 * code + (0.25 * 12.7 if code == raised else 0.0) for code in range(64)]
    write_rows(run / "linearity_tran.dat", staircase(levels, LINEARITY_START_NS * 1e-9, LINEARITY_STEP_NS * 1e-9))
    assert cli.main(["linearity"]) == 0
    out = figures(capsys)
    assert out["inl_lsb"] == pytest.approx(0.25, abs=1e-6)
    assert out["dnl_lsb"] == pytest.approx(0.25, abs=1e-6)
    table = [tuple(map(float, line.split())) for line in (run / "linearity.dat").read_text().splitlines()]
    assert table[raised] == pytest.approx((raised, levels[raised]))
    assert len(table) == 64


def test_linearity_fails_on_a_short_staircase(run):
    write_rows(run / "linearity_tran.dat", staircase([12.7 * code for code in range(40)]))
    assert cli.main(["linearity"]) == 1


def test_missing_file_is_an_error(run, capsys):
    assert cli.main(["ac"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_file_is_an_error(run, capsys):
    (run / "linearity_tran.dat").write_text("0 0.0\n1 oops\n")
    assert cli.main(["linearity"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_unknown_bench_is_refused(capsys):
    assert cli.main(["nosuch"]) == 2


# oxide

NETLIST = """* two cells
.subckt leaf a b c vss
XM1 a b c vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
.ends
.subckt top vdd vss in out
x1 mid in out vss leaf
XM2 out in vdd vdd sg13_hv_pmos w=1u l=0.5u
XC1 out vss cap_cmim w=5u l=5u
.ends
"""

DECK = "* deck\nxdut vdd 0 in out top\n"


def raw_file(path, nodes, points):
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(nodes) + 1}", f"No. Points: {len(points)}", "Variables:",
             "\t0\ttime\ttime"]
    lines += [f"\t{k + 1}\tv({name})\tvoltage" for k, name in enumerate(nodes)]
    lines.append("Values:")
    for index, values in enumerate(points):
        lines.append(f" {index}\t{index * 1e-9:.6e}")
        lines += [f"\t{value:.6e}" for value in values]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def netlist(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "run.sp").write_text(DECK)
    return oxide.flatten([str(tmp_path / "cells.spice"), str(tmp_path / "run.sp")], "xdut", "top")


def test_flatten_maps_ports(netlist):
    assert dict(netlist) == {
        "xdut.x1.xm1": {"d": "xdut.mid", "g": "in", "s": "out", "b": "0"},
        "xdut.xm2": {"d": "out", "g": "in", "s": "vdd", "b": "vdd"},
    }


@pytest.mark.parametrize("points, device, value", [
    ([(3.6, 0.0, 0.1, 1.0)], "xdut.xm2", 3.6),
    ([(1.0, 0.0, 0.1, 3.6)], "xdut.x1.xm1", 3.6),
    ([(3.6, 1.0, 1.0, 1.0), (1.0, 0.0, 0.0, 2.0)], "xdut.xm2", 2.6),
    ([(1.0, 0.0, 0.0, 2.0), (3.6, 1.0, 1.0, 1.0)], "xdut.xm2", 2.6),
])
def test_worst_device_in_either_order(tmp_path, netlist, points, device, value):
    raw_file(tmp_path / "t.raw", ["vdd", "in", "out", "xdut.mid"], points)
    voltage, name, _ = oxide.worst_oxide(netlist, oxide.read_raw(str(tmp_path / "t.raw")))
    assert name == device
    assert voltage == pytest.approx(value, abs=1e-6)


def test_missing_node_fails(tmp_path, netlist):
    raw_file(tmp_path / "t.raw", ["vdd", "in"], [(3.3, 0.0)])
    with pytest.raises(MeasureError, match="node out"):
        oxide.worst_oxide(netlist, oxide.read_raw(str(tmp_path / "t.raw")))


def test_truncated_raw_fails(tmp_path):
    raw_file(tmp_path / "t.raw", ["vdd", "in"], [(3.3, 0.0)])
    text = (tmp_path / "t.raw").read_text().rstrip().rsplit("\n", 1)[0]
    (tmp_path / "t.raw").write_text(text + "\n")
    with pytest.raises(MeasureError, match="do not fill"):
        oxide.read_raw(str(tmp_path / "t.raw"))


def glitch_trace(spikes, lsb=800.0 / 63, shape=((1.0, 3.0, 1.0),)):
    """Output of the glitch bench, one sample each 0.1 ns, with a spike of the given height (LSB) at some steps.

    Each code starts at its step's earliest pin edge. shape holds the spike's pieces as (from, to, share of
    the height), in ns after the step's nominal edge.
    """
    from lambent_idac.measure import GLITCH_CODES, GLITCH_START_NS, GLITCH_STEP_NS, glitch_step_start_ns
    starts = [glitch_step_start_ns(index) for index in range(len(GLITCH_CODES))]
    rows = []
    for k in range((GLITCH_START_NS + len(GLITCH_CODES) * GLITCH_STEP_NS) * 10 + 1):
        t = k / 10
        value = GLITCH_CODES[max(0, bisect.bisect_right(starts, t) - 1)]
        for step, height in spikes.items():
            since = t - (GLITCH_START_NS + step * GLITCH_STEP_NS)
            value += sum(height * share for begin, end, share in shape if begin <= since < end)
        rows.append((t * 1e-9, value * lsb))
    return rows


@pytest.mark.parametrize("carry, minor", [(5.0, 2.0), (2.0, 5.0)])
def test_glitch_sorts_the_carry_from_the_minor_transitions(run, capsys, carry, minor):
    # index 4 is 31 to 32, index 7 is 47 to 48; a spike of h LSB for 2 ns is 2 h LSB ns
    write_rows(run / "glitch.dat", glitch_trace({4: carry, 7: minor}))
    assert cli.main(["glitch"]) == 0
    out = figures(capsys)
    assert out["carry_lsbns"] == pytest.approx(2.0 * carry, rel=0.05)
    assert out["minor_lsbns"] == pytest.approx(2.0 * minor, rel=0.05)
    assert out["glitch_up_47_48_lsbns"] == pytest.approx(2.0 * minor, rel=0.05)
    assert out["glitch_down_15_16_lsbns"] < 0.5


@pytest.mark.parametrize("up, down", [(5.0, 2.0), (2.0, 5.0)])
def test_glitch_takes_the_worse_direction(run, capsys, up, down):
    # index 4 steps 31 to 32 and index 5 back down; index 2 steps 16 back to 15
    write_rows(run / "glitch.dat", glitch_trace({4: up, 5: down, 2: down / 2}))
    assert cli.main(["glitch"]) == 0
    out = figures(capsys)
    assert out["carry_lsbns"] == pytest.approx(2.0 * max(up, down), rel=0.05)
    assert out["minor_lsbns"] == pytest.approx(down, rel=0.05)
    assert out["glitch_down_31_32_lsbns"] == pytest.approx(2.0 * down, rel=0.05)


@pytest.mark.parametrize("index, name", [(5, "down_31_32"), (10, "up_31_32_d5_early")])
def test_glitch_net_charge_peak_and_dip_of_a_doublet(run, capsys, index, name):
    # +h LSB for 2 ns, then -h/2 for 2 ns: net h LSB ns, area 3 h, peak h, dip h/2
    doublet = ((1.0, 3.0, 1.0), (3.0, 5.0, -0.5))
    write_rows(run / "glitch.dat", glitch_trace({index: 6.0}, shape=doublet))
    assert cli.main(["glitch"]) == 0
    out = figures(capsys)
    assert out[f"glitch_{name}_net_lsbns"] == pytest.approx(6.0, abs=0.3)
    assert out[f"glitch_{name}_lsbns"] == pytest.approx(18.0, abs=0.5)
    assert out[f"glitch_{name}_peak_lsb"] == pytest.approx(6.0, abs=1e-6)
    assert out[f"glitch_{name}_dip_lsb"] == pytest.approx(3.0, abs=1e-6)
    assert out["glitch_up_47_48_net_lsbns"] == pytest.approx(0.0, abs=0.1)
    assert out["glitch_up_47_48_dip_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_glitch_puts_a_skew_spike_in_carry_and_skew_only(run, capsys):
    # index 12 steps 31 to 32 with d5 late
    write_rows(run / "glitch.dat", glitch_trace({12: 5.0}))
    assert cli.main(["glitch"]) == 0
    out = figures(capsys)
    assert out["glitch_up_31_32_d5_late_lsbns"] == pytest.approx(10.0, rel=0.05)
    assert out["skew_lsbns"] == pytest.approx(10.0, rel=0.05)
    assert out["carry_lsbns"] == pytest.approx(10.0, rel=0.05)
    assert out["carry_aligned_lsbns"] < 0.5
    assert out["minor_lsbns"] < 0.5


@pytest.mark.parametrize("aligned, skewed", [(5.0, 2.0), (2.0, 5.0)])
def test_glitch_carry_takes_the_worse_of_aligned_and_skewed(run, capsys, aligned, skewed):
    # index 5 steps 32 to 31 with aligned edges, index 11 with d5 early
    write_rows(run / "glitch.dat", glitch_trace({5: aligned, 11: skewed}))
    assert cli.main(["glitch"]) == 0
    out = figures(capsys)
    assert out["carry_lsbns"] == pytest.approx(2.0 * max(aligned, skewed), rel=0.05)
    assert out["carry_aligned_lsbns"] == pytest.approx(2.0 * aligned, rel=0.05)
    assert out["skew_lsbns"] == pytest.approx(2.0 * skewed, rel=0.05)


@pytest.mark.parametrize("early, late", [(5.0, 2.0), (2.0, 5.0)])
def test_glitch_skew_takes_the_worse_of_early_and_late(run, capsys, early, late):
    # index 10 steps 31 to 32 with d5 early, index 13 back down with d5 late
    write_rows(run / "glitch.dat", glitch_trace({10: early, 13: late}))
    assert cli.main(["glitch"]) == 0
    out = figures(capsys)
    assert out["skew_lsbns"] == pytest.approx(2.0 * max(early, late), rel=0.05)
    assert out["glitch_down_31_32_d5_late_lsbns"] == pytest.approx(2.0 * late, rel=0.05)
    assert out["carry_aligned_lsbns"] < 0.5


def test_glitch_window_of_d5_early_opens_at_the_d5_edge(run, capsys):
    # 10 LSB from 0.45 ns to 0.05 ns before the nominal edge at index 10 (d5 early) and index 12 (d5 late)
    early = ((-0.45, -0.05, 1.0),)
    write_rows(run / "glitch.dat", glitch_trace({10: 10.0, 12: 10.0}, shape=early))
    assert cli.main(["glitch"]) == 0
    out = figures(capsys)
    # 10 LSB above the final 32 for 0.4 ns, against 0 for a window opened at the nominal edge
    assert out["glitch_up_31_32_d5_early_lsbns"] == pytest.approx(4.0, abs=0.1)
    assert out["glitch_up_31_32_d5_early_peak_lsb"] == pytest.approx(10.0, abs=1e-6)
    assert out["glitch_up_31_32_d5_late_lsbns"] < 0.1


def test_glitch_uses_the_range_lsb(run, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HIGH_RANGE", "0")
    write_rows(run / "glitch.dat", glitch_trace({4: 4.0}, lsb=200.0 / 63))
    assert cli.main(["glitch"]) == 0
    assert figures(capsys)["carry_lsbns"] == pytest.approx(8.0, rel=0.05)


@pytest.mark.parametrize("samples", [5000, 16500])
def test_glitch_fails_on_a_short_trace(run, samples):
    write_rows(run / "glitch.dat", glitch_trace({})[:samples])
    assert cli.main(["glitch"]) == 1


def test_glitch_fails_on_a_garbled_trace(run, capsys):
    rows = glitch_trace({})
    rows[9000] = (rows[9000][0], math.nan)
    write_rows(run / "glitch.dat", rows)
    assert cli.main(["glitch"]) == 1
    assert "not finite" in capsys.readouterr().err
