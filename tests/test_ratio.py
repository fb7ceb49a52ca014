import pytest

from lambent_idac import ratio
from lambent_idac.measure import MeasureError

SCHEMATIC = """* mirror_core as xschem writes it
.subckt mirror_core vdd vss na iout vcp vc rh nr nro
XM1_r0c1 x1 g1 vdd vdd sg13_hv_pmos w=20u l=0.5u ng=2 m=1
XM2A_r0c2 x2a na vdd vdd sg13_hv_pmos w=20u l=0.5u ng=2 m=1
XM1_r0c11 x1 g1 vdd vdd sg13_hv_pmos w=20u l=0.5u ng=2 m=1
XM3 na vcp x1 vdd sg13_hv_pmos w=80u l=0.5u ng=8 m=1
XMT g1 vc na na sg13_hv_pmos w=16u l=0.5u ng=2 m=1
XMRO nro nro nr nr sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMSP cgh rh vcp vss sg13_hv_nmos w=4u l=0.6u ng=1 m=1
.ends
"""

# renumbered devices, terminals swapped, a continuation line, as an extraction gives them
EXTRACTED = """.subckt mirror_core vdd vss na iout vcp vc rh nr nro
X0 vdd g1 x1 vdd sg13_hv_pmos w=10u l=0.5u
X1 x1 g1 vdd vdd
+ sg13_hv_pmos w=10u l=0.5u
X2 na vc g1 na sg13_hv_pmos w=8u l=0.5u
X3 g1 vc na na sg13_hv_pmos w=8u l=0.5u
X4 x2a na vdd vdd sg13_hv_pmos w=10u l=0.5u
C0 g1 vss 1f
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return str(path)


def test_schematic_devices(tmp_path):
    diode, triode = ratio.mirror_devices(write(tmp_path, SCHEMATIC))
    assert diode == ["xm1_r0c1", "xm1_r0c11"]
    assert triode == ["xmt"]


def test_extracted_devices(tmp_path):
    diode, triode = ratio.mirror_devices(write(tmp_path, EXTRACTED))
    assert diode == ["x0", "x1"]
    assert triode == ["x2", "x3"]


def test_probe_sum_names_every_device():
    text = ratio.probe_sum(["x0", "x1"], "gm")
    assert text == "@n.xdut.xcore.xmir.x0.nsg13_hv_pmos[gm] + @n.xdut.xcore.xmir.x1.nsg13_hv_pmos[gm]"


def test_missing_triode_fails(tmp_path):
    with pytest.raises(MeasureError, match="MT"):
        ratio.mirror_devices(write(tmp_path, SCHEMATIC.replace("XMT g1 vc na", "XMT g1 vcp na")))


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(MeasureError, match="mirror_core"):
        ratio.mirror_devices(write(tmp_path, SCHEMATIC.replace("mirror_core", "mirror")))


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        ratio.mirror_devices(write(tmp_path, SCHEMATIC.replace(".ends", "")))


def test_read_figures():
    log = "gm1_ms = 1.93\nnoise\ngmt_ms = 0.7666\nr_ratio = 2.5199\n"
    figures = ratio.read_figures(log, ("gm1_ms", "gmt_ms", "r_ratio"))
    assert figures == {"gm1_ms": 1.93, "gmt_ms": 0.7666, "r_ratio": 2.5199}
    assert figures["gm1_ms"] / figures["gmt_ms"] == pytest.approx(figures["r_ratio"], rel=1e-3)


@pytest.mark.parametrize("log", ["gm1_ms = 1.93\n", "r_ratio = 2.5\nr_ratio = 2.6\n", "r_ratio = nan\n",
                                 "r_ratio = abc\n"])
def test_read_figures_fails(log):
    with pytest.raises(MeasureError):
        ratio.read_figures(log, ("r_ratio",))
