import json
import pathlib
import re
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ["tt", "slow_cold", "fast_hot"]
HEADER = "row,where,value,unit,netlist\n"


def lines_of(values_text, pending_text="ullboost:spec:comparator_offset void\n", tmp_path=None):
    values_path = tmp_path / "values.csv"
    values_path.write_text(values_text)
    pending_path = tmp_path / "pending"
    pending_path.write_text(pending_text)
    corners, limit_rows = datasheet.read_limits()
    values = datasheet.read_values(values_path, corners)
    pending = datasheet.read_pending(pending_path)
    return datasheet.build_lines(values, limit_rows, pending, datasheet.bench_extractions())


def line_named(lines, row):
    return next(line for line in lines if line.entry.rows[0] == row)


def case_values():
    return (CASES / "values.csv").read_text()


def with_row(text, row, replacement):
    kept = [line for line in text.splitlines(keepends=True) if not line.startswith(f"{row},")]
    return "".join(kept) + replacement


# worst picks

def test_least_and_greatest_of_the_stand_in(tmp_path):
    lines = lines_of(case_values(), tmp_path=tmp_path)
    ripple = line_named(lines, "ripple")
    assert (ripple.minimum, ripple.typical, ripple.maximum) == ("50.4 (fast_hot)", "55.1", "61.5 (slow_cold)")
    efficiency = line_named(lines, "efficiency")
    assert (efficiency.minimum, efficiency.typical, efficiency.maximum) == (
        "24.8 (slow_cold)", "30.8", "37.3 (fast_hot)")
    regulates = line_named(lines, "regulates")
    assert (regulates.minimum, regulates.maximum) == ("5.990 (fast_hot)", "6.020 (slow_cold)")


@pytest.mark.parametrize("slow, fast", [(8.2, 6.9), (6.9, 8.2)])
def test_least_and_greatest_in_both_orders(tmp_path, slow, fast):
    text = with_row(case_values(), "startup",
                    f"startup,tt,7.7,us,schematic\nstartup,slow_cold,{slow},us,schematic\n"
                    f"startup,fast_hot,{fast},us,schematic\n")
    startup = line_named(lines_of(text, tmp_path=tmp_path), "startup")
    least, most = ("fast_hot", "slow_cold") if slow > fast else ("slow_cold", "fast_hot")
    assert startup.minimum == f"6.90 ({least})"
    assert startup.maximum == f"8.20 ({most})"
    assert startup.typical == "7.70"


def test_mismatch_samples_give_ranges(tmp_path):
    lines = lines_of(case_values(), tmp_path=tmp_path)
    mismatch = line_named(lines, "vout_mean_mismatch")
    assert mismatch.minimum == "5.998 (fast_hot)"
    assert mismatch.maximum == "6.041 (slow_cold)"
    assert mismatch.typical == "tt 6.009 to 6.031"
    assert datasheet.corner_text(mismatch.cells["fast_hot"], 3) == "5.998 to 6.030"


def test_single_corner_rows(tmp_path):
    lines = lines_of(case_values(), tmp_path=tmp_path)
    quiescent = line_named(lines, "quiescent")
    assert (quiescent.minimum, quiescent.typical, quiescent.maximum) == ("n/a, tt only", "22.4", "n/a, tt only")
    dickson = line_named(lines, "dickson_advantage")
    assert dickson.typical == "n/a, slow_cold only"
    assert dickson.minimum == dickson.maximum == "1.53 (slow_cold)"


# units and netlists

def test_unit_and_netlist_are_carried(tmp_path):
    lines = lines_of(case_values(), tmp_path=tmp_path)
    assert line_named(lines, "ripple").unit == "mV"
    assert line_named(lines, "ripple").source == "extracted"
    assert line_named(lines, "regulates").source == "schematic, doubler and driver extracted"
    assert line_named(lines, "comparator_offset").source == "schematic"
    assert line_named(lines, "trimmed_output").source == "model"
    assert line_named(lines, "logic_bench").source == "RTL simulation"
    table = datasheet.characteristics_rst(lines, "stand-in run")
    block = datasheet.readme_block(lines, "stand-in run", CORNERS)
    assert "| 55.1 mV | 61.5 mV | 50.4 mV | extracted |" in block
    assert "| 7.71 us | 8.22 us | 6.92 us | schematic, doubler and driver extracted |" in block
    assert "     - mV\n     - at most 150\n     - extracted" in table


def test_a_unit_other_than_the_limits_fails(tmp_path):
    text = case_values().replace("ripple,tt,55.09,mV", "ripple,tt,0.05509,V")
    with pytest.raises(DatasheetError, match="ripple is in"):
        lines_of(text, tmp_path=tmp_path)


def test_mixed_netlists_fail(tmp_path):
    text = case_values().replace("ripple,tt,55.09,mV,layout", "ripple,tt,55.09,mV,schematic")
    with pytest.raises(DatasheetError, match="mixes the netlists"):
        lines_of(text, tmp_path=tmp_path)


def test_deck_cells_find_the_drawn_cells():
    assert {"doubler", "driver"} <= datasheet.deck_cells(ROOT / "benches" / "regulation.sp")
    assert not {"doubler", "driver"} & datasheet.deck_cells(ROOT / "benches" / "comparator.sp")


@pytest.mark.parametrize("cells, fails", [("* driver, extracted by Magic\n* doubler, extracted by Magic\n", False),
                                          ("* driver, extracted by Magic\n.subckt doubler a b\n", True)])
def test_extraction_of_the_run_is_checked(tmp_path, cells, fails):
    folder = tmp_path / "regulation" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells)
    if fails:
        with pytest.raises(DatasheetError, match="extracts driver"):
            datasheet.check_extraction(tmp_path, "regulation", ["doubler", "driver"])
    else:
        datasheet.check_extraction(tmp_path, "regulation", ["doubler", "driver"])


# missing and garbled inputs

def test_an_open_row_without_values_is_written_pending(tmp_path):
    lines = lines_of(case_values(), tmp_path=tmp_path)
    offset = line_named(lines, "comparator_offset")
    assert offset.open_reason == "void"
    assert offset.minimum == offset.typical == offset.maximum == "pending"
    assert "Comparator input offset, sigma (open)" in datasheet.characteristics_rst(lines, "run")
    assert "sigma of 30 samples a corner" in datasheet.readme_block(lines, "run", CORNERS)


def test_a_row_without_values_that_is_not_open_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no value of row comparator_offset at tt"):
        lines_of(case_values(), pending_text="", tmp_path=tmp_path)


def test_a_missing_corner_fails(tmp_path):
    text = with_row(case_values(), "startup", "startup,tt,7.7,us,schematic\nstartup,fast_hot,6.9,us,schematic\n")
    with pytest.raises(DatasheetError, match="startup at slow_cold"):
        lines_of(text, tmp_path=tmp_path)


def test_a_missing_sample_fails(tmp_path):
    text = case_values().replace("vout_mean_mismatch,tt sample 3,6.024,V,schematic\n", "")
    with pytest.raises(DatasheetError, match="4 samples, expected 5"):
        lines_of(text, tmp_path=tmp_path)


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no values file"):
        datasheet.read_values(tmp_path / "values.csv", CORNERS)


@pytest.mark.parametrize("line, message", [
    ("ripple,tt,fifty,mV,layout", "not a number"),
    ("ripple,tt,nan,mV,layout", "not finite"),
    ("ripple,tt,55.1,mV", "4 fields"),
    ("ripple,typical,55.1,mV,layout", "no known corner"),
    ("ripple,tt,55.1,mV,drawn", "netlist 'drawn'"),
])
def test_a_garbled_line_fails(tmp_path, line, message):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "ripple,slow_cold,61.5,mV,layout\n" + line + "\n")
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(path, CORNERS)


def test_a_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value,where,unit,netlist\nripple,55.1,tt,mV,layout\n")
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_values(path, CORNERS)


def test_a_missing_model_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no model output"):
        datasheet.read_model(tmp_path, "tt")


@pytest.mark.parametrize("change, message", [
    (lambda model: model.pop("error_trimmed_pct"), "has no error_trimmed_pct"),
    (lambda model: model["error_untrimmed_pct"].pop(), "4 entries, expected 5"),
    (lambda model: model["code"].__setitem__(0, "eight"), "code is not a list of numbers"),
    (lambda model: model.pop("efficiency"), "no efficiency curve"),
    (lambda model: model["efficiency"].pop("vout_v"), "curve has no vout_v"),
    (lambda model: model.__setitem__("corner", "fast_hot"), "for corner 'fast_hot'"),
])
def test_a_garbled_model_file_fails(tmp_path, change, message):
    model = json.loads((CASES / "model" / "tt" / "model.json").read_text())
    change(model)
    (tmp_path / "model" / "tt").mkdir(parents=True)
    (tmp_path / "model" / "tt" / "model.json").write_text(json.dumps(model))
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_model(tmp_path, "tt")


def test_a_truncated_json_fails(tmp_path):
    (tmp_path / "model_agreement" / "tt").mkdir(parents=True)
    text = (CASES / "model_agreement" / "tt" / "efficiency.json").read_text()
    (tmp_path / "model_agreement" / "tt" / "efficiency.json").write_text(text[:len(text) // 2])
    with pytest.raises(DatasheetError, match="not JSON"):
        datasheet.read_agreement(tmp_path)


# readme block

def test_the_block_is_replaced_between_its_markers_only():
    text = (CASES / "README.md").read_text()
    result = datasheet.replace_block(text, datasheet.README_BEGIN + "\nnew\n" + datasheet.README_END)
    before, after = text.split(datasheet.README_BEGIN)[0], text.split(datasheet.README_END)[1]
    assert result.startswith(before)
    assert result.endswith(after)
    assert "| kept | 1 | 2 |" in result
    assert "| old | table |" not in result
    assert result.count("new") == 1


@pytest.mark.parametrize("edit", [
    lambda text: text.replace(datasheet.README_END, ""),
    lambda text: text + datasheet.README_BEGIN,
    lambda text: text.replace(datasheet.README_BEGIN, "@").replace(datasheet.README_END, datasheet.README_BEGIN)
    .replace("@", datasheet.README_END),
])
def test_missing_doubled_or_swapped_markers_fail(edit):
    with pytest.raises(DatasheetError, match="marker"):
        datasheet.replace_block(edit((CASES / "README.md").read_text()), "x")


# whole run from the copy

def run_from_cases(tmp_path, *options):
    readme = tmp_path / "README.md"
    shutil.copy(CASES / "README.md", readme)
    status = datasheet.main(["--data", str(CASES), "--pending", str(CASES / "pending"), "--run", "stand-in run",
                             "--doc", str(tmp_path / "doc"), "--readme", str(readme), *options])
    return status, readme


def test_the_readme_and_the_datasheet_agree(tmp_path):
    status, readme = run_from_cases(tmp_path)
    assert status == 0
    table = (tmp_path / "doc" / "datasheet_characteristics.rst").read_text()
    assert table.startswith(".. generated by tools/datasheet.py from the values of the stand-in run")
    block = readme.read_text().split(datasheet.README_BEGIN)[1].split(datasheet.README_END)[0]
    readme_numbers = set(re.findall(r"-?\d+\.\d+", block))
    rows = table.split("   * - ")[2:]
    assert len(rows) == len(datasheet.ENTRIES)
    for row in rows:
        cells = row.split("\n     - ")
        for cell in cells[2:5]:
            for number in re.findall(r"-?\d+\.\d+", cell):
                assert number in readme_numbers, (cells[0], number)


def test_the_model_plots_are_small(tmp_path):
    status, _ = run_from_cases(tmp_path)
    assert status == 0
    for name in ("efficiency_load.png", "output_error.png"):
        path = tmp_path / "doc" / "plots" / name
        data = path.read_bytes()
        width, height = int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")
        assert (width, height) == (640, 400)
        assert len(data) < 80_000


def test_without_model_is_refused_while_its_rows_are_not_open(tmp_path, capsys):
    status, _ = run_from_cases(tmp_path, "--without-model")
    assert status == 1
    assert "not open" in capsys.readouterr().err


def test_a_missing_model_corner_fails_the_run(tmp_path, capsys):
    data = tmp_path / "data"
    shutil.copytree(CASES, data)
    shutil.rmtree(data / "model" / "slow_cold")
    readme = tmp_path / "README.md"
    shutil.copy(CASES / "README.md", readme)
    status = datasheet.main(["--data", str(data), "--pending", str(CASES / "pending"),
                             "--doc", str(tmp_path / "doc"), "--readme", str(readme)])
    assert status == 1
    assert "model/slow_cold/model.json" in capsys.readouterr().err
    assert readme.read_text() == (CASES / "README.md").read_text()


def test_a_lone_percent_is_escaped(tmp_path):
    table = datasheet.characteristics_rst(lines_of(case_values(), tmp_path=tmp_path), "run")
    assert "     - \\%\n" in table
    assert "     - %\n" not in table


def test_committed_tables_match_their_data(tmp_path):
    data = ROOT / "doc" / "data"
    readme = tmp_path / "README.md"
    shutil.copy(ROOT / "README.md", readme)
    options = [] if (data / "model").is_dir() else ["--without-model"]
    status = datasheet.main(["--data", str(data), "--doc", str(tmp_path / "doc"), "--readme", str(readme),
                             *options])
    assert status == 0
    assert readme.read_text() == (ROOT / "README.md").read_text()
    assert ((tmp_path / "doc" / "datasheet_characteristics.rst").read_text()
            == (ROOT / "doc" / "datasheet_characteristics.rst").read_text())


def test_command_bench_with_cells_names_its_extracted_blocks(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[cell]]\nname = "doubler"\nlayout = "doubler.mag"\n\n[[cell]]\nname = "driver"\n'
                      'layout = "driver.mag"\n\n[[bench]]\nname = "model"\ncommand = "python3 x.py"\n'
                      'cell = ["divider", "driver", "doubler"]\n\n[[bench]]\nname = "flow"\ncommand = "sh f.sh"\n')
    extractions = datasheet.bench_extractions(config)
    assert extractions == {"model": ["doubler", "driver"]}
    values = [datasheet.Value("trimmed_output", "tt", 0, 0.2, "%", "schematic")]
    assert (datasheet.row_source("trimmed_output", "model", values, extractions)
            == "model from blocks, schematic, doubler and driver extracted")
    configured = [datasheet.Value("flow_violations", "tt", 0, 0.0, "", "configured")]
    assert datasheet.row_source("flow_violations", "flow", configured, extractions) == "routed controller"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.row_source("other", "nobench", values, extractions)
