# ============================================================================
# test_merge_fingers.py    Known-answer tests of the finger merge
# ============================================================================
import os
import tempfile

import pytest

from layout.merge_fingers import MergeError, merge, schematic_devices

SCHEMATIC = """
.subckt top a b g bias vss
xstage a b g bias vss stage
.ends top

.subckt stage d s g bias vss
XM1 d g s vss sg13_lv_nmos w=15u l=0.13u ng=3 ad=2p as=3p pd=10u ps=12u
XU1 s bias vss vss sg13_lv_nmos w=4u l=0.5u ng=1
XU2 s bias vss vss sg13_lv_nmos w=4u l=0.5u ng=1
XR1 d vss rppd w=1u l=2u b=0
.ends stage
"""

# Three fingers of XM1, the middle one with drain and source exchanged, two
# separate units and a wiring capacitor
EXTRACTED = """* top, extracted
.subckt top a b g bias vss
C0 a b 5f
X1 a g b vss sg13_lv_nmos ad=0.5p pd=3u as=1p ps=4u w=5u l=0.13u pre_layout=0
X2 b g a vss sg13_lv_nmos ad=1p pd=4u as=0.6p ps=3.2u w=5u l=0.13u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=0.7p pd=3.4u as=1p ps=4u w=5u l=0.13u pre_layout=0
X4 b bias vss vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X5 b bias vss vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X6 a vss rppd w=1u l=2u b=0
.ends
"""


def schematic_from_text(text):
    handle, path = tempfile.mkstemp(suffix=".spice")
    with os.fdopen(handle, "w") as out:
        out.write(text)
    try:
        return schematic_devices(path, "top")
    finally:
        os.remove(path)


def devices():
    return schematic_from_text(SCHEMATIC)


def mos_lines(text):
    return [line for line in text.splitlines() if "sg13_lv_nmos" in line]


def field(line, name):
    for item in line.split():
        if item.startswith(name + "="):
            return item.split("=", 1)[1]
    return None


def test_fingers_merge_into_one_device():
    text = merge(EXTRACTED, devices())
    merged = [line for line in mos_lines(text) if "ng=3" in line]
    assert len(merged) == 1
    nodes = merged[0].split()[1:5]
    assert nodes == ["a", "g", "b", "vss"]
    assert field(merged[0], "w") == "15u"
    # drain areas: 0.5 + 0.6 (the flipped finger's source) + 0.7
    assert field(merged[0], "ad") == "1.8p"
    assert field(merged[0], "as") == "3p"
    assert field(merged[0], "pd") == "9.6u"
    assert field(merged[0], "ps") == "12u"
    # signoff writes 0, and the sign-off netlist keeps the kit's estimate
    assert field(merged[0], "pre_layout") == "1"


def test_units_and_wiring_are_kept():
    text = merge(EXTRACTED, devices())
    units = [line for line in mos_lines(text) if "l=0.5u" in line]
    assert len(units) == 2
    assert all(field(line, "ng") is None for line in units)
    assert [field(line, "pre_layout") for line in units] == ["1", "1"]
    assert "C0 a b 5f" in text
    assert "X6 a vss rppd" in text
    assert text.splitlines()[0] == ".param core_wires = 0"
    assert text.rstrip().endswith(".ends")


def test_finger_count_must_agree():
    short = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("X3"))
    with pytest.raises(MergeError):
        merge(short, devices())


def test_missing_device_fails():
    bare = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith(("X1", "X2", "X3")))
    with pytest.raises(MergeError):
        merge(bare, devices())


def test_garbled_input_fails():
    with pytest.raises(MergeError):
        merge(EXTRACTED.replace("w=5u", "w=five", 1), devices())
    with pytest.raises(MergeError):
        merge(EXTRACTED.replace(".ends", ""), devices())
    with pytest.raises(MergeError):
        schematic_from_text("* nothing here\n")


def test_every_mos_gets_pre_layout_once():
    bare = EXTRACTED.replace(" pre_layout=0", "", 2)
    for text in (merge(EXTRACTED, devices()), merge(bare, devices())):
        lines = mos_lines(text)
        assert len(lines) == 3
        assert all(line.count("pre_layout=") == 1 for line in lines)
        assert all(field(line, "pre_layout") == "1" for line in lines)
