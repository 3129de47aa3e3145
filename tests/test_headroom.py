import numpy as np
import pytest

from sigil_watch import MeasurementError, RawfileError, SigilError, headroom, post

# a small design: two unit sinks and their diode, one cascode
CORE = """\
.include blocks.sp
.subckt core vdd vss iref e1 e2
xrect vdd vss e1 e2 nsink rectifier
xbias vdd vss iref nsink vcn bias
.ends core
"""
BLOCKS = """\
.subckt rectifier vdd vss e1 e2 nsink
XS1_1 e1 nsink vss vss sg13_lv_nmos w=1u l=2u ; unit
XS2_1 e2 nsink vss vss sg13_lv_nmos w=1u l=2u ; unit
XS2_2 e2 nsink vss vss sg13_lv_nmos w=1u l=2u ; unit
.ends rectifier
.subckt bias vdd vss iref nsink vcn
Xcascode iref vcn reference vss sg13_lv_nmos w=1u l=1u
Xreference reference iref vss vss sg13_lv_nmos w=1u l=1u
Xsink1 nsink nsink vss vss sg13_lv_nmos w=1u l=2u
.ends bias
"""
# the same core as the layout joins it: devices renumbered, drain and source swapped on one
DRAWN = """\
.subckt core vdd vss iref e1 e2
Xmerged0 e2 nsink vss vss sg13_lv_nmos w=1e-06 l=2u
Xmerged1 vss nsink e2 vss sg13_lv_nmos w=1e-06 l=2u
Xmerged2 e1 nsink vss vss sg13_lv_nmos w=1e-06 l=2u
Xmerged3 xbias_reference vcn iref vss sg13_lv_nmos w=1e-06 l=1u
Xmerged4 xbias_reference iref vss vss sg13_lv_nmos w=1e-06 l=1u
Xmerged5 nsink nsink vss vss sg13_lv_nmos w=1e-06 l=2u
X9 e1 vss cap_cmim w=10u l=10u
.ends core
"""
TARGET_UA = 0.625
OPERATING_POINT = {"vdd_v": 1.2, "common_v": 0.62, "nsink_v": 0.23, "e1_v": 0.42, "e2_v": 0.42}
RF = {"stop_s": 1.2e-7, "output_v": 0.43, "emitters_v": 0.45, "early_v": 0.4300, "late_v": 0.4302}

# vds, vdss and ids of each drawn device in each state
ZERO = {
    "xmerged0": (0.42, 0.12, 0.70e-6), "xmerged1": (0.42, 0.12, 0.70e-6), "xmerged2": (0.42, 0.12, 0.70e-6),
    "xmerged3": (0.20, 0.14, 10e-6), "xmerged4": (0.22, 0.17, 10e-6), "xmerged5": (0.23, 0.12, 0.62e-6),
}
RF_STATE = ZERO | {"xmerged2": (0.85, 0.12, 0.80e-6), "xmerged3": (0.25, 0.14, 10e-6)}


def show(devices):
    lines = []
    for name, (vds, vdss, ids) in devices.items():
        lines += [f"n.xdut.xcore.{name}.nsg13_lv_nmos:", f"    model              = xdut.xcore.{name}:sg13g2_lv_nmos_psp",
                  f"        vds    {vds!r}", f"       vdss    {vdss!r}", f"        ids    {ids!r}"]
    # a resistor and the bench's own source, which the figures leave out
    lines += ["n.xdut.xcore.x9.nr1:", "    model              = xdut.xcore.x9:res_rppd",
              "        vds             ?????????", "       vdss             ?????????", "        ids             ?????????",
              "n.xref.xm1.nsg13_lv_pmos:", "        vds    0.01", "       vdss    0.2", "        ids    1e-05"]
    return "\n".join(lines) + "\n"


def write_raw(path, stop):
    time = np.linspace(0, stop, 101)
    names = ["time", "v(output)", "v(emitters)"]
    header = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {time.size}", "Variables:",
              *(f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)),
              "Binary:"]
    table = np.column_stack([time, np.full_like(time, 0.43), np.full_like(time, 0.45)])
    path.write_bytes(("\n".join(header) + "\n").encode() + table.astype("<f8").tobytes())


@pytest.fixture
def design(tmp_path, monkeypatch):
    folder = tmp_path / "design"
    (folder / "targets").mkdir(parents=True)
    (folder / "core.sp").write_text(CORE)
    (folder / "blocks.sp").write_text(BLOCKS)
    (folder / "targets" / "rectifier.toml").write_text(f"[sink]\ndevice = \"sg13_lv_nmos\"\nid = {TARGET_UA}\n")
    monkeypatch.setattr(post, "DESIGN", folder)
    return folder


def run_folder(tmp_path, zero=ZERO, rf=RF_STATE, values=None):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    (folder / "run.sp").write_text("* run\n.include cells.spice\n")
    (folder / "cells.spice").write_text(DRAWN)
    values = OPERATING_POINT | RF if values is None else values
    text = "".join(f"{name} = {value!r}\n" for name, value in values.items())
    (folder / "run.log").write_text("Circuit: synthetic\n" + text)
    (folder / "zero.show").write_text(show(zero))
    (folder / "rf.show").write_text(show(rf))
    write_raw(folder / "headroom.raw", values.get("stop_s", 1.2e-7))
    return folder


# known answers

def test_known_answer(tmp_path, design, capsys):
    figures = post.headroom(run_folder(tmp_path))
    assert figures["margin_zero_mv"] == pytest.approx(50.0)
    assert figures["margin_rf_mv"] == pytest.approx(50.0)
    assert figures["margin_mv"] == pytest.approx(50.0)
    assert figures["sink_min_ua"] == pytest.approx(0.70)
    assert figures["sink_max_ua"] == pytest.approx(0.80)
    assert figures["sink_error_pct"] == pytest.approx(28.0)
    assert figures["drift_mv"] == pytest.approx(0.2)
    printed = capsys.readouterr().out
    assert "lowest margin at zero: bias.reference 50.0 mV" in printed
    assert "lowest margin at rf: bias.reference 50.0 mV" in printed


def test_worst_device_is_named(tmp_path, design, capsys):
    rf = RF_STATE | {"xmerged3": (0.15, 0.14, 10e-6)}
    figures = post.headroom(run_folder(tmp_path, rf=rf))
    assert figures["margin_rf_mv"] == pytest.approx(10.0)
    assert figures["margin_mv"] == pytest.approx(10.0)
    assert "lowest margin at rf: bias.cascode 10.0 mV (xdut.xcore.xmerged3)" in capsys.readouterr().out


def test_triode_reads_negative(tmp_path, design):
    zero = ZERO | {"xmerged4": (0.10, 0.17, 10e-6)}
    assert post.headroom(run_folder(tmp_path, zero=zero))["margin_mv"] == pytest.approx(-70.0)


def test_drawn_names_follow_the_nets(design):
    names = headroom.CoreNames(design)
    assert names.by_nets[("sg13_lv_nmos", "vcn", frozenset({"iref", "xbias_reference"}))] == ["bias.cascode"]
    assert names.by_nets[("sg13_lv_nmos", "nsink", frozenset({"e2", "vss"}))] == ["rectifier.s2_1", "rectifier.s2_2"]
    assert names.name("xdut.xcore.xbias.xreference", {}) == ["bias.reference"]
    assert headroom.label(["rectifier.s2_1", "rectifier.s2_2"]) == "rectifier.s2_1 (one of 2 alike)"


def test_the_project_core_is_named():
    names = headroom.CoreNames(post.DESIGN)
    key = ("sg13_lv_nmos", "vcn", frozenset({"xbias_pmos_feed", "vbp"}))
    assert names.by_nets[key] == ["bias.pmos_feed_cascode"]
    assert len(names.by_nets[("sg13_lv_nmos", "nsink", frozenset({"e1", "vss"}))]) == 16
    assert len(names.by_nets[("sg13_lv_nmos", "nsink", frozenset({"e2", "vss"}))]) == 48
    assert post.sink_target_ua() == pytest.approx(0.625)


# both orders

def test_worst_ignores_order(tmp_path, design):
    figures = []
    for low, high, tight, loose in (("xmerged0", "xmerged1", "xmerged3", "xmerged4"),
                                    ("xmerged1", "xmerged0", "xmerged4", "xmerged3")):
        zero = ZERO | {low: (0.42, 0.12, 0.45e-6), high: (0.42, 0.12, 0.72e-6),
                       tight: (0.20, 0.18, 10e-6), loose: (0.22, 0.18, 10e-6)}
        rf = RF_STATE | {low: (0.42, 0.12, 0.45e-6), high: (0.42, 0.12, 0.72e-6), "xmerged2": (0.85, 0.12, 0.7e-6)}
        folder = tmp_path / low
        folder.mkdir()
        figures.append(post.headroom(run_folder(folder, zero=zero, rf=rf)))
    assert figures[0] == figures[1]
    assert figures[0]["margin_zero_mv"] == pytest.approx(20.0)
    assert figures[0]["sink_min_ua"] == pytest.approx(0.45)
    assert figures[0]["sink_max_ua"] == pytest.approx(0.72)
    assert figures[0]["sink_error_pct"] == pytest.approx(28.0)


# garbled or missing input

def test_missing_listing_fails(tmp_path, design):
    folder = run_folder(tmp_path)
    (folder / "rf.show").unlink()
    with pytest.raises(MeasurementError, match="rf.show"):
        post.headroom(folder)
    (folder / "rf.show").write_text("no devices here\n")
    with pytest.raises(MeasurementError, match="no MOS"):
        post.headroom(folder)


def test_unread_value_fails(tmp_path, design):
    folder = run_folder(tmp_path)
    (folder / "rf.show").write_text(show(RF_STATE).replace("    0.85", "    ?????????"))
    with pytest.raises(MeasurementError, match="not a number"):
        post.headroom(folder)


def test_missing_parameter_fails(tmp_path, design):
    folder = run_folder(tmp_path)
    (folder / "zero.show").write_text(show(ZERO).replace("       vdss    0.14\n", "", 1))
    with pytest.raises(MeasurementError, match="no vdss"):
        post.headroom(folder)


def test_missing_device_fails(tmp_path, design):
    rf = {name: values for name, values in RF_STATE.items() if name != "xmerged1"}
    with pytest.raises(MeasurementError, match="lists 5 MOS"):
        post.headroom(run_folder(tmp_path, rf=rf))


@pytest.mark.parametrize("name", ["e1_v", "stop_s", "emitters_v", "late_v"])
def test_missing_measure_fails(tmp_path, design, name):
    values = {key: value for key, value in (OPERATING_POINT | RF).items() if key != name}
    with pytest.raises(MeasurementError, match=name):
        post.headroom(run_folder(tmp_path, values=values))


@pytest.mark.parametrize("change, words", [
    ({"emitters_v": 0.01}, "did not reach"),
    ({"late_v": 0.45}, "still moving"),
    ({"nsink_v": 0.02}, "nsink"),
])
def test_wrong_state_fails(tmp_path, design, change, words):
    with pytest.raises(MeasurementError, match=words):
        post.headroom(run_folder(tmp_path, values=OPERATING_POINT | RF | change))


def test_missing_files_fail(tmp_path, design):
    folder = run_folder(tmp_path)
    (folder / "headroom.raw").unlink()
    with pytest.raises(RawfileError, match="headroom.raw"):
        post.headroom(folder)
    folder = run_folder(tmp_path)
    (folder / "cells.spice").unlink()
    with pytest.raises(MeasurementError, match="cells.spice"):
        post.headroom(folder)
    (folder / "run.log").unlink()
    with pytest.raises(SigilError, match="run.log"):
        post.headroom(folder)
    assert post.main(["headroom", str(folder)]) == 1


def test_missing_target_fails(tmp_path, design):
    (design / "targets" / "rectifier.toml").write_text("[filter_1]\nc = 1e-12\n")
    with pytest.raises(MeasurementError, match="unit sink current"):
        post.headroom(run_folder(tmp_path))
