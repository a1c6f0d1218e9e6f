# ----------------------------------------------------------------------------
# test_area.py : macro area estimate
# ----------------------------------------------------------------------------

import pytest

from canmatch import area, flatten

LAYOUT_LOG = "Writing cells\nml_core: 20.000 x 4.000 um, sense amplifier 10.000 um, cell 2.500 um\n"

LEF = """
MACRO sg13g2_buf_1
  SIZE 2.88 BY 3.78 ;
END sg13g2_buf_1
"""

# a sense amplifier of 4 devices and 2 um2 of gate in 10 x 4 um
SENSE = """
.subckt ml_sense a y vdd vss
XM1 y a vdd vdd sg13_lv_pmos w=1u l=1u
XM2 y a vss vss sg13_lv_nmos w=2u l=0.5u
XM3 y a vss vss sg13_lv_nmos w=0.1u l=0.1u m=2
.ends
"""


def block(name, body):
    return f".subckt {name} a vdd vss\n{body}\n.ends\n"


def library(extra=""):
    texts = [SENSE]
    for name in area.PERIPHERY:
        texts.append(block(name, "XN a a vss vss sg13_lv_nmos w=0.2u l=0.13u"))
    top = "\n".join(f"x{name} a vdd vss {name}" for name in area.PERIPHERY)
    texts.append(block("canmatch_analog", top + extra))
    found = {}
    for text in texts:
        found.update(flatten.subcircuits(text))
    return found


def test_lengths_in_um_nm_and_metres():
    assert area.micrometres("0.4u") == pytest.approx(0.4)
    assert area.micrometres("130n") == pytest.approx(0.13)
    assert area.micrometres("46e-6") == pytest.approx(46.0)
    with pytest.raises(area.AreaError):
        area.micrometres("0.4mm")


def test_layout_line_is_read_and_needed():
    assert area.layout_figures(LAYOUT_LOG) == (20.0, 4.0, 10.0, 2.5)
    with pytest.raises(area.AreaError, match="no ml_core line"):
        area.layout_figures("ml_core drawn\n")


def test_kit_cell_size():
    assert area.kit_cell_areas(LEF) == {"sg13g2_buf_1": pytest.approx(2.88 * 3.78)}
    with pytest.raises(area.AreaError):
        area.kit_cell_areas("MACRO x\nEND x\n")


def test_sense_amplifier_sets_the_scale():
    found = library()
    kit = area.kit_cell_areas(LEF)
    result = area.estimate(found, kit, area.layout_figures(LAYOUT_LOG), 100.0)
    assert result["per_device"] == pytest.approx(40.0 / 4)
    assert result["per_gate"] == pytest.approx(40.0 / 2.02)
    # 17 rows of 4 um; the replica row's core and 16 cells of 2.5 um
    assert result["array"]["width"] == pytest.approx(60.0)
    assert result["array"]["height"] == pytest.approx(68.0)
    # each periphery block has one small device, counted at 10 um2
    assert result["total"] == pytest.approx(60.0 * 68.0 + 10.0 * len(area.PERIPHERY) + 100.0)


def test_large_devices_count_by_gate_area():
    found = library()
    found["sl_driver"] = (["a", "vdd", "vss"], [["XP", "a", "a", "vdd", "vdd", "sg13_lv_pmos", "w=4u", "l=1u"]])
    kit = area.kit_cell_areas(LEF)
    result = dict((name, value) for name, _, value in
                  area.estimate(found, kit, area.layout_figures(LAYOUT_LOG), 0.0)["blocks"])
    assert result["sl_driver"] == pytest.approx(4.0 * 40.0 / 2.02)
    assert result["laen_buffer"] == pytest.approx(10.0)


def test_missing_block_fails():
    found = library()
    found["canmatch_analog"] = (["a", "vdd", "vss"], [])
    with pytest.raises(area.AreaError, match="has no search_ctrl"):
        area.estimate(found, {}, area.layout_figures(LAYOUT_LOG), 0.0)
