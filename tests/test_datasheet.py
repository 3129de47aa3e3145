import shutil
import sys
from pathlib import Path

import klayout.db
import matplotlib.pyplot as pyplot
import numpy as np
import pytest

from sigil_watch import LogError, law, post

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).parent / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CORNERS = ["typical", "slow_cold", "fast_hot"]
# input-referred errors of the six detect levels; their worst magnitudes are the case's conformance figures
DETECT_ERRORS = {
    "typical": [0.1, -0.3, 0.2, 0.0, -0.1, 0.05],
    "slow_cold": [-0.4, -0.7, -0.9, -1.1, -1.25, -1.2],
    "fast_hot": [-0.3, -0.2, 0.1, 0.4, 0.8, 0.75],
}
FLAT_DBM = {"typical": [-10.4, -10.0, -10.2], "slow_cold": [-10.9, -10.6, -11.3], "fast_hot": [-9.6, -10.1, -9.4]}
PORT_OHMS = {"typical": 75.0, "slow_cold": 100.0, "fast_hot": 60.0}
RUSAGE = "Transient analysis time = 12.5\nTransient timepoints = 2500\n"


def write_raw(path, plotname, vectors, complex_plot=False):
    names = list(vectors)
    points = len(next(iter(vectors.values()))[1])
    header = [
        "Title: synthetic", "Date: none", f"Plotname: {plotname}", f"Flags: {'complex' if complex_plot else 'real'}",
        f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:",
        *(f"\t{index}\t{name}\t{vectors[name][0]}" for index, name in enumerate(names)), "Binary:",
    ]
    kind = complex if complex_plot else float
    table = np.column_stack([np.asarray(vectors[name][1], dtype=kind) for name in names])
    path.write_bytes(("\n".join(header) + "\n").encode() + table.astype("<c16" if complex_plot else "<f8").tobytes())


def write_log(folder, values):
    text = "".join(f"{name} = {value!r}\n" for name, value in values.items())
    (folder / "run.log").write_text("Circuit: synthetic\n" + text + RUSAGE)


def transient(path, stop):
    time = np.linspace(0, stop, 51)
    write_raw(path, "Transient Analysis", {"time": ("time", time), "v(output)": ("voltage", np.zeros_like(time))})


def write_runs(signoff, fitted):
    """Logs and rawfiles of the detect, flat and s11 benches at each corner, made from the case's law."""
    bench = signoff / "sigil_watch" / "spec"
    for corner in CORNERS:
        folder = bench / "detect" / corner
        folder.mkdir(parents=True)
        levels = [float(fitted.volts(-40.0))] + [
            float(fitted.volts(power + error)) for power, error in zip(post.DETECT_DBM, DETECT_ERRORS[corner])]
        values = {"stop_s": 5e-7}
        for index, level in enumerate(levels):
            values |= {f"out{index}": level, f"emit{index}": 1.1 * level, f"early{index}": level, f"late{index}": level}
        write_log(folder, values)
        transient(folder / "detect.raw", 5e-7)

        folder = bench / "flat" / corner
        folder.mkdir(parents=True)
        values = {"stop_s": 2e-7}
        for frequency, power in zip(post.FLAT_GHZ, FLAT_DBM[corner]):
            level = float(fitted.volts(power))
            values |= {f"out{frequency}": level, f"early{frequency}": level, f"late{frequency}": level}
        write_log(folder, values)
        transient(folder / "flat.raw", 2e-7)

        # a resistive port, driven by 1 mA into it
        folder = bench / "s11" / corner
        folder.mkdir(parents=True)
        frequency = np.linspace(62e9, 92e9, 61)
        current = np.full(frequency.shape, 1e-3 + 0j)
        write_raw(folder / "s11.raw", "AC Analysis", {
            "frequency": ("frequency", frequency), "v(rfin)": ("voltage", PORT_OHMS[corner] * current),
            "i(vport)": ("current", current)}, complex_plot=True)


def write_gds(path, top="core"):
    layout = klayout.db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    metal = layout.layer(8, 0)
    via = layout.layer(19, 0)
    for index in range(12):
        cell.shapes(metal).insert(klayout.db.DBox(index * 10.0, 0.0, index * 10.0 + 6.0, 40.0))
        cell.shapes(via).insert(klayout.db.DBox(index * 10.0 + 2.0, 18.0, index * 10.0 + 4.0, 20.0))
    layout.write(str(path))


@pytest.fixture
def case(tmp_path, monkeypatch):
    """A copy of the case with its bench runs and a GDS; post takes its errors against the case's law."""
    project = tmp_path / "project"
    shutil.copytree(CASE, project)
    monkeypatch.setattr(post, "LAW_FILE", project / "design" / "law.txt")
    write_runs(project / "run", law.read(project / "design" / "law.txt"))
    write_gds(tmp_path / "core.gds")
    return project


def generate(case, *options):
    arguments = ["--signoff", str(case / "run"), "--root", str(case), "--gds", str(case.parent / "core.gds"),
                 "--output", str(case / "doc" / "datasheet.rst"), "--plots", str(case / "doc" / "plots"),
                 "--run", "0123abc", *options]
    return datasheet.main(arguments)


def rows_of(case, name="sigil_watch"):
    configuration = datasheet.read_configuration(case, name)
    return {row.name: row for row in datasheet.signoff_rows(case / "run" / name, configuration)}


# sign-off tables

def test_worst_figure_and_corner_come_from_the_table(case):
    rows = rows_of(case)
    assert list(rows) == ["conformance", "conformance_stretch", "s11", "offset", "model", "power", "model_lag"]
    assert (rows["conformance"].worst, rows["conformance"].where) == (1.25, "slow_cold")
    assert (rows["s11"].worst, rows["s11"].where) == (-9.5424, "slow_cold")
    assert (rows["offset"].low, rows["offset"].high) == (-4.0, 4.0)
    assert rows["conformance_stretch"].status == "missed (stretch)"


def test_worst_value_is_nearest_the_limit_in_either_order():
    assert datasheet.worst_value([0.3, 1.25, 0.8], -np.inf, 2.0) == 1.25
    assert datasheet.worst_value([0.8, 1.25, 0.3], -np.inf, 2.0) == 1.25
    assert datasheet.worst_value([86.3, 86.1, 86.2], 50.0, np.inf) == 86.1
    assert datasheet.worst_value([-2.5, 2.7], -4.0, 4.0) == 2.7
    assert datasheet.worst_value([2.7, -2.5], -4.0, 4.0) == 2.7
    assert datasheet.worst_value([-3.0, 3.0], -4.0, 4.0) == datasheet.worst_value([3.0, -3.0], -4.0, 4.0) == 3.0
    assert datasheet.worst_value([1.5, 2.5], -np.inf, 2.0) == 2.5


def test_figures_by_corner_keep_the_statistic_apart(case):
    rows = rows_of(case)
    assert datasheet.by_corner(rows["conformance"], CORNERS) == {
        "conformance": {"typical": 0.3, "slow_cold": 1.25, "fast_hot": 0.8}}
    assert datasheet.by_corner(rows["offset"], CORNERS) == {"offset (3sigma of 30 samples)": {"typical": 2.7}}

    rows["offset"].values.reverse()
    assert datasheet.by_corner(rows["offset"], CORNERS) == {"offset (3sigma of 30 samples)": {"typical": 2.7}}


def test_model_row_is_tagged_model_and_the_others_extracted(case):
    rows = rows_of(case)
    assert {name: row.source for name, row in rows.items()} == {
        "conformance": "extracted", "conformance_stretch": "extracted", "s11": "extracted", "offset": "extracted",
        "model": "model", "power": "extracted", "model_lag": "model"}
    assert rows_of(case, "sigil_core")["pm_dm"].source == "extracted"


def test_schematic_and_unknown_netlists(case):
    values = case / "run" / "sigil_core" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("layout", "schematic"))
    assert rows_of(case, "sigil_core")["pm_dm"].source == "schematic"
    values.write_text(values.read_text().replace("schematic", "guessed"))
    with pytest.raises(DatasheetError, match="unknown netlist 'guessed'"):
        rows_of(case, "sigil_core")


def test_garbled_table_line_fails_with_its_line(case):
    table = case / "run" / "sigil_watch" / "spec" / "table.md"
    lines = table.read_text().splitlines()
    lines[5] = lines[5].replace(" | dB | slow_cold", " dB | slow_cold")
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError, match=r"table\.md:6: garbled table line"):
        rows_of(case)


def test_garbled_worst_or_limit_fails(case):
    table = case / "run" / "sigil_watch" / "spec" / "table.md"
    original = table.read_text()
    table.write_text(original.replace("| 1.25 | dB | slow_cold | 0.3 | 1.25 | met |", "| 1,25 | dB | slow_cold | 0.3 | 1.25 | met |"))
    with pytest.raises(DatasheetError, match=r"table\.md:4: '1,25' is not a number"):
        rows_of(case)
    table.write_text(original.replace("| at most 2 |", "| below 2 |"))
    with pytest.raises(DatasheetError, match=r"table\.md:4: garbled limit 'below 2'"):
        rows_of(case)


def test_missing_column_fails(case):
    values = case / "run" / "sigil_watch" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("row,where,value,unit,netlist", "row,where,value,unit"))
    with pytest.raises(DatasheetError, match=r"values\.csv:1: no column netlist"):
        rows_of(case)


def test_garbled_value_fails_with_its_line(case):
    values = case / "run" / "sigil_watch" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("fast_hot,0.8,dB", "fast_hot,0.8 dB,dB", 1))
    with pytest.raises(DatasheetError, match=r"values\.csv:4: '0.8 dB' is not a number"):
        rows_of(case)


def test_table_that_does_not_match_the_configuration_fails(case):
    table = case / "run" / "sigil_watch" / "spec" / "table.md"
    table.write_text(table.read_text().replace("worst S11 at the pad", "best S11 at the pad"))
    with pytest.raises(DatasheetError, match="is not the configuration's row s11"):
        rows_of(case)


def test_missing_file_fails(case, capsys):
    (case / "run" / "sigil_watch" / "spec" / "values.csv").unlink()
    assert generate(case) == 1
    assert "values.csv: No such file or directory" in capsys.readouterr().err
    assert not (case / "doc").exists()


def test_missing_detect_log_fails(case, capsys):
    (case / "run" / "sigil_watch" / "spec" / "detect" / "fast_hot" / "run.log").unlink()
    assert generate(case) == 1
    assert "detect/fast_hot/run.log" in capsys.readouterr().err


def test_commit_needs_git_or_run(case):
    with pytest.raises(DatasheetError, match="--run"):
        datasheet.commit_of(case)


def test_law_of_another_checkout_fails(case, tmp_path, monkeypatch):
    other = tmp_path / "other_law.txt"
    law.write(law.Law(0.02, 300.0, 0.0), other, "test")
    monkeypatch.setattr(post, "LAW_FILE", other)
    with pytest.raises(DatasheetError, match="differs from"):
        datasheet.run_law(case)


def test_ports_must_match_the_top_level(case, capsys):
    top = case / "design" / "sigil_watch.sp"
    top.write_text(top.read_text().replace("+ outp outn", "+ outp outn vsub"))
    assert generate(case) == 1
    assert "the ports are vdd vss iref rfin outp outn vsub" in capsys.readouterr().err


# bench results

def test_detect_errors_and_outputs_are_the_known_ones(case):
    fitted = law.read(case / "design" / "law.txt")
    found = datasheet.detect_results(case / "run", CORNERS)
    for corner in CORNERS:
        outputs, deviations = found[corner]
        np.testing.assert_allclose(deviations, DETECT_ERRORS[corner], atol=1e-6)
        expected = [float(fitted.volts(power + error)) for power, error in zip(post.DETECT_DBM, DETECT_ERRORS[corner])]
        np.testing.assert_allclose(outputs, expected, rtol=1e-12)


def test_flat_readings_are_the_known_ones(case):
    found = datasheet.flat_results(case / "run", CORNERS)
    for corner in CORNERS:
        np.testing.assert_allclose(found[corner], FLAT_DBM[corner], atol=1e-6)


def test_s11_is_cut_to_the_plotted_span(case):
    found = datasheet.s11_results(case / "run", CORNERS)
    frequency, values = found["slow_cold"]
    assert frequency[0] == pytest.approx(70.0) and frequency[-1] == pytest.approx(84.0)
    np.testing.assert_allclose(values, 20 * np.log10(50 / 150), atol=1e-9)
    np.testing.assert_allclose(found["typical"][1], 20 * np.log10(25 / 125), atol=1e-9)


def test_failed_measure_in_a_log_fails(case):
    log = case / "run" / "sigil_watch" / "spec" / "detect" / "typical" / "run.log"
    log.write_text(log.read_text() + "Error: simulation(s) aborted\n")
    with pytest.raises(LogError):
        datasheet.detect_results(case / "run", CORNERS)


# model

def test_model_sweeps_and_parameters_are_read(case):
    found = datasheet.model_results(case / "run", CORNERS)
    power, frequency, parameters = found["slow_cold"]
    np.testing.assert_array_equal(power["pin_dbm"], np.arange(-25, 11))
    np.testing.assert_allclose(power["reading_dbm"] - power["pin_dbm"], -0.7, atol=1e-9)
    np.testing.assert_array_equal(frequency["freq_ghz"], np.arange(72, 83))
    assert parameters["tau"] == (55.0, "ns")


def test_missing_model_fails_unless_left_out(case, capsys):
    shutil.rmtree(case / "run" / "sigil_watch" / "spec" / "model" / "fast_hot")
    assert generate(case) == 1
    error = capsys.readouterr().err
    assert "model/fast_hot: no model run" in error and "--no-model" in error

    assert generate(case, "--no-model") == 0
    text = (case / "doc" / "datasheet.rst").read_text()
    assert "generated with ``--no-model``" in text
    assert "law_a" not in text
    assert "   * - ``model``\n     - input-referred difference" in text
    assert "     - left out\n" in text


def test_garbled_model_sweep_fails_with_its_line(case):
    sweep = case / "run" / "sigil_watch" / "spec" / "model" / "typical" / "power_sweep.csv"
    lines = sweep.read_text().splitlines()
    lines[3] = lines[3] + ",0.1"
    sweep.write_text("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError, match=r"power_sweep\.csv:4: 4 fields where the header has 3"):
        datasheet.model_results(case / "run", CORNERS)


def test_model_sweep_without_its_column_fails(case):
    sweep = case / "run" / "sigil_watch" / "spec" / "model" / "typical" / "frequency_sweep.csv"
    sweep.write_text(sweep.read_text().replace("freq_ghz,", "frequency,"))
    with pytest.raises(DatasheetError, match=r"frequency_sweep\.csv:1: no column freq_ghz"):
        datasheet.model_results(case / "run", CORNERS)


def test_unmeasured_row_is_not_given_a_number(case):
    table = case / "run" / "sigil_watch" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 0.7 | dB | slow_cold | 0.4 | 0.7 | met |", "|  | dB |  |  |  | not measured |"))
    values = case / "run" / "sigil_watch" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True) if not line.startswith("model,")))
    assert generate(case) == 0
    text = (case / "doc" / "datasheet.rst").read_text()
    assert "     - not measured\n" in text
    assert "   * - ``model``\n     - dB" not in text


# plots and document

def test_plot_over_the_size_limit_fails():
    figure, axis = pyplot.subplots()
    axis.imshow(np.random.default_rng(1).random((200, 200, 3)))
    with pytest.raises(DatasheetError, match="noise.png is .* bytes, over the limit of 20000"):
        datasheet.png(figure, limit=20000, name="noise")


def test_layout_needs_the_top_cell_core(tmp_path):
    write_gds(tmp_path / "other.gds", top="detector")
    with pytest.raises(DatasheetError, match="not core alone"):
        datasheet.layout_plot(tmp_path / "other.gds", None)
    with pytest.raises(DatasheetError, match="no such GDS"):
        datasheet.layout_plot(tmp_path / "none.gds", None)


def test_datasheet_and_plots_are_written(case):
    assert generate(case) == 0
    text = (case / "doc" / "datasheet.rst").read_text()
    lines = text.splitlines()
    assert lines[0].startswith(".. generated by make datasheet (tools/datasheet.py) from the sign-off run of commit 0123abc")
    assert lines[2] == "sigil-watch datasheet"
    assert "   * - ``conformance``\n     - worst input-referred error against the law\n     - at most 2 dB\n" \
           "     - 1.250 dB\n     - slow_cold\n     - met\n" \
           "     - extracted, ``signoff run signoff/sigil_watch.toml`` at 0123abc\n" in text
    assert "     - model, ``signoff run signoff/sigil_watch.toml`` at 0123abc\n" in text
    assert "     - extracted, ``signoff run signoff/sigil_core.toml`` at 0123abc\n" in text
    assert "   * - ``tau``\n     - ns\n     - 41.50\n     - 55.00\n     - 33.20\n" in text
    assert "   * - ``offset (3sigma of 30 samples)``\n     - mV\n     - 2.700\n     - \n     - \n" in text

    for name in ("transfer", "conformance", "s11", "flatness", "layout"):
        path = case / "doc" / "plots" / f"{name}.png"
        assert path.read_bytes().startswith(b"\x89PNG")
        assert 0 < path.stat().st_size < datasheet.PLOT_LIMIT_BYTES
        assert f".. figure:: plots/{name}.png" in text


def test_figure_text_keeps_four_digits():
    assert datasheet.figure_text(1.01115) == "1.011"
    assert datasheet.figure_text(-10.4981) == "-10.50"
    assert datasheet.figure_text(200.029) == "200.0"
    assert datasheet.figure_text(1234.4) == "1234"
    assert datasheet.figure_text(0.000803313) == "0.0008033"
