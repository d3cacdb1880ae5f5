"""Performance table of the datasheet."""

import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_table  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
RUN = CASES / "datasheet_run"
CONFIG = CASES / "datasheet_config.toml"


def rows():
    return {row[0]: row for row in datasheet_table.table_rows([RUN], [CONFIG])}


def test_conversion_keeps_the_sign_of_each_corner():
    row = rows()["conversion_typ"]
    assert row[2] == "21: -2.50"
    assert row[3] == "21: +0.25"
    assert row[-1] == "met"


def test_figure_and_limit_of_a_plain_row():
    row = rows()["power"]
    assert row[1] == "at most 0.4 mW"
    assert row[2] == "0.375"
    assert row[3:6] == ["", "", ""]


def test_garbled_value_fails(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    values = tmp_path / "run" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("0.375", "lots"))
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table_rows([tmp_path / "run"], [CONFIG])


def test_missing_signed_error_fails(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    (tmp_path / "run" / "spec" / "conversion" / "tt_code_21" / "post.log").write_text("code = 18\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table_rows([tmp_path / "run"], [CONFIG])


def test_missing_run_fails(tmp_path):
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table_rows([tmp_path / "nothing"], [CONFIG])


def test_readme_without_markers_fails():
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.replace_block("no table here\n", "| a |\n")


def test_readme_block_is_replaced():
    text = f"before\n{datasheet_table.BEGIN}\nold\n{datasheet_table.END}\nafter\n"
    assert datasheet_table.replace_block(text, "new\n") == f"before\n{datasheet_table.BEGIN}\nnew\n{datasheet_table.END}\nafter\n"


def test_worst_sample_of_a_max_row_in_both_orders():
    spec = {"name": "dnl", "max": 0.8}
    assert datasheet_table.worst_sample(spec, [(0.7, "tt sample 2"), (0.3, "tt sample 1")]) == "0.700 (worst of 2 samples, sample 2)"
    assert datasheet_table.worst_sample(spec, [(0.3, "tt sample 1"), (0.7, "tt sample 2")]) == "0.700 (worst of 2 samples, sample 2)"


def test_worst_sample_of_a_min_row_is_the_least():
    spec = {"name": "margin", "min": 0}
    assert datasheet_table.worst_sample(spec, [(0.5, "tt sample 1"), (-0.2, "tt sample 2")]) == "-0.200 (worst of 2 samples, sample 2)"


def test_sample_given_twice_fails():
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.worst_sample({"name": "dnl", "max": 1}, [(0.1, "tt sample 1"), (0.2, "tt sample 1")])
