import importlib.util
import math
from pathlib import Path

import pytest

from lambent_idac import plots_data
from lambent_idac.measure import MeasureError

MT_SHORT = Path(__file__).resolve().parents[1] / "tools" / "mt_short.py"


def load_mt_short():
    spec = importlib.util.spec_from_file_location("mt_short", MT_SHORT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_rows(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")
    return str(path)


def make_runs(spec, bench, names):
    for name in names:
        (spec / bench / name).mkdir(parents=True)
    return str(spec)


# run folders

@pytest.mark.parametrize("name, fields", [
    ("ss_hot_code_26_high_range_1", {"corner": "ss_hot", "code": 26, "high_range": 1, "sample": None}),
    ("tt_high_range_0_sample_12", {"corner": "tt", "code": None, "high_range": 0, "sample": 12}),
    ("ff_cold_high_range_1", {"corner": "ff_cold", "code": None, "high_range": 1, "sample": None}),
    ("tt", {"corner": "tt", "code": None, "high_range": None, "sample": None}),
])
def test_run_names_both_ways(name, fields):
    assert plots_data.parse_run_name(name) == fields
    assert plots_data.run_name(**fields) == name


def test_samples_in_numeric_order(tmp_path):
    spec = make_runs(tmp_path, "linearity", ["tt_high_range_0_sample_10", "tt_high_range_0_sample_2",
                                             "tt_high_range_1_sample_1", "ss_hot_high_range_0_sample_1"])
    runs = plots_data.bench_runs([spec], "linearity")
    samples = plots_data.sample_runs(runs, "linearity", "tt", 0)
    assert [number for number, _ in samples] == [2, 10]
    with pytest.raises(MeasureError, match="no mismatch sample"):
        plots_data.sample_runs(runs, "linearity", "ff_cold", 0)


def test_missing_bench_or_run_fails(tmp_path):
    spec = make_runs(tmp_path, "ac", ["tt_code_1_high_range_0"])
    with pytest.raises(MeasureError, match="no folder function/"):
        plots_data.bench_runs([spec], "function")
    runs = plots_data.bench_runs([spec], "ac")
    assert plots_data.find_run(runs, "ac", corner="tt", code=1, high_range=0).endswith("tt_code_1_high_range_0")
    with pytest.raises(MeasureError, match="no run ac/tt_code_32_high_range_0"):
        plots_data.find_run(runs, "ac", corner="tt", code=32, high_range=0)


def test_run_in_two_spec_folders_fails(tmp_path):
    first = make_runs(tmp_path / "a", "ac", ["tt_code_1_high_range_0"])
    second = make_runs(tmp_path / "b", "ac", ["tt_code_1_high_range_0"])
    with pytest.raises(MeasureError, match="in two folders"):
        plots_data.bench_runs([first, second], "ac")


def test_netlist_source(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* The cells of bench ac\n* mirror_core, extracted by Magic\n.subckt mirror_core a\n")
    assert plots_data.netlist_source(str(tmp_path)) == ("extracted", None)
    cells.write_text("* The cells of bench ac\n* ibias\n.subckt ibias a\n.ends\n* mirror_core\n.subckt mirror_core a\n")
    assert plots_data.netlist_source(str(tmp_path)) == ("schematic", None)
    cells.write_text('* The cells of bench ac\n.include "/x/short.spice"\n* ibias\n.subckt ibias a\n')
    assert plots_data.netlist_source(str(tmp_path)) == ("included", "/x/short.spice")
    cells.write_text("* The cells of bench ac\n* ibias\n.subckt ibias a\n")
    with pytest.raises(MeasureError, match="no mirror_core"):
        plots_data.netlist_source(str(tmp_path))
    cells.write_text(".subckt mirror_core a b\n")
    with pytest.raises(MeasureError, match="does not begin"):
        plots_data.netlist_source(str(tmp_path))


def test_run_header(tmp_path):
    (tmp_path / "run.sp").write_text("* run at ss_hot, 2.7 V, 125 C\n.lib x\n")
    assert plots_data.run_header(str(tmp_path)) == ("ss_hot", 2.7, 125.0)
    (tmp_path / "run.sp").write_text("* lambent-idac compliance\n")
    with pytest.raises(MeasureError, match="run at"):
        plots_data.run_header(str(tmp_path))


# readers

def test_single_pole_response(tmp_path):
    pole = 150e6
    frequencies = [1e5 * 10 ** (k / 40) for k in range(181)]
    rows = [(f, 1.0 / math.sqrt(1 + (f / pole) ** 2)) for f in frequencies]
    frequencies, relative, bandwidth, peak = plots_data.ac_response_db(write_rows(tmp_path / "ac.dat", rows))
    assert bandwidth == pytest.approx(pole, rel=0.01)
    assert peak == pytest.approx(0.0, abs=1e-9)
    assert relative[0] == 0.0
    assert relative[-1] == pytest.approx(-20 * math.log10(math.sqrt(1 + (frequencies[-1] / pole) ** 2)), rel=1e-6)


def test_garbled_ac_file_fails(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" 1.0e5  1.0\n 1.1e5  nan-ish\n")
    with pytest.raises(MeasureError, match="not a number"):
        plots_data.ac_response_db(str(path))
    with pytest.raises(MeasureError, match="missing"):
        plots_data.data_file(str(tmp_path), "absent.dat")


def test_linearity_of_one_raised_code(tmp_path):
    lsb = 12.7
    rows = [(code, lsb * code + (0.3 * lsb if code == 32 else 0.0)) for code in range(64)]
    codes, dnl, inl = plots_data.linearity_errors(write_rows(tmp_path / "linearity.dat", rows))
    assert codes == list(range(64))
    assert inl[32] == pytest.approx(0.3, abs=1e-9)
    assert dnl[31] == pytest.approx(0.3, abs=1e-9)
    assert dnl[32] == pytest.approx(-0.3, abs=1e-9)


def test_short_or_garbled_linearity_fails(tmp_path):
    rows = [(code, 12.7 * code) for code in range(63)]
    with pytest.raises(MeasureError, match="63 codes, not 64"):
        plots_data.linearity_errors(write_rows(tmp_path / "short.dat", rows))
    path = tmp_path / "garbled.dat"
    path.write_text(" 0.0 0.0\n 1.0\n")
    with pytest.raises(MeasureError, match="expected 2 columns"):
        plots_data.linearity_errors(str(path))


def compliance_rows(slope_ua_per_v):
    rows = []
    for k in range(431):
        t = k * 0.1e-6
        # load return down to 0 V and back up to 2.8 V; the falling part carries a wild current
        if k < 150:
            rows.append((t, max(0.0, 1.2 - 0.01 * k), 999.0))
        else:
            voltage = 0.01 * (k - 150)
            rows.append((t, voltage, 400.0 + slope_ua_per_v * (voltage - 1.2)))
    return rows


@pytest.mark.parametrize("high_range, full_scale", [(0, 200.0), (1, 800.0)])
def test_compliance_change_against_1v2(tmp_path, high_range, full_scale):
    path = write_rows(tmp_path / "compliance_32.dat", compliance_rows(-2.0))
    voltages, change, drift = plots_data.compliance_change(path, high_range, 2.3)
    at_2v2 = change[voltages.index(min(voltages, key=lambda v: abs(v - 2.2)))]
    assert at_2v2 == pytest.approx(100.0 * -2.0 / full_scale, rel=1e-6)
    assert drift == pytest.approx(100.0 * 2.0 * 1.7 / full_scale, rel=1e-6)
    assert min(voltages) == pytest.approx(0.0, abs=1e-9)


def test_compliance_without_rising_ramp_fails(tmp_path):
    rows = compliance_rows(1.0)[:140]
    with pytest.raises(MeasureError, match="rising ramp"):
        plots_data.compliance_change(write_rows(tmp_path / "compliance_0.dat", rows), 0, 2.3)


def test_ratio_from_log(tmp_path):
    (tmp_path / "ratio.log").write_text("gm1_ms = 1.93\ngmt_ms = 1.11\nr_ratio = 1.7359\n")
    assert plots_data.ratio_value(str(tmp_path)) == pytest.approx(1.7359)
    (tmp_path / "ratio.log").write_text("gm1_ms = 1.93\nr_ratio = 1.7.3\n")
    with pytest.raises(MeasureError, match="not a number"):
        plots_data.ratio_value(str(tmp_path))
    (tmp_path / "ratio.log").write_text("Error: no convergence\n")
    with pytest.raises(MeasureError, match="printed 0 times"):
        plots_data.ratio_value(str(tmp_path))


# the comparison copy's edits

EXTRACTED = """.subckt mirror_core vdd vss na iout vcp vc rh nr nro
X0 vdd g1 x1 vdd sg13_hv_pmos w=10u l=0.5u
X2 na vc g1 na sg13_hv_pmos w=8u l=0.5u
X3 g1 vc na
+ na sg13_hv_pmos w=8u l=0.5u
C0 g1 vss 1f
.ends
"""


def test_mt_short_replaces_each_mt_device():
    mt_short = load_mt_short()
    text = mt_short.short_triode(EXTRACTED, ["x2", "x3"])
    lines = text.splitlines()
    assert "RX2_short na g1 1" in lines
    assert "RX3_short g1 na 1" in lines
    assert not any(line.startswith(("X2", "X3", "+")) for line in lines)
    assert "X0 vdd g1 x1 vdd sg13_hv_pmos w=10u l=0.5u" in lines
    with pytest.raises(MeasureError, match="no device x9"):
        mt_short.short_triode(EXTRACTED, ["x2", "x9"])


def test_mt_short_points_the_copy_at_the_netlist():
    mt_short = load_mt_short()
    config = ('name = "idac"\n\n[[cell]]\nname = "mirror_core"\nlayout = "build/gds/mirror_core.gds"\n\n'
              '[[bench]]\nname = "ac"\n')
    edited = mt_short.point_at_netlist(config, "build/extracted/short.spice")
    assert 'netlist = "build/extracted/short.spice"' in edited
    assert "layout" not in edited
    assert edited.splitlines()[0].startswith("# comparison copy")
    with pytest.raises(MeasureError, match="found 0"):
        mt_short.point_at_netlist(edited, "build/extracted/short.spice")


def test_extracted_cells(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* The cells of bench ac\n* sink, extracted by Magic\n* ibias\n* array, extracted by Magic\n")
    assert plots_data.extracted_cells(str(tmp_path)) == ["array", "sink"]
    cells.write_text("* The cells of bench ac\n* ibias\n")
    assert plots_data.extracted_cells(str(tmp_path)) == []
