import os

import pytest

from lambent_idac import datasheet
from lambent_idac.measure import MeasureError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def rows(names=("bandwidth_high", "peaking", "model_agreement", "supply_current")):
    every = datasheet.read_rows([os.path.join(ROOT, "signoff", "idac.limits.toml"),
                                 os.path.join(ROOT, "signoff", "idac.toml")])
    return {name: every[name] for name in names}


def lines():
    values = datasheet.read_values(os.path.join(CASES, "values_small.csv"))
    return {(line[0], line[1]): line for line in datasheet.summary(rows(), values)}


def test_minimum_typical_maximum():
    table = lines()
    name, part, limit, low, typical, high, unit, corners, source = table[("bandwidth_high", "800 uA")]
    assert (limit, low, high, unit, corners) == ("at least 100", 200.8, 309.4, "MHz", 2)
    # typical is the tt figure nearest the limit: the lower bandwidth
    assert typical == 248.9
    assert table[("peaking", "800 uA")][3:6] == (0.29, 0.29, 0.39)
    assert table[("peaking", "200 uA")][3:6] == (0.01, 0.01, 0.01)


def test_two_sided_limit_takes_the_value_nearest_either_bound():
    table = lines()
    assert table[("model_agreement", "800 uA")][2] == "-15 to 15"
    assert table[("model_agreement", "800 uA")][4] == 6.37
    assert table[("model_agreement", "200 uA")][4] == -4.07
    assert table[("model_agreement", "200 uA")][8] == "model against transistors"


def test_order_of_values_does_not_matter(tmp_path):
    text = open(os.path.join(CASES, "values_small.csv")).read().splitlines()
    path = tmp_path / "values.csv"
    path.write_text("\n".join([text[0]] + text[:0:-1]) + "\n")
    values = datasheet.read_values(str(path))
    assert {(line[0], line[1]): line for line in datasheet.summary(rows(), values)} == lines()


def test_missing_row_fails():
    values = [entry for entry in datasheet.read_values(os.path.join(CASES, "values_small.csv"))
              if entry[0] != "peaking"]
    with pytest.raises(MeasureError, match="peaking"):
        datasheet.summary(rows(), values)


@pytest.mark.parametrize("line", ["peaking,tt code=63 high_range=1,abc,dB,schematic",
                                  "peaking,nokit code=63 high_range=1,0.3,dB,schematic",
                                  "peaking,tt code=63 high_range=1,nan,dB,schematic",
                                  "peaking,tt"])
def test_garbled_values_fail(tmp_path, line):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + line + "\n")
    with pytest.raises(MeasureError):
        datasheet.read_values(str(path))


def test_missing_file_or_header_fails(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.read_values(str(tmp_path / "absent.csv"))
    path = tmp_path / "values.csv"
    path.write_text("peaking,tt high_range=1,0.3,dB\n")
    with pytest.raises(MeasureError, match="header"):
        datasheet.read_values(str(path))


def test_rst_table_lines_up():
    text = datasheet.rst_table(sorted(lines().values()))
    rules = [line for line in text.splitlines() if line.startswith("=")]
    assert len(rules) == 3 and len(set(rules)) == 1


def model_values(skip=None):
    entries = []
    for corner in datasheet.CORNERS:
        for tag in ("0", "1"):
            for index, (name, code) in enumerate(datasheet.MODEL_ROWS):
                if (name, corner, tag) == skip:
                    continue
                value = code / 10.0 * (1 if tag == "1" else -1) + (0.5 if corner == "ff_hot" else 0.0)
                entries.append((name, corner, tag, value, "%"))
    return entries


def test_model_errors_by_corner_range_and_code():
    lines = datasheet.model_errors(list(reversed(model_values())))
    assert len(lines) == 2 * len(datasheet.CORNERS)
    first = lines[0]
    assert first[:2] == (datasheet.CORNERS[0], datasheet.RANGE_NAME["0"])
    assert first[2:] == pytest.approx([-0.1, -1.6, -3.2, -4.8, -6.3])
    hot = [line for line in lines if line[0] == "ff_hot" and line[1] == datasheet.RANGE_NAME["1"]][0]
    assert hot[2:] == pytest.approx([0.6, 2.1, 3.7, 5.3, 6.8])
    assert "+6.8" in datasheet.model_rst_table(lines)


def test_model_errors_fail_on_a_missing_code():
    with pytest.raises(MeasureError):
        datasheet.model_errors(model_values(skip=("model_agreement_code48", "tt", "1")))


def test_range_recovery_names_the_range_before_the_change_and_zero_code_is_nominal():
    chosen = rows(("range_recovery", "zero_code", "full_scale", "startup"))
    values = [("range_recovery", "tt", "0", 375.1, "ns"), ("range_recovery", "tt", "1", 438.1, "ns"),
              ("zero_code", "tt", "0", -0.26, "uA"), ("full_scale", "tt", "0", 1.45, "%"),
              ("startup", "tt", "0", 2.25, "us")]
    table = {(line[0], line[1]): line for line in datasheet.summary(chosen, values)}
    assert set(table) == {("range_recovery", "from 200 uA"), ("range_recovery", "from 800 uA"),
                          ("zero_code", "200 uA"), ("full_scale", "200 uA"), ("startup", "200 uA")}
    assert table[("zero_code", "200 uA")][8] == "transistors, nominal, no mismatch"
    assert table[("full_scale", "200 uA")][8] == "transistors, 30 mismatch samples"
    assert table[("startup", "200 uA")][8] == "transistors"
