import math

import numpy as np
import pytest

from sigil_watch import MissingVector, RawfileError, ShortRun, TruncatedRawfile, rawfile

TAU = 1e-9
STOP = 3e-9


@pytest.fixture(scope="module")
def rc(ngspice_run):
    return ngspice_run("rc_step")


@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
def test_rc_step_reads_known_values(rc, name):
    plots = rawfile.read(rc / name, 2, stop=STOP)
    assert [plot.name for plot in plots] == ["Transient Analysis", "AC Analysis"]

    transient, ac = plots
    assert transient.flags == "real"
    assert transient.scale == "time"
    time = transient["time"]
    out = transient["V(OUT)"]
    assert time[-1] == pytest.approx(STOP, rel=1e-9)
    assert np.interp(TAU, time, out) == pytest.approx(1 - math.exp(-1), abs=2e-4)
    assert np.interp(2 * TAU, time, out) == pytest.approx(1 - math.exp(-2), abs=2e-4)

    assert ac.is_complex
    frequency = ac["frequency"]
    assert frequency.dtype == float
    expected = 1 / (1 + 2j * np.pi * frequency * TAU)
    assert np.max(np.abs(ac["v(out)"] - expected)) < 1e-9
    corner = np.argmin(np.abs(frequency - 1 / (2 * np.pi * TAU)))
    assert frequency[corner] == pytest.approx(1.58489e8, rel=1e-4)


def test_binary_and_ascii_agree(rc):
    binary = rawfile.read_plot(rc / "rc_binary.raw", "tran", plots=2)
    ascii_ = rawfile.read_plot(rc / "rc_ascii.raw", "tran", plots=2)
    assert binary.vectors.keys() == ascii_.vectors.keys()
    for name in binary.vectors:
        np.testing.assert_allclose(binary[name], ascii_[name], rtol=1e-14, atol=1e-300)


def test_stop_time_tolerance(rc):
    rawfile.read(rc / "rc_binary.raw", 2, stop=STOP * (1 + 5e-7))
    with pytest.raises(ShortRun):
        rawfile.read(rc / "rc_binary.raw", 2, stop=STOP * (1 + 5e-6))


def test_aborted_run_is_short(ngspice_run):
    folder = ngspice_run("timestep_abort")
    plot = rawfile.read_plot(folder / "abort.raw")
    assert plot["time"][-1] < 2e-9
    with pytest.raises(ShortRun, match="short of its stop time"):
        rawfile.read(folder / "abort.raw", 1, stop=STOP)


@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
@pytest.mark.parametrize("cut", [2, 17, 5000, 20000])
def test_truncated_file_fails(rc, tmp_path, name, cut):
    data = (rc / name).read_bytes()
    short = tmp_path / name
    short.write_bytes(data[:-cut])
    with pytest.raises(TruncatedRawfile):
        rawfile.read(short, 2)


def test_file_cut_in_header_fails(rc, tmp_path):
    data = (rc / "rc_binary.raw").read_bytes()
    short = tmp_path / "header.raw"
    short.write_bytes(data[: data.index(b"Variables:") + 14])
    with pytest.raises(TruncatedRawfile):
        rawfile.read(short, 2)


def test_ascii_cut_at_a_line_fails(rc, tmp_path):
    lines = (rc / "rc_ascii.raw").read_bytes().splitlines(keepends=True)
    short = tmp_path / "lines.raw"
    short.write_bytes(b"".join(lines[:-3]))
    with pytest.raises(TruncatedRawfile):
        rawfile.read(short, 2)


@pytest.mark.parametrize(
    "old, new",
    [
        (b"No. Points: 15", b"No. Points: 1O"),
        (b"Flags: real", b"Flags: reel"),
        (b"\t1\tv(in)\tvoltage\n", b""),
        (b"Title:", b"Tit1e:"),
        (b"Plotname: Transient Analysis\n", b""),
    ],
)
def test_garbled_header_fails(rc, tmp_path, old, new):
    data = (rc / "rc_binary.raw").read_bytes()
    assert old in data
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawfileError):
        rawfile.read(garbled, 2)


def test_extra_points_fail(rc, tmp_path):
    data = (rc / "rc_binary.raw").read_bytes()
    padded = tmp_path / "padded.raw"
    padded.write_bytes(data + bytes(8 * 4))
    with pytest.raises(RawfileError):
        rawfile.read(padded, 2)


def test_missing_inputs_fail(rc, tmp_path):
    with pytest.raises(RawfileError):
        rawfile.read(tmp_path / "absent.raw", 1)
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(TruncatedRawfile):
        rawfile.read(empty, 1)
    plot = rawfile.read_plot(rc / "rc_binary.raw", "ac", plots=2)
    with pytest.raises(MissingVector):
        plot["v(nowhere)"]
    with pytest.raises(RawfileError, match="no transient"):
        rawfile.read_plot(rc / "rc_binary.raw", "ac", stop=STOP, plots=2)
    with pytest.raises(RawfileError, match="expected one plot"):
        rawfile.read_plot(rc / "rc_binary.raw", plots=2)


@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
def test_file_cut_at_a_plot_boundary_fails(rc, tmp_path, name):
    data = (rc / name).read_bytes()
    short = tmp_path / name
    short.write_bytes(data[: data.index(b"Title:", 1)])
    assert rawfile.read(short, 1)[0].name == "Transient Analysis"
    with pytest.raises(TruncatedRawfile, match="1 plots of the 2 expected"):
        rawfile.read(short, 2, stop=STOP)
    with pytest.raises(TruncatedRawfile):
        rawfile.read_plot(short, "tran", plots=2)


def test_more_plots_than_expected_fail(rc):
    with pytest.raises(RawfileError, match="more than the 1 expected"):
        rawfile.read(rc / "rc_binary.raw", 1)
    with pytest.raises(RawfileError, match="more than the 1 expected"):
        rawfile.read_plot(rc / "rc_binary.raw", "tran")


@pytest.mark.parametrize("plots", [0, None, "2", True])
def test_plot_count_must_be_given(rc, plots):
    with pytest.raises(ValueError, match="plots"):
        rawfile.read(rc / "rc_binary.raw", plots)

