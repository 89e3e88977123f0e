"""Datasheet and record scripts"""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

from datasheet import (  # noqa: E402
    DatasheetError, build, markdown_rows, read_thd, read_tuning, thd_comparison, worst_by_corner)
from record_signoff import RecordError, read_values, write_record  # noqa: E402

CASES = Path(__file__).parent / "cases" / "datasheet"
CORNERS = ["tt", "ss_cold", "ss_hot"]


def records(*entries):
    return [{"row": "row", "where": where, "value": value} for where, value in entries]


@pytest.mark.parametrize("spec, values, expected", [
    ({"max": 5}, [1.0, 3.0], 3.0),
    ({"min": 0}, [1.0, 3.0], 1.0),
    ({"min": -1.5, "max": 1.5}, [0.4, -1.2], -1.2),
    ({"min": 1.0, "max": 1.2}, [1.02, 1.19], 1.19),
])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_row_in_both_orders(spec, values, expected, order):
    wheres = ["tt", "tt cmoff=0.1 sample 3"]
    entries = list(zip(wheres, values))[::order] + [("ss_hot", 0.5)]
    table = worst_by_corner(records(*entries), {"row": spec}, CORNERS)
    assert table["row"]["tt"] == expected
    assert table["row"]["ss_hot"] == 0.5
    assert "ss_cold" not in table["row"]


def test_sigma_row_is_read_at_its_corner():
    table = worst_by_corner(records(("tt, sigma of 20 samples", 3.35)), {"row": {"max": 2}}, CORNERS)
    assert table["row"] == {"tt": 3.35}


def test_unknown_corner_fails():
    with pytest.raises(DatasheetError, match="unknown corner"):
        worst_by_corner(records(("ff_typ", 1.0)), {"row": {"max": 5}}, CORNERS)


def test_missing_record_fails(tmp_path):
    with pytest.raises(DatasheetError, match="signoff_ambgmc.md: record not found"):
        build(tmp_path, tmp_path / "plots", tmp_path / "datasheet.md")
    assert not (tmp_path / "datasheet.md").exists()


@pytest.mark.parametrize("name, message", [
    ("values_bad_header.csv", "header"),
    ("values_not_number.csv", "line 3: value '1.5x' is not a number"),
    ("missing.csv", "not found"),
])
def test_garbled_values_fail(name, message):
    with pytest.raises(RecordError, match=message):
        read_values(CASES / name)


def test_tuning_with_wrong_header_fails():
    with pytest.raises(DatasheetError, match="header"):
        read_tuning(CASES / "tuning_bad_header.csv", CORNERS)


def test_tuning_without_every_code_fails(tmp_path):
    path = tmp_path / "tuning.csv"
    lines = ["corner,code,fc_mhz,gd_ns,gd_variation_ns"]
    lines += [f"{corner},{code},{220 / (1 + code / 10):.4g},2.9,0.1" for corner in CORNERS for code in range(15)]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError, match="codes 0 to 15"):
        read_tuning(path, CORNERS)


def test_thd_with_text_value_fails():
    with pytest.raises(DatasheetError, match="line 3: thd_db 'n/a'"):
        read_thd(CASES / "thd_not_number.csv")


def test_markdown_rows_keep_escaped_pipes():
    lines = ["| Row | Limit |", "|---|---|", "| vdd - \\|Vth,p\\| of the diode | at least 50 |"]
    assert list(markdown_rows(lines)) == [["Row", "Limit"], ["vdd - |Vth,p| of the diode", "at least 50"]]


COMPARISON = "| Netlist | THD (dB) | HD3 (dB) |\n|---|---|---|\n| Model | -53.79 | -53.79 |\n| Transistors | {} | -45.94 |\n"


def test_thd_comparison_reads_both_netlists(tmp_path):
    page = tmp_path / "thd.md"
    page.write_text(COMPARISON.format("-44.10"))
    assert thd_comparison(page) == (-53.79, -44.10)


@pytest.mark.parametrize("transistors", ["failed", ""])
def test_thd_comparison_without_transistor_figure_fails(tmp_path, transistors):
    page = tmp_path / "thd.md"
    page.write_text(COMPARISON.format(transistors))
    with pytest.raises(DatasheetError, match="no THD of the transistors"):
        thd_comparison(page)


def test_record_copies_values_and_states_verdict(tmp_path):
    page = write_record(CASES / "run", tmp_path)
    assert (tmp_path / "signoff_example.csv").read_text() == (CASES / "run" / "spec" / "values.csv").read_text()
    text = page.read_text()
    assert "| Command | `signoff run signoff/example.toml` |" in text
    assert "| Verdict | SIGNOFF OPEN |" in text
    assert "| gain at every code | at most 2 | 1.5 |" in text


@pytest.mark.parametrize("remove", ["report.json", "spec/table.md", "spec/values.csv"])
def test_record_of_incomplete_run_fails(tmp_path, remove):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    (run / remove).unlink()
    with pytest.raises(RecordError, match="not found"):
        write_record(run, tmp_path / "records")
    assert not (tmp_path / "records").exists()


def test_record_with_wrong_header_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    shutil.copyfile(CASES / "values_bad_header.csv", run / "spec" / "values.csv")
    with pytest.raises(RecordError, match="header"):
        write_record(run, tmp_path / "records")
