"""Known answers for the datasheet tables and plots"""

import shutil
from pathlib import Path

import pytest

import datasheet_tables as tables
import plot_datasheet as plots
from run_folder import Run, RunError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "datasheet_run"
SECTIONS = ("results", "budget", "range", "figures", "model plots", "modes")


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    datasheet, readme = tmp_path / "datasheet.md", tmp_path / "README.md"
    datasheet.write_text("# Datasheet\n\n" + "".join(f"{tables.BEGIN.format(name)}\nold\n{tables.END.format(name)}\n\n"
                                                    for name in SECTIONS) + "Kept.\n")
    readme.write_text(f"# IP\n\n{tables.BEGIN.format('results')}\nold\n{tables.END.format('results')}\n\nKept.\n")
    return folder, datasheet, readme


def generate(folder, datasheet, readme):
    print(f"generating the tables from {folder}")
    tables.main([str(folder / "adc"), "--commit", "abc1234", "--config", f"adc={folder / 'signoff' / 'adc.toml'}",
                 "--datasheet", str(datasheet), "--readme", str(readme)])
    return datasheet.read_text(), readme.read_text()


def table_row(text, name):
    rows = [line for line in text.splitlines() if line.startswith(f"| {name} ")]
    assert rows, f"no row {name}"
    return [cell.strip() for cell in rows[0].strip("|").split("|")]


# Tables

def test_known_rows(case):
    text, readme = generate(*case)
    assert "commit abc1234" in text and "SIGNOFF OPEN on adc" in text
    assert table_row(text, "function_corners")[4:] == ["0.3333", "0.6667", "0.3333", "extracted C-DAC and drivers, schematic blocks", "met"]
    assert table_row(text, "sndr")[4:] == ["59.5", "58.7", "59.1", "model", "met"]
    assert table_row(text, "ripple_spread")[4:7] == ["0", "1", "0"]
    assert table_row(readme, "function_corners") == ["function_corners", "specification", "at most 1.5 LSB", "0.6667 LSB", "ss_cold",
                                                     "extracted C-DAC and drivers, schematic blocks", "met"]
    assert text.endswith("Kept.\n") and readme.endswith("Kept.\n") and "\nold\n" not in text


@pytest.mark.parametrize("cells, expected", [
    ("* preamp\n", "schematic"),
    ("* cdac, extracted by Magic\n* preamp\n", "extracted C-DAC, schematic blocks"),
    ("* cdac, extracted by Magic\n* cdac_drv, extracted by Magic\n", "extracted C-DAC and drivers, schematic blocks"),
    ("* sampler, extracted by Magic\n", "extracted sampler, schematic blocks"),
    ("".join(f"* {cell}, extracted by Magic\n" for cell in ("sampler", "cdac", "cdac_drv", "preamp", "latch")),
     "every block extracted"),
    ("* cdac_drv, extracted by Magic\n* sky130_fd_sc_hd__buf_1, extracted by Magic\n",
     "extracted drivers, schematic blocks, extracted kit cells"),
])
def test_source_names_the_extracted_cells(tmp_path, cells, expected):
    (tmp_path / "spec" / "convert" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "convert" / "tt" / "cells.spice").write_text("* The cells of bench convert\n" + cells)
    assert Run(tmp_path).source("convert") == expected
    assert Run(tmp_path).source("power") == "no netlist in the run"


def test_row_missing_at_one_corner(case):
    text, _ = generate(*case)
    cells = table_row(text, "preamp_noise")
    assert cells[4:7] == ["0.29", "missing", "0.36"]
    assert cells[7] == "schematic"


def test_stretch_row_printed_as_stretch(case):
    text, readme = generate(*case)
    assert table_row(text, "sndr_stretch (stretch)")[-1] == "stretch, missed"
    assert table_row(readme, "sndr_stretch (stretch)")[-1] == "stretch, missed"


def test_samples_as_range_and_project_rows(case):
    text, _ = generate(*case)
    project = text.split("Rows of the project:")[1]
    assert table_row(project, "comparator_offset")[2:5] == ["-25 to 25", "mV", "-12.5 to 21"]


def test_pending_row_not_run(case):
    text, readme = generate(*case)
    assert table_row(text, "logic_bench")[4:] == ["not run", "", "", "", "open (pending)"]
    assert table_row(readme, "logic_bench")[3] == "not run"


def test_missing_sample_is_shown(case):
    folder, datasheet, readme = case
    values = folder / "adc" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if "tt sample 2" not in line))
    text, _ = generate(folder, datasheet, readme)
    assert table_row(text, "comparator_offset")[4] == "5 to 21 (1 of 3 missing)"


def test_row_missing_from_report(case):
    folder, datasheet, readme = case
    report = folder / "adc" / "report.json"
    report.write_text(report.read_text().replace('"name": "dnl"', '"name": "other"'))
    text, _ = generate(folder, datasheet, readme)
    assert table_row(text, "dnl")[-1] == "missing from the report"


def test_budget_and_range(case):
    text, _ = generate(*case)
    assert table_row(text, "INL from capacitor mismatch")[2] == "0.37 LSB worst, at ss_cold"
    assert table_row(text, "total, against the SNDR")[2] == "58.7 dB at ss_cold"
    assert table_row(text, "ff_hot")[1:] == ["2.36", "2.25", "2.2"]
    assert "img/spectrum.png" in text


def test_bench_figures(case):
    text, _ = generate(*case)
    figures = text.split(tables.BEGIN.format("figures"))[1]
    assert table_row(figures, "model.inl_lsb")[3:] == ["0.32", "0.37", "0.36"]
    assert table_row(figures, "preamp.gain_db")[3:] == ["missing", "", "missing"]
    assert table_row(figures, "power.analog_uw")[3:] == ["not run", "not run", "not run"]


@pytest.mark.parametrize("damage", ["missing", "garbled", "no spec"])
def test_bad_report_fails(case, damage):
    folder, datasheet, readme = case
    report = folder / "adc" / "report.json"
    if damage == "missing":
        report.unlink()
    elif damage == "garbled":
        report.write_text(report.read_text()[:200])
    else:
        report.write_text(report.read_text().replace('"spec":', '"other":'))
    before = datasheet.read_text()
    with pytest.raises(SystemExit) as stop:
        generate(folder, datasheet, readme)
    assert "report" in str(stop.value)
    assert datasheet.read_text() == before


def test_garbled_values_fail(case):
    folder, datasheet, readme = case
    values = folder / "adc" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("0.29", "0.2x9"))
    with pytest.raises(SystemExit, match="not a number"):
        generate(folder, datasheet, readme)


def test_row_unknown_to_the_configuration_fails(case):
    folder, datasheet, readme = case
    config = folder / "signoff" / "adc.toml"
    config.write_text(config.read_text().replace('name = "comparator_offset"', 'name = "offset"'))
    with pytest.raises(SystemExit, match="comparator_offset"):
        generate(folder, datasheet, readme)


def test_missing_marker_fails(case):
    folder, datasheet, readme = case
    readme.write_text("# IP\n")
    with pytest.raises(SystemExit, match="begin generated results"):
        generate(folder, datasheet, readme)


@pytest.mark.parametrize("values, expected", [([("a", 0.2), ("b", 0.9)], "b"), ([("b", 0.9), ("a", 0.2)], "b")])
def test_worst_of_a_maximum(values, expected):
    row = tables.Row({"name": "r", "max": 1.5}, ["tt"], "project")
    assert tables.worst(row, values)[0] == expected


@pytest.mark.parametrize("values, expected", [([("a", 58.2), ("b", 61.0)], "a"), ([("b", 61.0), ("a", 58.2)], "a")])
def test_worst_of_a_minimum(values, expected):
    row = tables.Row({"name": "r", "min": 58}, ["tt"], "project")
    assert tables.worst(row, values)[0] == expected


@pytest.mark.parametrize("values, expected", [([("a", -20.0), ("b", 21.0)], "b"), ([("b", 21.0), ("a", -20.0)], "b")])
def test_worst_of_a_window(values, expected):
    row = tables.Row({"name": "r", "min": -25, "max": 25}, ["tt"], "project")
    assert tables.worst(row, values)[0] == expected


# Plots

@pytest.mark.parametrize("sndr, expected", [({"tt": 59.5, "ff_hot": 58.1}, "ff_hot"), ({"ff_hot": 60.2, "tt": 58.9}, "tt")])
def test_worst_sndr_corner(sndr, expected):
    assert plots.worst_sndr_corner(sndr) == expected


@pytest.mark.parametrize("dnl, expected", [({"tt": 0.4, "ss_cold": -0.6}, "ss_cold"), ({"ss_cold": -0.3, "tt": 0.5}, "tt")])
def test_worst_dnl_corner(dnl, expected):
    assert plots.worst_dnl_corner(dnl) == expected


@pytest.mark.parametrize("seeds, expected", [([(1, 0.3, 0.1), (2, -0.7, 0.2)], 2), ([(2, -0.2, 0.2), (1, 0.5, 0.1)], 1)])
def test_worst_seed(seeds, expected):
    assert plots.worst_seed(seeds)[0] == expected


def test_static_record():
    inputs, lsb, codes = Run(CASE / "adc").static_record("ss_cold")
    assert len(inputs) == 8 and lsb == pytest.approx(2.4 / 1024)
    assert codes == [51, 183, 316, 448, 580, 712, 843, 972]


def test_every_plot(case, tmp_path):
    folder, _, _ = case
    out = tmp_path / "img"
    plots.main([str(folder / "adc"), "--out", str(out), "--commit", "abc1234"])
    for name in ("static_error", "ripple_codes", "linearity", "seeds", "spectrum"):
        size = (out / f"{name}.png").stat().st_size
        print(f"{name}.png: {size} bytes")
        assert 5000 < size < 100_000


@pytest.mark.parametrize("plot, damaged", [("spectrum", "model/ss_cold/spectrum.csv"), ("seeds", "model/tt/seeds.csv"),
                                           ("static", "static/tt/command.log"), ("ripple", "ripple/tt_vdd_1.95/command.log")])
def test_missing_input_fails(case, tmp_path, plot, damaged):
    folder, _, _ = case
    (folder / "adc" / "spec" / damaged).unlink()
    out = tmp_path / "img"
    with pytest.raises(SystemExit) as stop:
        plots.main([str(folder / "adc"), "--out", str(out), "--commit", "abc1234", "--only", plot])
    assert Path(damaged).parent.name in str(stop.value)
    assert not list(out.glob("*.png"))


def test_garbled_linearity_fails(case, tmp_path):
    folder, _, _ = case
    path = folder / "adc" / "spec" / "model" / "ff_hot" / "linearity.csv"
    path.write_text(path.read_text().replace("code,dnl_lsb,inl_lsb", "code,dnl"))
    with pytest.raises(SystemExit, match="columns"):
        plots.main([str(folder / "adc"), "--out", str(tmp_path), "--commit", "abc1234", "--only", "linearity"])


def test_missing_run_folder():
    with pytest.raises(RunError, match="no such run folder"):
        Run(ROOT / "tests" / "cases" / "no_run")


def test_modes_table(case):
    folder, datasheet, readme = case
    spec = folder / "adc" / "spec"
    print("adding power runs in modes 0 and 2 and a model run in mode 2 at tt")
    for bench, name, text in (("power", "tt", "analog_uw = 4\n"), ("power", "tt_rsel_2", "analog_uw = 8\n"),
                              ("model", "tt_rsel_2", "sndr_db = 61.96\ndnl_lsb = 0.5\n")):
        (spec / bench / name).mkdir(parents=True)
        (spec / bench / name / ("run.log" if bench == "power" else "command.log")).write_text(text)
    text, _ = generate(folder, datasheet, readme)

    # 4 uW at 59.5 dB and 38.46 kS/s; 8 uW at 61.96 dB (ENOB 10) and 62.5 kS/s is 125 fJ
    first = table_row(text, "00")
    assert first[:5] == ["00", "4", "6", "26", "38.46"]
    assert first[5] == "59.5" and first[7] == "4"
    enob = (59.5 - 1.76) / 6.02
    assert float(first[8]) == pytest.approx(4e-6 / (2 ** enob * 1e6 / 26) * 1e15, rel=1e-3)
    last = table_row(text, "10")
    assert last[5:] == ["61.96", "0.5 over 1 corners", "8", "125"]
    assert table_row(text, "01")[5:] == ["not run", "not run", "not run", "not run"]
