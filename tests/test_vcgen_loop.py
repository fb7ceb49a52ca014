import pytest

from lambent_idac import vcgen_loop
from lambent_idac.measure import MeasureError

SCHEMATIC = """* vcgen as xschem writes it
.subckt vcgen vdd vss vbn vcn nr nro vc vfb rl rlb
XMN3_c5 s3 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 m=1
XMSA nro ga s3 vss sg13_hv_nmos w=8u l=1u ng=1 m=1
XMSB nr gb s3 vss sg13_hv_nmos w=8u l=1u ng=1 m=1
XMC1 nr vcn a1 vss sg13_hv_nmos w=4u l=1u ng=1 m=1
XMIA ga gb vcn vcn sg13_hv_pmos w=1u l=2u ng=1 m=1
XCV vc vss cap_cmim w=36e-6 l=36e-6 m=1
.ends
"""

# renumbered devices with their terminals swapped and a continuation line, as an extraction gives them
EXTRACTED = """.subckt vcgen vdd vss vbn vcn nr nro vc vfb rl rlb
X8 vss vbn s3 vss sg13_hv_nmos w=2u l=10u
X13 s3 a_1_2# nro vss sg13_hv_nmos w=8u l=1u
X26 nr a_3_4# s3 vss
+ sg13_hv_nmos w=8u l=1u
X27 s3 a_3_4# nr vss sg13_hv_nmos w=8u l=1u
X30 nr vcn a1 vss sg13_hv_nmos w=4u l=1u
X10 vc vss cap_cmim l=36u w=36u
.ends
"""

TEMPLATE = """* lambent-idac vcloop
.include spice/idac6.spice
.include benches/fixture.inc
.control
let steer_a = @n.xdut.xcore.xvcg.xmsa.nsg13_hv_nmos[ids]
let steer_b = @n.xdut.xcore.xvcg.xmsb.nsg13_hv_nmos[ids]
.endc
.end
"""


def write(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return str(path)


def test_schematic_pair(tmp_path):
    assert vcgen_loop.steering_pair(write(tmp_path, SCHEMATIC)) == (["xmsa"], ["xmsb"])


def test_extracted_pair(tmp_path):
    assert vcgen_loop.steering_pair(write(tmp_path, EXTRACTED)) == (["x13"], ["x26", "x27"])


def test_missing_side(tmp_path):
    text = SCHEMATIC.replace("XMSB nr gb s3", "XMSB nr gb a3")
    with pytest.raises(MeasureError, match="MSB"):
        vcgen_loop.steering_pair(write(tmp_path, text))


def test_deck_probes_and_paths():
    text = vcgen_loop.deck(TEMPLATE, "/h/header.spice", "/n/cells.spice", "/root", ["x13"], ["x26", "x27"], 0)
    lines = text.splitlines()
    assert lines[-2:] == [".param high_range=0", ".end"]
    assert lines[:3] == ["* lambent-idac vcloop", ".include /h/header.spice", ".include /n/cells.spice"]
    assert ".include /root/spice/idac6.spice" in lines
    assert ".include /root/benches/fixture.inc" in lines
    assert "let steer_a = (@n.xdut.xcore.xvcg.x13.nsg13_hv_nmos[ids])" in lines
    assert ("let steer_b = (@n.xdut.xcore.xvcg.x26.nsg13_hv_nmos[ids] + "
            "@n.xdut.xcore.xvcg.x27.nsg13_hv_nmos[ids])") in lines


def test_deck_without_probe():
    with pytest.raises(MeasureError, match="xmsb"):
        vcgen_loop.deck(TEMPLATE.replace("xmsb", "xmsc"), "h", "n", "/root", ["x13"], ["x26"], 1)
