import csv
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "datasheet.py"

spec = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

ROWS, CORNERS = datasheet.load_configs(ROOT / "signoff")


def write_values(path, rows, header=datasheet.HEADER):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(header)
        table.writerows(rows)
    return path


def values_of(tmp_path, *files):
    paths = [write_values(tmp_path / f"run{index}" / "spec" / "values.csv", rows) for index, rows in enumerate(files)]
    return datasheet.collect(paths, ROWS, CORNERS, warn=lambda text: None)


def generate(tmp_path, rows, *extra):
    values = write_values(tmp_path / "run" / "spec" / "values.csv", rows)
    out = tmp_path / "results.rst"
    code = datasheet.main([str(values), "--run", "test run", "--out", str(out), *extra])
    return code, out


# worst of several values

@pytest.mark.parametrize("order", [[3.1, 4.2], [4.2, 3.1]])
def test_worst_of_a_max_row_is_the_largest(tmp_path, order):
    found = values_of(tmp_path, [["read_fast", f"ss_cold mode=0 temp={temp} vdd=1.08", value, "ns", "schematic"]
                                 for temp, value in zip((-20, 85), order)])
    assert datasheet.worst(found["read_fast"]).record.value == 4.2


@pytest.mark.parametrize("order", [[150.0, 210.0], [210.0, 150.0]])
def test_worst_of_a_min_row_is_the_smallest(tmp_path, order):
    found = values_of(tmp_path, [["hold_snm", f"tt temp=-20 vdd=0.72 sample {sample}", value, "mV", "configured"]
                                 for sample, value in zip((1, 2), order)])
    assert datasheet.worst(found["hold_snm"]).record.value == 150.0


# values that belong to other conditions

def test_values_at_other_conditions_are_left_out(tmp_path):
    found = values_of(tmp_path, [
        ["read_low", "ss_cold mode=0.0 temp=-20 vdd_low=0.72", 3.8, "ns", "schematic"],
        ["read_low", "ss_cold mode=1.0 temp=-20 vdd_low=0.72", 22.0, "ns", "schematic"],
        ["read_low", "ss_cold mode=1.0 temp=25 vdd_low=0.72", 15.0, "ns", "schematic"],
        ["sleep_current", "tt mode=1 temp=85 vdd_low=0.8", 0.2, "uA", "schematic"],
    ])
    assert [value.record.value for value in found["read_low"]] == [22.0]
    assert "sleep_current" not in found


def test_a_later_run_takes_the_place_of_an_earlier_one(tmp_path):
    found = values_of(tmp_path,
                      [["wake", "ss_cold mode=0.0 temp=-20.0 vdd=1.08 vdd_low=0.72", 14.0, "ns", "schematic"]],
                      [["wake", "ss_cold mode=0 temp=-20 vdd=1.08", 12.0, "ns", "schematic"]])
    assert [(value.record.value, value.run) for value in found["wake"]] == [(12.0, 1)]


# the generated page

def test_page_holds_every_row_and_judges_it(tmp_path):
    code, out = generate(tmp_path, [
        ["read_fast", "ss_cold mode=0 temp=-20 vdd=1.08", 6.5, "ns", "schematic"],
        ["read_fast", "tt mode=0 temp=-20 vdd=1.08", 3.0, "ns", "schematic"],
    ])
    assert code == 0
    text = out.read_text()
    for row in ROWS.values():
        assert datasheet.cell_text(row.about) in text
    block = text[text.index("   * - Read access time, fast mode"):]
    cells = block.split("   * - ")[1].split("\n     - ")
    assert cells[3:8] == ["3", "6.5", "not run", "not run", "not run"]
    assert cells[-1].strip() == "missed"
    assert "test run" in text
    assert "make datasheet-runs datasheet" in text


def test_sleep_current_is_split_by_supply_from_the_log(tmp_path):
    where = "ff_hot mode=1 temp=85 vdd_low=0.8"
    log = tmp_path / "run" / "spec" / "sleep" / "ff_hot_mode_1_temp_85_vdd_low_0.8" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("current_ua = 1.0\nvdd_ua = 0.6\nvwl_ua = 0.1\nvddl_ua = 0.3\n")
    code, out = generate(tmp_path, [["sleep_current", where, 1.0, "uA", "schematic"]])
    assert code == 0
    assert "0.6 uA (60 %) from vdd, 0.1 uA (10 %) from vwl and 0.3 uA (30 %) from vddl" in out.read_text()


# missing or garbled input

def test_missing_values_fail(tmp_path, capsys):
    code = datasheet.main([str(tmp_path / "none.csv"), "--run", "test run", "--out", str(tmp_path / "out.rst")])
    assert code == 1
    assert "no such file" in capsys.readouterr().err
    assert not (tmp_path / "out.rst").exists()


@pytest.mark.parametrize("header, rows, words", [
    (["row", "where", "value"], [["read_fast", "tt", "1"]], "not a values.csv"),
    (datasheet.HEADER, [["read_fast", "tt mode=0 temp=-20 vdd=1.08", "fast", "ns", "schematic"]], "not a finite number"),
    (datasheet.HEADER, [["read_fast", "tt mode=0 temp", "1", "ns", "schematic"]], "cannot be read"),
    (datasheet.HEADER, [["read_fast", "tt", "1", "ns"]], "4 fields"),
    (datasheet.HEADER, [], "holds no values"),
])
def test_garbled_values_fail(tmp_path, capsys, header, rows, words):
    path = write_values(tmp_path / "values.csv", rows, header)
    assert datasheet.main([str(path), "--run", "test run", "--out", str(tmp_path / "out.rst")]) == 1
    assert words in capsys.readouterr().err


def test_missing_curves_fail(tmp_path, capsys):
    code, out = generate(tmp_path, [["wake", "ss_cold mode=0 temp=-20 vdd=1.08", 12.0, "ns", "schematic"]],
                         "--curves", str(tmp_path / "curves"))
    assert code == 1
    assert "make datasheet-runs simulates" in capsys.readouterr().err
    assert not out.exists()


def test_run_labels_must_match_the_files(tmp_path):
    path = write_values(tmp_path / "values.csv",
                        [["wake", "ss_cold mode=0 temp=-20 vdd=1.08", 12.0, "ns", "schematic"]])
    with pytest.raises(SystemExit):
        datasheet.main([str(path), str(path), "--run", "one", "--run", "two", "--run", "three"])


def test_access_curve_is_sorted_by_supply_in_each_mode(tmp_path):
    write_values(tmp_path / "read_fast" / "spec" / "values.csv",
                 [["read_fast", f"tt mode=0 temp=25 vdd={vdd} vdd_low=0.8", access, "ns", "schematic"]
                  for vdd, access in ((1.32, 2.0), (1.08, 3.0))])
    write_values(tmp_path / "read_low" / "spec" / "values.csv",
                 [["read_low", f"tt mode=1 temp=25 vdd=1.2 vdd_low={vdd}", access, "ns", "schematic"]
                  for vdd, access in ((0.72, 12.0), (0.88, 7.0))])
    points = datasheet.access_points(tmp_path, ROWS)
    assert [(supply, record.value) for supply, record in points[0]] == [(1.08, 3.0), (1.32, 2.0)]
    assert [(supply, record.value) for supply, record in points[1]] == [(0.72, 12.0), (0.88, 7.0)]


def test_access_curve_needs_both_modes(tmp_path):
    for name in ("read_fast", "read_low"):
        write_values(tmp_path / name / "spec" / "values.csv",
                     [["read_fast", "tt mode=0 temp=25 vdd=1.08 vdd_low=0.8", 3.0, "ns", "schematic"]])
    with pytest.raises(datasheet.DatasheetError, match="low mode"):
        datasheet.access_points(tmp_path, ROWS)
