import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import merge_fingers  # noqa: E402

SIZES = ".param pair_w=8u pair_l=1.00u pair_ng=4 unit_w=2u unit_l=2u\n"
BLOCK = """.subckt block vdd vss a b g
Xpair a g tail vss sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng}
Xunit_1 b g vss vss sg13_lv_nmos w={unit_w} l={unit_l}
Xunit_2 b g vss vss sg13_lv_nmos w={unit_w} l={unit_l}
.ends block
"""
CORE = """.include sizes.spice
.include block.sp
.subckt core vdd vss a b g
xblock vdd vss a b g block
.ends core
"""
EXTRACTED = """* core, extracted by Magic
.subckt core vdd vss a b g
X0 a g xblock_tail vss sg13_lv_nmos ad=1p pd=5u as=2p ps=6u w=2u l=1u pre_layout=0
X1 xblock_tail g a vss sg13_lv_nmos ad=2p pd=6u as=1p ps=5u w=2u l=1u pre_layout=0
X2 a g xblock_tail vss sg13_lv_nmos ad=1p pd=5u as=2p ps=6u w=2u l=1u pre_layout=0
X3 a g xblock_tail vss
+ sg13_lv_nmos ad=1p pd=5u as=2p ps=6u w=2u l=1u pre_layout=0
X4 b g vss vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=2u pre_layout=0
X5 vss g b vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=2u pre_layout=0
X6 vss vss vss vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=2u pre_layout=0
X7 vss vss vss vss npn13G2 nx=1
Cw0 a g 1.5e-15
.ends core
"""


def design(tmp_path, block=BLOCK):
    (tmp_path / "sizes.spice").write_text(SIZES)
    (tmp_path / "block.sp").write_text(block)
    (tmp_path / "core.sp").write_text(CORE)
    return merge_fingers.read_subcircuits(tmp_path, "core.sp"), merge_fingers.read_sizes(tmp_path / "sizes.spice")


def merged_devices(merged):
    return sorted((line.split()[1:5], dict(word.split("=") for word in line.split()[6:])) for line in merged)


def test_fingers_join_into_the_schematic_devices(tmp_path):
    subcircuits, sizes = design(tmp_path)
    kept, merged, dropped = merge_fingers.merge(EXTRACTED, subcircuits, sizes, "core")
    assert dropped == 2
    assert "Cw0 a g 1.5e-15" in kept
    devices = merged_devices(merged)
    pair = [params for terminals, params in devices if terminals[0] == "a"]
    units = [params for terminals, params in devices if "b" in terminals]
    assert len(pair) == 1 and len(units) == 2
    assert pair[0]["ng"] == "4" and float(pair[0]["w"]) == pytest.approx(8e-6)
    # the reversed finger adds its source side to the drain side of the first
    assert float(pair[0]["ad"]) == pytest.approx(4e-12) and float(pair[0]["as"]) == pytest.approx(8e-12)
    assert all(params["ng"] == "1" and float(params["w"]) == pytest.approx(2e-6) for params in units)
    assert all(params["pre_layout"] == "0" for _, params in devices)


def test_a_device_that_the_schematic_lacks_fails(tmp_path):
    subcircuits, sizes = design(tmp_path, BLOCK.replace("Xunit_2 b g vss vss", "Xunit_2 b a vss vss"))
    extracted = EXTRACTED.replace("X5 vss g b vss", "X5 vss vdd b vss")
    with pytest.raises(merge_fingers.MergeError, match="lacks"):
        merge_fingers.merge(extracted, subcircuits, sizes, "core")


def test_fingers_that_do_not_split_fail(tmp_path):
    subcircuits, sizes = design(tmp_path)
    extracted = EXTRACTED.replace("X5 vss g b vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=2u pre_layout=0\n", "")
    with pytest.raises(merge_fingers.MergeError, match="do not split"):
        merge_fingers.merge(extracted, subcircuits, sizes, "core")


def test_a_garbled_number_fails(tmp_path):
    subcircuits, sizes = design(tmp_path)
    with pytest.raises(merge_fingers.MergeError, match="cannot read"):
        merge_fingers.merge(EXTRACTED.replace("w=2u l=1u", "w=2x l=1u", 1), subcircuits, sizes, "core")


def test_command_refuses_a_missing_netlist(tmp_path, capsys, monkeypatch):
    design(tmp_path)
    monkeypatch.setattr(sys, "argv", ["merge_fingers", "--extracted", str(tmp_path / "none.spice"),
                                      "--design", str(tmp_path), "--out", str(tmp_path / "out.spice")])
    with pytest.raises(SystemExit, match="merge_fingers: .*none.spice"):
        merge_fingers.main()
    assert not (tmp_path / "out.spice").exists()
