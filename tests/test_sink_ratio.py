import pytest

from lambent_idac import sink_ratio
from lambent_idac.measure import MeasureError

SCHEMATIC = """* sink as xschem writes it
.subckt sink vss iout vbs vcs rl rlb
XMB1_c1 s1 vbs vss vss sg13_hv_nmos w=140u l=4u ng=1 m=1
XMB2_c2 s2 vbs vss vss sg13_hv_nmos w=140u l=4u ng=1 m=1
XMB3_c3 s3 vbs vss vss sg13_hv_nmos w=140u l=4u ng=1 m=1
XMB4_c4 s4 vbs vss vss sg13_hv_nmos w=140u l=4u ng=1 m=1
XMbs_c5 nbs vbs vss vss sg13_hv_nmos w=160u l=4u ng=1 m=1
XMB1_c6 s1 vbs vss vss sg13_hv_nmos w=140u l=4u ng=1 m=1
XMC1 iout vcs s1 vss sg13_hv_nmos w=210u l=1u ng=2 m=1
XMC2 iout cgn s2 vss sg13_hv_nmos w=210u l=1u ng=2 m=1
XMbsc vbs vcs nbs vss sg13_hv_nmos w=40u l=1u ng=1 m=1
XRs ncs vss vss rppd w=1e-6 l=33e-6 m=1 b=0
XMTP cgn rlb vcs vcs sg13_hv_pmos w=10u l=0.5u ng=1 m=1
.ends
"""

# renumbered fingers, terminals swapped, a continuation line and a dummy, as an extraction gives them
EXTRACTED = """.subckt sink vss iout vbs vcs rl rlb
X0 vss vbs s2 vss sg13_hv_nmos w=0.14m l=4u
X1 s1 vbs vss vss
+ sg13_hv_nmos w=0.14m l=4u
X2 vss vss vss vss sg13_hv_nmos w=0.14m l=4u
X3 s3 vbs vss vss sg13_hv_nmos w=0.14m l=4u
X4 vss vbs s4 vss sg13_hv_nmos w=0.14m l=4u
X5 s1 cgn iout vss sg13_hv_nmos w=0.105m l=1u
X6 vss vbs s1 vss sg13_hv_nmos w=0.14m l=4u
C0 s1 vss 1f
.ends
"""

TEMPLATE = """* title
vgnd vss 0 0
.control
op
echo "iout_ua = 1"
.endc
.end
"""


def write(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return str(path)


def test_schematic_fingers(tmp_path):
    fingers = sink_ratio.unit_fingers(write(tmp_path, SCHEMATIC))
    assert fingers == {1: ["xmb1_c1", "xmb1_c6"], 2: ["xmb2_c2"], 3: ["xmb3_c3"], 4: ["xmb4_c4"]}


def test_extracted_fingers(tmp_path):
    fingers = sink_ratio.unit_fingers(write(tmp_path, EXTRACTED))
    assert fingers == {1: ["x1", "x6"], 2: ["x0"], 3: ["x3"], 4: ["x4"]}


def test_missing_unit_fails(tmp_path):
    with pytest.raises(MeasureError, match="unit 4"):
        sink_ratio.unit_fingers(write(tmp_path, EXTRACTED.replace("X4 vss vbs s4", "X4 vss vcs s4")))


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(MeasureError, match="sink"):
        sink_ratio.unit_fingers(write(tmp_path, EXTRACTED.replace("subckt sink", "subckt sunk")))


def test_deck_adds_every_finger_before_endc():
    fingers = {1: ["x1", "x6"], 2: ["x0"], 3: ["x3"], 4: ["x4"]}
    text = sink_ratio.deck(TEMPLATE, "header.spice", "cells.spice", fingers).splitlines()
    assert text[:3] == ["* title", ".include header.spice", ".include cells.spice"]
    assert "let unit1_ua = (abs(@n.xdut.x1.nsg13_hv_nmos[ids]) + abs(@n.xdut.x6.nsg13_hv_nmos[ids])) * 1e6" in text
    assert text.index('echo "unit4_ua = $&unit4_ua"') < text.index(".endc")


def test_deck_needs_one_endc():
    with pytest.raises(MeasureError, match="endc"):
        sink_ratio.deck(TEMPLATE.replace(".endc\n", ""), "h", "n", {1: ["x1"], 2: ["x2"], 3: ["x3"], 4: ["x4"]})


def test_figures_known_answer():
    ratios, worst, bias_error = sink_ratio.figures({1: 200.025, 2: 201.025, 3: 200.025, 4: 199.025}, 38.1)
    assert ratios[2] == pytest.approx(1.004999, abs=1e-6)
    assert worst == pytest.approx(0.49994, abs=1e-4)
    assert bias_error == pytest.approx(0.0, abs=1e-9)


def test_figures_worst_keeps_its_sign_in_both_orders():
    _, low_first = sink_ratio.figures({1: 200.0, 2: 198.4, 3: 201.0, 4: 200.0}, 38.1)[:2]
    _, low_last = sink_ratio.figures({1: 200.0, 2: 201.0, 3: 200.0, 4: 198.4}, 38.1)[:2]
    assert low_first == pytest.approx(-0.8)
    assert low_last == pytest.approx(-0.8)


def test_bias_error_sign_and_scale():
    assert sink_ratio.figures({1: 200.025, 2: 1, 3: 1, 4: 1}, 19.05)[2] == pytest.approx(100.0)
    assert sink_ratio.figures({1: 100.0125, 2: 1, 3: 1, 4: 1}, 38.1)[2] == pytest.approx(-50.0)


def test_figures_refuse_a_dead_unit():
    with pytest.raises(MeasureError):
        sink_ratio.figures({1: 0.0, 2: 200.0, 3: 200.0, 4: 200.0}, 38.1)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(MeasureError, match="sink_ratio.sp"):
        sink_ratio.run(str(tmp_path), "h", write(tmp_path, SCHEMATIC), str(tmp_path), "/nokit")
