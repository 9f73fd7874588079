# ==============================================================================
# tests/test_datasheet.py    datasheet rows from a signoff run folder
# ==============================================================================

import pathlib
import shutil
import tomllib

import pytest

from ricq import datasheet
from ricq.datasheet import DatasheetError

CASES = pathlib.Path(__file__).parent / "cases" / "datasheet"
ONLY_RICQ = (("ricq", "signoff/ricq.limits.toml", True, "signoff/ricq.toml"),)


def run_folder(tmp_path, values="values.csv", report="report.json", configuration="configuration_plain.toml"):
    root = tmp_path / "tree"
    (root / "signoff").mkdir(parents=True)
    shutil.copy(CASES / "limits.toml", root / "signoff" / "ricq.limits.toml")
    if configuration:
        shutil.copy(CASES / configuration, root / "signoff" / "ricq.toml")
    folder = tmp_path / "signoff"
    (folder / "ricq" / "spec").mkdir(parents=True)
    if values:
        shutil.copy(CASES / values, folder / "ricq" / "spec" / "values.csv")
    if report:
        shutil.copy(CASES / report, folder / "ricq" / "report.json")
    return root, folder


def entries(tmp_path, **files):
    root, folder = run_folder(tmp_path, **files)
    rows, values, report = datasheet.collect(folder, root, ONLY_RICQ)["ricq"]
    table = {}
    for row in rows:
        measured = values.get(row.name, {})
        table[row.name] = {corner: datasheet.entry(row, corner, measured.get(corner, []))
                           for corner in row.all_corners}
    return table


def rows_by_name():
    return {row.name: row for row in datasheet.load_rows(CASES / "limits.toml", "ricq")}


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

def test_margin_of_one_sided_and_two_sided_rows():
    rows = rows_by_name()
    assert rows["correction"].margin(25.0) == pytest.approx(5.0)
    assert rows["correction"].margin(12.0) == pytest.approx(-8.0)
    assert rows["spur"].margin(-50.0) == pytest.approx(8.0)
    assert rows["spur"].margin(-40.0) == pytest.approx(-2.0)
    assert rows["duty"].margin(50.5) == pytest.approx(1.5)
    assert rows["duty"].margin(48.8) == pytest.approx(0.8)
    assert rows["duty"].margin(47.0) == pytest.approx(-1.0)
    assert rows["duty"].margin(53.0) == pytest.approx(-1.0)
    assert rows["untrimmed"].margin(-4.0) is None


def test_limit_text():
    rows = rows_by_name()
    assert rows["spur"].limit_text() == "at most -42"
    assert rows["correction"].limit_text() == "at least 20"
    assert rows["duty"].limit_text() == "48 to 52"
    assert rows["untrimmed"].limit_text() == "printed only"


# ------------------------------------------------------------------------------
# Worst values in both orders
# ------------------------------------------------------------------------------

def test_worst_in_both_orders(tmp_path):
    table = entries(tmp_path)
    for corner in ("tt", "ss"):
        assert table["spur"][corner]["figure"] == "-50"
        assert table["spur"][corner]["margin"] == "+8"
        assert table["correction"][corner]["figure"] == "25"
        assert table["correction"][corner]["margin"] == "+5"
        assert table["duty"][corner]["figure"] == "48.8"
        assert table["duty"][corner]["margin"] == "+0.8"
        assert table["duty"][corner]["count"] == "2 samples"
        assert table["untrimmed"][corner]["figure"] == "-4"
        assert table["untrimmed"][corner]["status"] == "printed"
    assert table["spur"]["tt"]["count"] == "2 values"


def test_corner_names_with_an_underscore(tmp_path):
    table = entries(tmp_path)
    assert table["spur"]["ss_bcs"] == {"figure": "-43", "count": "", "margin": "+1", "status": "met"}
    assert table["duty"]["ss_bcs"]["status"] == "not required"


def test_value_at_a_corner_the_limits_do_not_name_raises(tmp_path):
    root, folder = run_folder(tmp_path, values="values_unknown_corner.csv")
    with pytest.raises(DatasheetError, match="tt_hot"):
        datasheet.render("test run", "command", folder, datasheet.collect(folder, root, ONLY_RICQ))


def test_missed_rows_are_missed(tmp_path):
    table = entries(tmp_path)
    assert table["spur"]["ff"] == {"figure": "-40", "count": "", "margin": "-2", "status": "missed"}
    assert table["correction"]["ff"]["margin"] == "-50"
    assert table["correction"]["ff"]["status"] == "missed"
    assert table["duty"]["ff"]["figure"] == "52.5"
    assert table["duty"]["ff"]["status"] == "missed"
    assert table["duty"]["tt"]["status"] == "met"


# ------------------------------------------------------------------------------
# Rows not measured, and inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_rows_are_printed_as_not_measured(tmp_path):
    table = entries(tmp_path)
    assert [table["setup"][corner]["status"] for corner in table["setup"]] == ["not measured"] * 4
    assert table["untrimmed"]["ff"]["status"] == "not measured"
    assert table["power"]["tt"]["status"] == "met"
    assert table["power"]["ss"]["status"] == "not required"


def test_rendered_file_keeps_every_row(tmp_path):
    root, folder = run_folder(tmp_path)
    text = datasheet.render("test run", "python3 -m ricq.datasheet", folder,
                            datasheet.collect(folder, root, ONLY_RICQ))
    assert text.startswith(".. Generated file")
    for name in ("spur", "correction", "duty", "untrimmed", "power", "setup"):
        assert f"| {name} " in text
    assert "test run" in text.splitlines()[2]
    assert "Rows on the pending list in that run: setup." in text


def test_benches_with_no_corner_get_one_line(tmp_path):
    root, folder = run_folder(tmp_path)
    text = datasheet.render("test run", "python3 -m ricq.datasheet", folder,
                            datasheet.collect(folder, root, ONLY_RICQ))
    setup_lines = [line for line in text.splitlines() if line.startswith("| setup ")]
    assert len(setup_lines) == 1 and "| none " in setup_lines[0]
    power = text.splitlines().index(next(line for line in text.splitlines() if line.startswith("| power ")))
    assert [line.split("|")[4].strip() for line in text.splitlines()[power:power + 7:2]] == ["tt", "ss", "ff", "ss_bcs"]


def test_no_corner_benches_match_the_configuration():
    with open(datasheet.ROOT / "signoff" / "ricq.toml", "rb") as handle:
        benches = tomllib.load(handle)["bench"]
    assert sorted(datasheet.NO_CORNER_BENCHES) == sorted(bench["name"] for bench in benches if "no_corners" in bench)


@pytest.mark.parametrize("values", ["values_garbled.csv", "values_nan.csv", "values_unknown_row.csv"])
def test_garbled_values_raise(tmp_path, values):
    with pytest.raises(DatasheetError):
        entries(tmp_path, values=values)


def test_missing_values_file_raises(tmp_path):
    with pytest.raises(DatasheetError, match="no values file"):
        entries(tmp_path, values=None)


def test_missing_report_raises(tmp_path):
    with pytest.raises(DatasheetError, match="no report"):
        entries(tmp_path, report=None)


def test_report_that_disagrees_raises(tmp_path):
    root, folder = run_folder(tmp_path, report="report_disagrees.json")
    with pytest.raises(DatasheetError, match="power"):
        datasheet.render("test run", "command", folder, datasheet.collect(folder, root, ONLY_RICQ))


def test_command_line_fails_without_a_run_folder(tmp_path, capsys):
    status = datasheet.main(["--folder", str(tmp_path / "absent"), "--run", "none",
                             "--output", str(tmp_path / "rows.rst")])
    assert status == 1
    assert not (tmp_path / "rows.rst").exists()


# ------------------------------------------------------------------------------
# Band table of the QVCO bench
# ------------------------------------------------------------------------------

def test_band_table_reads_both_ends():
    voltages, table = datasheet.band_table(CASES / "qvco_log.txt", bands=4)
    assert voltages == [0.30, 0.90]
    assert table[0] == [6.0259, 6.1103]
    assert table[3] == [6.1384, 6.2271]


@pytest.mark.parametrize("name", ["qvco_log_short_line.txt", "qvco_log_missing_band.txt", "absent.txt"])
def test_band_table_rejects_broken_logs(name):
    with pytest.raises(DatasheetError):
        datasheet.band_table(CASES / name, bands=4)


# ------------------------------------------------------------------------------
# Rows of the configuration itself
# ------------------------------------------------------------------------------

def own_row_folder(tmp_path, configuration):
    return run_folder(tmp_path, values="values_own_row.csv", configuration=configuration)


def test_rows_of_the_configuration_are_read(tmp_path):
    root, folder = own_row_folder(tmp_path, "configuration.toml")
    rows, values, _ = datasheet.collect(folder, root, ONLY_RICQ)["ricq"]
    row = {row.name: row for row in rows}["settled"]
    assert row.corners == ("tt", "ss")
    assert datasheet.entry(row, "tt", values["settled"]["tt"])["figure"] == "-0.03"
    assert datasheet.entry(row, "ss", values["settled"]["ss"])["status"] == "missed"
    assert datasheet.entry(row, "ss", values["settled"]["ss"])["figure"] == "-0.12"
    assert datasheet.entry(row, "ff", [])["status"] == "not required"


def test_own_rows_are_unknown_without_their_configuration(tmp_path):
    root, folder = own_row_folder(tmp_path, "configuration_plain.toml")
    with pytest.raises(DatasheetError, match="settled"):
        datasheet.collect(folder, root, ONLY_RICQ)


def test_a_row_in_both_files_raises(tmp_path):
    root, folder = own_row_folder(tmp_path, "configuration_repeat.toml")
    with pytest.raises(DatasheetError, match="power"):
        datasheet.collect(folder, root, ONLY_RICQ)


def test_missing_configuration_raises(tmp_path):
    root, folder = run_folder(tmp_path, configuration=None)
    with pytest.raises(DatasheetError, match="no configuration file"):
        datasheet.collect(folder, root, ONLY_RICQ)


def test_benches_that_hold_the_core_name_its_view():
    row = datasheet.Row({"name": "power_down", "figure": "power_down.disabled_ua", "max": 10}, "ricq", ["tt"])
    extracted = ["build/extracted/ricq_qvco_core.reduced.spice"]
    assert datasheet.source(row, {}, extracted) == "extracted core"
    assert datasheet.source(row, {}, ["circuits/ricq_qvco_core.sp"]) == "schematic"
    configured = tomllib.loads((datasheet.ROOT / "signoff" / "ricq.toml").read_text())
    holding = {bench["name"] for bench in configured["bench"] if "ricq_qvco_core" in bench.get("cell", [])}
    assert holding - {"model"} == set(datasheet.CORE_BENCHES)
