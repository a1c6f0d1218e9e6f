# ----------------------------------------------------------------------------
# test_flatten.py : flat netlist of the drawn core
# ----------------------------------------------------------------------------

import pytest

from canmatch import flatten

LEAF = """
.subckt inv a y vdd vss
*.PININFO a:I y:O
XMP y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMN y a vss vss sg13_lv_nmos w=0.15u
+ l=0.13u
.ends
"""

TOP = """
.subckt pair in out vdd vss
x1 in mid vdd vss inv
x2 mid out vdd vss inv
.ends pair
"""


def test_inner_nets_take_the_extracted_names():
    lines = flatten.flatten("pair", [TOP, LEAF])
    assert lines[0] == ".subckt pair in out vdd vss"
    assert lines[-1] == ".ends pair"
    assert "xx1_mp mid in vdd vdd sg13_lv_pmos w=0.3u l=0.13u" in lines
    assert "xx2_mn out mid vss vss sg13_lv_nmos w=0.15u l=0.13u" in lines
    assert len(lines) == 6


def test_nested_levels_join_their_prefixes():
    middle = """
.subckt wrap a b vdd vss
xp a b vdd vss pair
.ends
"""
    lines = flatten.flatten("wrap", [middle, TOP, LEAF])
    assert "xxp_x1_mp xp_mid a vdd vdd sg13_lv_pmos w=0.3u l=0.13u" in lines


def test_port_count_must_match():
    bad = TOP.replace("x2 mid out vdd vss inv", "x2 mid out vdd inv")
    with pytest.raises(flatten.NetlistError, match="3 nodes for 4 ports"):
        flatten.flatten("pair", [bad, LEAF])


def test_unclosed_subcircuit_fails():
    with pytest.raises(flatten.NetlistError, match="no .ends"):
        flatten.flatten("pair", [TOP, LEAF.replace(".ends", "")])


def test_missing_top_fails():
    with pytest.raises(flatten.NetlistError, match="no subcircuit core"):
        flatten.flatten("core", [TOP, LEAF])


def test_plain_elements_cannot_be_flattened():
    with pytest.raises(flatten.NetlistError, match="only subcircuit instances"):
        flatten.flatten("pair", [TOP.replace("x2 mid", "c2 mid out 1f\nx2 mid"), LEAF])
