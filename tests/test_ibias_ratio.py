import pytest

from lambent_idac import ibias_ratio
from lambent_idac.measure import MeasureError

SCHEMATIC = """* ibias as xschem writes it, shortened
.subckt ibias vdd vss iref vbn vcn vcp vbs vcs
XRref iref vbn vss rppd w=1e-6 l=38e-6 m=1 b=0
XMcnc vcn vcn ncn vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XMnr_c1 vcp vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 m=1
XMnv_c2 pv vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 m=1
XMnp_c3 np vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 m=1
XMnq_c4 nq vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 m=1
XMnr_c5 vcp vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 m=1
XMnpc vbp vcn np vss sg13_hv_nmos w=2u l=1u ng=1 m=1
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
X1 pv vbn vss vss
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

NOMINAL = {"vcn_feed": 3.2, "master_feed": 3.175, "vcq_feed": 3.175, "vcp_feed": 38.3, "master": 3.175,
           "vbs_copy": 38.1, "vcs_copy": 38.1, "vcn_copy": 3.2}
COUNTS = {"vcp_feed": 12, "vbs_copy": 12, "vcs_copy": 12}


def units_for(currents):
    return {copy: value / COUNTS.get(copy, 1) for copy, value in currents.items()}


def write(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return str(path)


def test_schematic_fingers(tmp_path):
    fingers, ports = ibias_ratio.copy_fingers(write(tmp_path, SCHEMATIC))
    assert fingers["vcp_feed"] == ["xmnr_c1", "xmnr_c5"]
    assert fingers["master_feed"] == ["xmnp_c3"]
    assert fingers["master"] == ["xmpa0_c2"]
    assert fingers["vcn_copy"] == ["xmpv2"]
    assert ports == ["vdd", "vss", "iref", "vbn", "vcn", "vcp", "vbs", "vcs"]


def test_extracted_fingers_leave_dummies_and_diodes_out(tmp_path):
    fingers, _ = ibias_ratio.copy_fingers(write(tmp_path, EXTRACTED))
    assert fingers == {"vcn_feed": ["x1"], "master_feed": ["x3"], "vcq_feed": ["x4"], "vcp_feed": ["x0", "x5"],
                       "master": ["x7"], "vbs_copy": ["x6"], "vcs_copy": ["x9"], "vcn_copy": ["x10"]}


def test_missing_copy_fails(tmp_path):
    with pytest.raises(MeasureError, match="vcs_copy"):
        ibias_ratio.copy_fingers(write(tmp_path, EXTRACTED.replace("X9 pa2 vbp", "X9 pa2 vcq")))


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(MeasureError, match="ibias"):
        ibias_ratio.copy_fingers(write(tmp_path, EXTRACTED.replace("subckt ibias", "subckt ibais")))


def test_deck_reaches_inner_nets_through_the_instance(tmp_path):
    fingers, ports = ibias_ratio.copy_fingers(write(tmp_path, EXTRACTED))
    text = ibias_ratio.deck(TEMPLATE, "header.spice", "cells.spice", fingers, ports).splitlines()
    assert text[:3] == ["* title", ".include header.spice", ".include cells.spice"]
    assert "let level_d_vcn_feed = v(xdut.pv)" in text
    assert "let level_d_vcp_feed = v(vcp)" in text
    assert "let level_s_master = v(vdd)" in text
    assert "xunit_vbs_copy d_vbs_copy g_vbs_copy s_vbs_copy s_vbs_copy sg13_hv_pmos w=8u l=4u ng=1 m=1" in text
    assert "let copy_vcp_feed_ua = (abs(@n.xdut.x0.nsg13_hv_nmos[ids]) + abs(@n.xdut.x5.nsg13_hv_nmos[ids])) * 1e6" \
        in text
    # the units stand before the control block, the second operating point after the first
    assert text.index("vg_master g_master 0 0") < text.index(".control")
    first = text.index("op")
    assert text.index("op", first + 1) < text.index('echo "copy_vcn_copy_ua = $&copy_vcn_copy_ua"')


def test_deck_needs_one_op_in_control():
    fingers = {copy[0]: ["x1"] for copy in ibias_ratio.COPIES}
    with pytest.raises(MeasureError, match="op"):
        ibias_ratio.deck(TEMPLATE.replace("op\n", ""), "h", "n", fingers, [])


def test_figures_at_nominal_are_zero():
    errors, worst = ibias_ratio.figures(NOMINAL, units_for(NOMINAL))
    assert all(value == pytest.approx(0.0, abs=1e-12) for value in errors.values())
    assert worst == pytest.approx(0.0, abs=1e-12)


def test_figures_scale_by_the_unit_count():
    currents = dict(NOMINAL, vcp_feed=38.3 * 1.01)
    errors, worst = ibias_ratio.figures(currents, units_for(NOMINAL))
    assert errors["vcp_feed"] == pytest.approx(1.0)
    assert worst == pytest.approx(1.0)


def test_figures_worst_keeps_its_sign():
    currents = dict(NOMINAL, vbs_copy=38.1 * 0.992, master_feed=3.175 * 1.005)
    _, worst = ibias_ratio.figures(currents, units_for(NOMINAL))
    assert worst == pytest.approx(-0.8)


def test_figures_refuse_a_dead_unit():
    units = dict(units_for(NOMINAL), master=0.0)
    with pytest.raises(MeasureError, match="master"):
        ibias_ratio.figures(NOMINAL, units)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(MeasureError, match="ibias_ratio.sp"):
        ibias_ratio.run(str(tmp_path), "h", write(tmp_path, SCHEMATIC), str(tmp_path), "/nokit")
