import pytest

from lambent_idac import ibias_ratio
from lambent_idac.measure import MeasureError

SCHEMATIC = """* ibias as xschem writes it, shortened
.subckt ibias vdd vss iref vbn vcn vcp vbs vcs
XRref iref vbn vss rppd w=1e-6 l=38e-6 m=1 b=0
XMcnc vcn vcn ncn vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XMnr_c1 vcp vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 m=1
XMnv_c2 nv vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 m=1
XMnp_c3 np vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 m=1
XMnq_c4 nq vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 m=1
XMnr_c5 vcp vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 m=1
XMnpc vbp vcn np vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XMnvc pv vcn nv vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XMpa1_c1 pa1 vbp vdd vdd sg13_hv_pmos w=16u l=4u ng=1 m=1
XMpa0_c2 pa0 vbp vdd vdd sg13_hv_pmos w=8u l=4u ng=1 m=1
XMpa2_c3 pa2 vbp vdd vdd sg13_hv_pmos w=16u l=4u ng=1 m=1
XMpc1 vbs vcq pa1 vdd sg13_hv_pmos w=96u l=1u ng=1 m=1
XMpv pv pv vdd vdd sg13_hv_pmos w=8u l=4u ng=1 m=1
XMpv2 vcn pv vdd vdd sg13_hv_pmos w=8u l=4u ng=1 m=1
XCvcp0 vcp vdd cap_cmim w=60.75e-6 l=81e-6 m=1
.ends
"""

# renumbered fingers, terminals swapped, a continuation line and dummies, as an extraction gives them
EXTRACTED = """.subckt ibias vdd vss iref vbn vcn vcp vbs vcs
X0 vss vbn vcp vss sg13_hv_nmos w=2u l=10u
X1 nv vbn vss vss
+ sg13_hv_nmos w=2u l=10u
X2 vss vss vss vss sg13_hv_nmos w=2u l=10u
X3 vss vbn np vss sg13_hv_nmos w=2u l=10u
X4 nq vbn vss vss sg13_hv_nmos w=2u l=10u
X5 vcp vbn vss vss sg13_hv_nmos w=2u l=10u
X6 vdd vbp pa1 vdd sg13_hv_pmos w=16u l=4u
X7 pa0 vbp vdd vdd sg13_hv_pmos w=8u l=4u
X8 vdd vdd vdd vdd sg13_hv_pmos w=16u l=4u
X9 pa2 vbp vdd vdd sg13_hv_pmos w=16u l=4u
X10 vcn pv vdd vdd sg13_hv_pmos w=8u l=4u
X11 pv pv vdd vdd sg13_hv_pmos w=8u l=4u
X12 vcp vdd cap_cmim l=81u w=60.75u
X13 pv vcn nv vss sg13_hv_nmos w=2u l=1u
C0 vcp vss 1f
.ends
"""

TEMPLATE = """* title
vgnd vss 0 0
xdut vdd vss iref vbn vcn vcp vbs vcs ibias
.control
set num_threads=1
op
.endc
.end
"""

NOMINAL = {"reference": 3.175, "master_feed": 3.175, "vcn_feed": 3.175, "vcq_feed": 3.175, "vcp_feed": 38.1,
           "master": 3.175, "vbs_copy": 38.1, "vcs_copy": 38.1, "vcn_diode": 3.2, "vcn_copy": 3.2}


def write(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return str(path)


def test_schematic_fingers(tmp_path):
    fingers, ports = ibias_ratio.group_fingers(write(tmp_path, SCHEMATIC))
    assert fingers["vcp_feed"] == ["xmnr_c1", "xmnr_c5"]
    assert fingers["vcn_feed"] == ["xmnv_c2"]
    assert fingers["master_feed"] == ["xmnp_c3"]
    assert fingers["master"] == ["xmpa0_c2"]
    assert fingers["vcn_diode"] == ["xmpv"]
    assert fingers["vcn_copy"] == ["xmpv2"]
    assert ports == ["vdd", "vss", "iref", "vbn", "vcn", "vcp", "vbs", "vcs"]


def test_extracted_fingers_leave_dummies_and_cascodes_out(tmp_path):
    fingers, _ = ibias_ratio.group_fingers(write(tmp_path, EXTRACTED))
    assert fingers == {"master_feed": ["x3"], "vcn_feed": ["x1"], "vcq_feed": ["x4"], "vcp_feed": ["x0", "x5"],
                       "master": ["x7"], "vbs_copy": ["x6"], "vcs_copy": ["x9"], "vcn_diode": ["x11"],
                       "vcn_copy": ["x10"]}


def test_every_copy_has_a_master():
    for copy, master, units in ibias_ratio.COPIES:
        assert copy in ibias_ratio.GROUPS
        assert master == ibias_ratio.REFERENCE or master in ibias_ratio.GROUPS
        assert units >= 1


def test_missing_copy_fails(tmp_path):
    with pytest.raises(MeasureError, match="vcs_copy"):
        ibias_ratio.group_fingers(write(tmp_path, EXTRACTED.replace("X9 pa2 vbp", "X9 pa2 vcq")))


def test_missing_master_fails(tmp_path):
    with pytest.raises(MeasureError, match="vcn_diode"):
        ibias_ratio.group_fingers(write(tmp_path, EXTRACTED.replace("X11 pv pv vdd", "X11 pv vcn vdd")))


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(MeasureError, match="ibias"):
        ibias_ratio.group_fingers(write(tmp_path, EXTRACTED.replace("subckt ibias", "subckt ibais")))


def test_deck_prints_every_group_after_the_operating_point(tmp_path):
    fingers, _ = ibias_ratio.group_fingers(write(tmp_path, EXTRACTED))
    text = ibias_ratio.deck(TEMPLATE, "header.spice", "cells.spice", fingers).splitlines()
    assert text[:3] == ["* title", ".include header.spice", ".include cells.spice"]
    assert "let current_reference_ua = abs(@n.xdiode.nsg13_hv_nmos[ids]) * 1e6" in text
    assert "let current_vcp_feed_ua = (abs(@n.xdut.x0.nsg13_hv_nmos[ids]) + abs(@n.xdut.x5.nsg13_hv_nmos[ids]))" \
        " * 1e6" in text
    assert "let current_vcn_diode_ua = (abs(@n.xdut.x11.nsg13_hv_pmos[ids])) * 1e6" in text
    # one operating point, read after it is solved
    assert text.count("op") == 1
    assert text.index("op") < text.index('echo "current_reference_ua = $&current_reference_ua"')
    assert text.index('echo "current_vcn_copy_ua = $&current_vcn_copy_ua"') < text.index(".endc")


def test_deck_needs_one_op_in_control():
    fingers = {group: ["x1"] for group in ibias_ratio.GROUPS}
    with pytest.raises(MeasureError, match="op"):
        ibias_ratio.deck(TEMPLATE.replace("op\n", ""), "h", "n", fingers)


def test_figures_at_nominal_are_zero():
    errors, worst = ibias_ratio.figures(NOMINAL)
    assert set(errors) == {copy for copy, _, _ in ibias_ratio.COPIES}
    assert all(value == pytest.approx(0.0, abs=1e-12) for value in errors.values())
    assert worst == pytest.approx(0.0, abs=1e-12)


def test_figures_scale_by_the_master_units():
    currents = dict(NOMINAL, vcp_feed=38.1 * 1.01)
    errors, worst = ibias_ratio.figures(currents)
    assert errors["vcp_feed"] == pytest.approx(1.0)
    assert worst == pytest.approx(1.0)


def test_figures_follow_the_master():
    # a master feed 1 % high moves its copies' nominals with it
    currents = dict(NOMINAL, master_feed=3.175 * 1.01)
    errors, _ = ibias_ratio.figures(currents)
    assert errors["master_feed"] == pytest.approx(1.0)
    assert errors["vcn_feed"] == pytest.approx(100.0 * (1 / 1.01 - 1))
    assert errors["vcp_feed"] == pytest.approx(100.0 * (1 / 1.01 - 1))
    assert errors["vbs_copy"] == pytest.approx(0.0, abs=1e-12)


def test_figures_worst_keeps_its_sign():
    currents = dict(NOMINAL, vbs_copy=38.1 * 0.992, vcn_copy=3.2 * 1.005)
    _, worst = ibias_ratio.figures(currents)
    assert worst == pytest.approx(-0.8)


def test_figures_refuse_a_dead_master():
    currents = dict(NOMINAL, master=0.0)
    with pytest.raises(MeasureError, match="master"):
        ibias_ratio.figures(currents)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(MeasureError, match="ibias_ratio.sp"):
        ibias_ratio.run(str(tmp_path), "h", write(tmp_path, SCHEMATIC), str(tmp_path), "/nokit")
