import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import convert  # noqa: E402
from convert import ConvertError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_first_run_alone():
    last = Path("deck0/convert_ngspice.log")
    assert convert.run_logs(last) == [last]


def test_stalled_runs_come_before_the_last():
    logs = convert.run_logs(Path("deck1/convert_ngspice_retry2.log"))
    assert logs == [Path("deck1/convert_ngspice.log"), Path("deck1/convert_ngspice_retry1.log"),
                    Path("deck1/convert_ngspice_retry2.log")]


def test_work_of_one_run(tmp_path):
    log = tmp_path / "convert_ngspice.log"
    shutil.copy(CASES / "ngspice_clean.log", log)
    assert convert.run_work(log) == (26113, 7504)


def test_run_without_counts_fails():
    with pytest.raises(ConvertError):
        convert.run_work(CASES / "ngspice_aborted.log")


def test_run_with_two_reports_fails(tmp_path):
    text = (CASES / "ngspice_clean.log").read_text()
    log = tmp_path / "convert_ngspice.log"
    log.write_text(text + text)
    with pytest.raises(ConvertError, match="not one"):
        convert.run_work(log)


def test_garbled_count_fails(tmp_path):
    log = tmp_path / "convert_ngspice.log"
    log.write_text((CASES / "ngspice_clean.log").read_text().replace("Circuit Equations = 7504",
                                                                       "Circuit Equations = 75O4"))
    with pytest.raises(ConvertError, match="unreadable"):
        convert.run_work(log)
