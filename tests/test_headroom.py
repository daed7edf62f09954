import pytest

import alkid_measure as measure
import headroom

SCHEMATIC = """.subckt alkid_squarer VDD VSS VBN VBP PD PDB SETTLE VG VGN VGP INT
XMP1O INT D1 VDDM VDD sg13_lv_pmos w=1u l=1u
.ends alkid_squarer
"""

# Extracted devices are renumbered; drain and source may come in either order.
EXTRACTED = """.subckt alkid_core VDD VSS INT HOLD
X12 xsq_vddm xsq_d1 int vdd sg13_lv_pmos w=1u l=1u
X13 int xsq_d1 xsq_vddm vdd sg13_lv_pmos w=1u l=1u
X40 vss xsq_d3r int vss sg13_lv_nmos w=0.6u l=16u
X41 xsq_d3r xsq_d3r vss vss sg13_lv_nmos w=0.6u l=16u
X50 int xsq_d1 vss vss sg13_lv_nmos w=1u l=1u
.ends alkid_core
"""


def test_schematic_devices_by_name():
    found = headroom.squarer_outputs(SCHEMATIC)
    assert found == {"xmp1o": [("xcore.xsq.xmp1o", "pmos")], "xmn3ro": [("xcore.xsq.xmn3ro", "nmos")]}


def test_extracted_devices_by_terminals_in_both_orders():
    found = headroom.squarer_outputs(EXTRACTED)
    assert found["xmp1o"] == [("xcore.x12", "pmos"), ("xcore.x13", "pmos")]
    # the diode X41 and the NMOS X50 on D1 are not the replica's sink
    assert found["xmn3ro"] == [("xcore.x40", "nmos")]


@pytest.mark.parametrize("text", ["", ".subckt alkid_core VDD VSS\n.ends\n", EXTRACTED.replace("xsq_d3r int", "xsq_d3r nx")])
def test_missing_devices_refused(text):
    with pytest.raises(measure.MeasureError):
        headroom.squarer_outputs(text)


def test_dac_outputs_follow_the_code():
    assert headroom.dac_outputs(0) == {}
    code15 = headroom.dac_outputs(15)
    assert [len(code15[f"dac_bit{bit}"]) for bit in range(4)] == [1, 2, 4, 8]
    assert code15["xmro"] == [("xdac.xmro", "pmos")]
    assert set(headroom.dac_outputs(5)) == {"dac_bit0", "dac_bit2", "xmro"}


def test_least_margin_in_both_orders():
    records = [{"device": "xmp1o_0", "margin_v": "0.021"}, {"device": "dac_bit3_7", "margin_v": "-2.5e-3"}]
    assert headroom.least_margin(records) == (-2.5e-3, "dac_bit3_7")
    assert headroom.least_margin(records[::-1]) == (-2.5e-3, "dac_bit3_7")


@pytest.mark.parametrize("records", [[], [{"device": "xmp1o_0", "margin_v": "nan"}], [{"device": "xmp1o_0", "margin_v": "high"}]])
def test_least_margin_refuses_bad_input(records):
    with pytest.raises((measure.MeasureError, ValueError)):
        headroom.least_margin(records)
