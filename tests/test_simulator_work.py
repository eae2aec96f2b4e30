import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import simulator_work  # noqa: E402
from simulator_work import WorkError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "simulator_work"
NGSPICE = "cd {folder} && stdbuf -oL ngspice -b {folder}/run.sp\n"
CONVERT = "cd /project && bash -e -o pipefail -c 'python3 scripts/convert.py'\n"
POST = "cd /project && bash -e -o pipefail -c 'python3 scripts/sfdr.py'\n"

# 120 x 40, then 300 x 25 and 200 x 25
KNOWN_SUM = 17300


def put(folder, name, case=None, command=None, text=None):
    """A log as signoff leaves it, with its command line beside it when given."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    if case is not None:
        shutil.copy(CASES / case, path)
    else:
        path.write_text(text)
    if command is not None:
        (folder / (name + ".cmd")).write_text(command.format(folder=folder))
    return path


def deck_run(root, bench, corner, case):
    folder = root / "spec" / bench / corner
    return put(folder, "run.log", case, NGSPICE)


def command_run(root, corner="tt"):
    folder = root / "spec" / "convert" / corner
    put(folder / "deck0", "convert_ngspice.log", "convert_ngspice.log")
    return put(folder, "command.log", "command.log", CONVERT)


# ONE LOG
def test_pairs_of_one_report():
    assert simulator_work.pairs((CASES / "deck_rusage.log").read_text()) == [(120, 40)]


def test_pairs_of_two_circuits_in_order():
    assert simulator_work.pairs((CASES / "deck_two_runs.log").read_text()) == [(300, 25), (200, 25)]


def test_missing_equations_fail():
    with pytest.raises(WorkError, match="no circuit equations"):
        simulator_work.pairs((CASES / "deck_missing.log").read_text())


def test_garbled_number_fails():
    with pytest.raises(WorkError, match="unreadable"):
        simulator_work.pairs((CASES / "deck_garbled.log").read_text())


def test_equations_before_iterations_fail():
    text = "Circuit Equations = 40\nTotal iterations = 120\n"
    with pytest.raises(WorkError, match="without total iterations"):
        simulator_work.pairs(text)


def test_two_iterations_in_a_row_fail():
    text = "Total iterations = 120\nTotal iterations = 130\nCircuit Equations = 40\n"
    with pytest.raises(WorkError):
        simulator_work.pairs(text)


@pytest.mark.parametrize("line", ["Total iterations =", "Total iterations = -4", "Circuit Equations = 4e3",
                                  "Total iterations: 120"])
def test_odd_count_lines_fail(line):
    with pytest.raises(WorkError):
        simulator_work.pairs(f"{line}\nCircuit Equations = 40\n")


# SIGN-OFF FOLDERS
def test_known_sum_over_two_logs(tmp_path):
    root = tmp_path / "crimsar"
    deck_run(root, "sample", "tt", "deck_rusage.log")
    deck_run(root, "comparator_offset", "ss_cold", "deck_two_runs.log")
    put(root / "spec" / "sample" / "tt", "post.log", command=POST, text="sfdr_db = 91.98\n")
    benches, total = simulator_work.work([root])
    assert total == KNOWN_SUM
    assert benches == {"crimsar/spec/sample": [1, 4800], "crimsar/spec/comparator_offset": [2, 12500]}


def test_fault_reruns_count_apart(tmp_path):
    root = tmp_path / "crimsar"
    deck_run(root, "sample", "tt", "deck_rusage.log")
    deck_run(root / "faults" / "bias_diode_width" / "run", "comparator_noise", "tt", "deck_two_runs.log")
    benches, total = simulator_work.work([root])
    assert total == KNOWN_SUM
    assert benches["crimsar/faults/bias_diode_width/run/spec/comparator_noise"] == [2, 12500]


def test_sum_over_two_configurations(tmp_path):
    deck_run(tmp_path / "cdac", "cdac", "tt", "deck_rusage.log")
    deck_run(tmp_path / "crimsar", "sample", "tt", "deck_two_runs.log")
    assert simulator_work.work([tmp_path / "cdac", tmp_path / "crimsar"])[1] == KNOWN_SUM


def test_simulation_log_without_counts_fails(tmp_path):
    root = tmp_path / "crimsar"
    deck_run(root, "sample", "tt", "deck_rusage.log")
    put(root / "spec" / "sample" / "ff_hot", "run.log", command=NGSPICE, text="Circuit: * run at ff_hot\n")
    with pytest.raises(WorkError, match="without total iterations"):
        simulator_work.work([root])


def test_missing_line_in_a_folder_fails(tmp_path):
    root = tmp_path / "crimsar"
    deck_run(root, "sample", "tt", "deck_rusage.log")
    deck_run(root, "sample", "ss_cold", "deck_missing.log")
    with pytest.raises(WorkError):
        simulator_work.work([root])


def test_command_bench_counts_once(tmp_path):
    root = tmp_path / "crimsar"
    command_run(root)
    benches, total = simulator_work.work([root])
    assert benches == {"crimsar/spec/convert": [1, 93372 * 7621]}
    assert total == 93372 * 7621


def test_command_log_without_counts_fails(tmp_path):
    root = tmp_path / "crimsar"
    log = command_run(root)
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True)
                           if "Total iterations" not in line and "Circuit Equations" not in line))
    with pytest.raises(WorkError, match="without total iterations"):
        simulator_work.work([root])


def test_command_log_that_misses_a_rerun_fails(tmp_path):
    root = tmp_path / "crimsar"
    command_run(root)
    put(root / "spec" / "convert" / "tt" / "deck0", "convert_ngspice_retry1.log", "convert_ngspice.log")
    with pytest.raises(WorkError, match="differ"):
        simulator_work.work([root])


def test_ngspice_log_outside_any_run_fails(tmp_path):
    root = tmp_path / "crimsar"
    deck_run(root, "sample", "tt", "deck_rusage.log")
    put(root / "stray", "convert_ngspice.log", "convert_ngspice.log")
    with pytest.raises(WorkError, match="accounts for"):
        simulator_work.work([root])


def test_folder_without_simulations_fails(tmp_path):
    root = tmp_path / "cdac"
    put(root / "spec" / "cdac" / "tt", "post.log", command=POST, text="dnl_lsb = 0.13\n")
    with pytest.raises(WorkError, match="no simulation log"):
        simulator_work.work([root])


def test_missing_folder_fails(tmp_path):
    with pytest.raises(WorkError):
        simulator_work.work([tmp_path / "crimsar"])


# COMMAND LINE
def test_main_prints_the_sum(tmp_path, capsys):
    deck_run(tmp_path / "crimsar", "sample", "tt", "deck_rusage.log")
    deck_run(tmp_path / "crimsar", "sample", "ss_cold", "deck_two_runs.log")
    assert simulator_work.main([str(tmp_path / "crimsar")]) == 0
    assert f"simulator_work = {KNOWN_SUM}\n" in capsys.readouterr().out


@pytest.mark.parametrize("budget, status", [(KNOWN_SUM, 0), (KNOWN_SUM - 1, 1)])
def test_main_judges_the_budget(tmp_path, budget, status):
    deck_run(tmp_path / "crimsar", "sample", "tt", "deck_rusage.log")
    deck_run(tmp_path / "crimsar", "sample", "ss_cold", "deck_two_runs.log")
    assert simulator_work.main([str(tmp_path / "crimsar"), "--budget", str(budget)]) == status


def test_main_fails_on_a_garbled_log(tmp_path, capsys):
    deck_run(tmp_path / "crimsar", "sample", "tt", "deck_garbled.log")
    assert simulator_work.main([str(tmp_path / "crimsar")]) == 1
    assert "unreadable count" in capsys.readouterr().err
