import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402

SOURCES = {"power_fast": "schematic", "model_sndr": "model", "model_dnl": "model"}


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "SOURCES", SOURCES)
    folder = tmp_path / "spec"
    folder.mkdir()
    for name in ("table.md", "values.csv"):
        shutil.copy(CASE / name, folder / name)
    return folder


def limits():
    return datasheet.read_limits([CASE / "limits.toml"])


def fom_lines(lines):
    return [line for line in lines if "fJ" in line]


# TABLES
def test_rows_figures_and_runs(run):
    lines = datasheet.tables(limits(), [(run, "the test run")])
    text = "\n".join(lines)
    assert "| power_fast: Fast-range power | at most 150 uW | 24.78 uW at tt | schematic | met on the schematic | 1 |" in text
    assert "60.35 dB at tt; 59.49 dB at ff_hot" in text
    assert "0.1 to 0.3 LSB at tt, seeds 1 to 2" in text
    assert "1. the test run" in text


def test_walden_figure_of_merit_known_answer(run):
    # ENOB (60.35 - 1.76) / 6.02 = 9.7326 bits, 2^ENOB = 850.9, 24.784 uW / 850.9 / 1 MHz = 29.13 fJ
    lines = fom_lines(datasheet.tables(limits(), [(run, "run")]))
    assert lines[0] == "| 60.35 dB at tt | 9.73 bits | 24.78 uW | 1 MS/s | 29.1 fJ a conversion step |"
    assert lines[1].startswith("| 59.49 dB at ff_hot | 9.59 bits |")


def test_doubled_power_doubles_the_figure_of_merit(run):
    values = run / "values.csv"
    values.write_text(values.read_text().replace("power_fast,tt,24.784", "power_fast,tt,49.568"))
    assert "58.3 fJ" in fom_lines(datasheet.tables(limits(), [(run, "run")]))[0]


@pytest.mark.parametrize("order", [("60.35", "59.49"), ("59.49", "60.35")])
def test_worst_sndr_is_the_lower_in_either_order(run, order):
    values = run / "values.csv"
    text = values.read_text()
    text = text.replace("model_sndr,tt,60.35", "model_sndr,tt,TT").replace("model_sndr,ff_hot,59.49", "model_sndr,ff_hot,FF")
    values.write_text(text.replace("TT", order[0]).replace("FF", order[1]))
    lines = fom_lines(datasheet.tables(limits(), [(run, "run")]))
    worst = "ff_hot" if order[1] == "59.49" else "tt"
    assert lines[-1].startswith(f"| 59.49 dB at {worst} |")


# BAD INPUTS
def test_truncated_values_fail(run):
    values = run / "values.csv"
    values.write_text(values.read_text().rstrip("\n").rsplit(",", 2)[0] + "\n")
    with pytest.raises(datasheet.DatasheetError, match="expected 5 fields"):
        datasheet.tables(limits(), [(run, "run")])


def test_garbled_value_fails(run):
    values = run / "values.csv"
    values.write_text(values.read_text().replace("24.784", "24,784x"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.tables(limits(), [(run, "run")])


def test_missing_table_fails(run):
    (run / "table.md").unlink()
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.tables(limits(), [(run, "run")])


def test_unknown_table_line_fails(run):
    table = run / "table.md"
    table.write_text(table.read_text().replace("| Model SNDR |", "| Model SNR |"))
    with pytest.raises(datasheet.DatasheetError, match="no row of the limits files"):
        datasheet.tables(limits(), [(run, "run")])


def test_row_without_a_source_fails(run, monkeypatch):
    monkeypatch.setattr(datasheet, "SOURCES", {"power_fast": "schematic", "model_sndr": "model"})
    with pytest.raises(datasheet.DatasheetError, match="no source"):
        datasheet.tables(limits(), [(run, "run")])


def test_row_in_two_runs_fails(run):
    with pytest.raises(datasheet.DatasheetError, match="two runs"):
        datasheet.tables(limits(), [(run, "first"), (run, "second")])


def test_unmeasured_row_is_listed(run):
    values = run / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if "model_dnl" not in line))
    text = "\n".join(datasheet.tables(limits(), [(run, "run")]))
    assert "| model_dnl: Model \\|DNL\\| with mismatch | at most 0.8 LSB | none | model | not measured |  |" in text


# DOCUMENT
def test_rewrite_replaces_only_the_marked_lines(tmp_path):
    document = tmp_path / "datasheet.md"
    shutil.copy(CASE / "document.md", document)
    text = datasheet.rewrite(document, ["new line"])
    assert "old lines" not in text
    assert text.startswith("Design text above the tables.\n")
    assert text.endswith("<!-- END TABLES -->\n\nText below the tables.\n")
    assert f"{datasheet.BEGIN}\nnew line\n{datasheet.END}" in text


def test_missing_marker_fails(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text((CASE / "document.md").read_text().replace(datasheet.END, ""))
    with pytest.raises(datasheet.DatasheetError, match="marker"):
        datasheet.rewrite(document, ["new line"])
