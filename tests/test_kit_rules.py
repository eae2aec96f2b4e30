import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "kit_rules"
SCRIPT = ROOT / "scripts" / "kit_rules.py"
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable
RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]
LINE = re.compile(r"^(?P<rule>\S+): (?P<count>\d+) violations?, (?P<rest>.*)$")

# The GDS files are written by the interpreter that runs the script, so a missing klayout
# fails every test here instead of skipping them.
BUILDER = """
import json
import sys
import klayout.db as db

for job in json.load(sys.stdin):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, rectangles in job["cells"].items():
        cell = layout.create_cell(name)
        for layer, datatype, *corners in rectangles:
            cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*corners))
    layout.write(job["out"])
"""

# EXPECTED RESULTS
# Per case: exit status and, for the rules that have something to say, the violation count and
# either the worst figure in um or a phrase. Rules left out must report no violation.
EXPECTED = {
    "lub_far": (1, {"LU.b": (1, 20.05)}),
    "lub_near": (0, {"LU.b": (0, 19.95)}),
    "lub_middle": (1, {"LU.b": (1, 20.05)}),
    "lub_diagonal": (1, {"LU.b": (1, 20.046)}),
    "lub_uncontacted": (1, {"LU.b": (1, "no substrate tie")}),
    "lub_nwell": (0, {"LU.b": (0, "no N+ area")}),
    "lub_two_ab": (1, {"LU.b": (2, 21.0)}),
    "lub_two_ba": (1, {"LU.b": (2, 21.0)}),
    "plain_metal": (0, {"LU.b": (0, "no N+ area"), "M1.e": (0, "no wide line"), "M2.e": (0, "no wide line")}),
    "m1_fail": (1, {"M1.e": (1, 0.21)}),
    "m1_pass": (0, {"M1.e": (0, 0.23)}),
    "m1_narrow": (0, {"M1.e": (0, "no wide line")}),
    "m1_short_run": (0, {"M1.e": (0, "no space below")}),
    "m2_two_wide": (1, {"M2.e": (1, 0.22)}),
    "m2_two_ab": (1, {"M2.e": (2, 0.21)}),
    "m2_two_ba": (1, {"M2.e": (2, 0.21)}),
    "m3_fail": (1, {"M3.e": (1, 0.23)}),
    "m3_pass": (0, {"M3.e": (0, 0.25)}),
    "m3_narrow": (0, {"M3.e": (0, "no wide line")}),
    "m4_wide_fail": (1, {"M4.f": (1, 0.59), "M4.e": (0, "no space below")}),
    "m4_wide_pass": (0, {"M4.f": (0, 0.61)}),
    "m4_wide_short_run": (0, {"M4.f": (0, "no space below"), "M4.e": (0, 0.30)}),
    "tm2_fail": (1, {"TM2.bR": (1, 4.9)}),
    "tm2_pass": (0, {"TM2.bR": (0, 5.1)}),
    "tm2_short_run": (0, {"TM2.bR": (0, "no space below")}),
    "tm2_inductor": (0, {"TM2.bR": (0, "no wide line")}),
}


def read_case(name):
    rectangles = []
    for number, line in enumerate((CASES / f"{name}.txt").read_text().splitlines(), start=1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        assert len(fields) == 6, f"{name}.txt:{number}: expected LAYER DATATYPE x1 y1 x2 y2"
        rectangles.append([int(fields[0]), int(fields[1])] + [float(field) for field in fields[2:]])
    return rectangles


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit_rules")
    jobs = [{"out": str(folder / f"{name}.gds"), "cells": {"TOP": read_case(name)}} for name in EXPECTED]
    jobs.append({"out": str(folder / "two_tops.gds"),
                 "cells": {"LATCHUP": read_case("lub_far"), "WIRES": read_case("m1_fail")}})
    built = subprocess.run([PYTHON, "-c", BUILDER], input=json.dumps(jobs), capture_output=True, text=True)
    assert built.returncode == 0, f"{PYTHON} cannot write GDS with klayout.db:\n{built.stderr}"
    return folder


def run(*arguments):
    return subprocess.run([PYTHON, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


@pytest.fixture(scope="module")
def checked(gds):
    """The script's result for a case, run once per case."""
    results = {}

    def result(name):
        if name not in results:
            results[name] = run(gds / f"{name}.gds")
        return results[name]
    return result


def report(result):
    lines = result.stdout.splitlines()
    rules = {}
    for line in lines[:-1]:
        match = LINE.match(line)
        assert match, f"unexpected line {line!r}"
        rules[match["rule"]] = (int(match["count"]), match["rest"])
    return rules, lines[-1]


# INTERPRETER
def test_interpreter_imports_klayout():
    result = subprocess.run([PYTHON, "-c", "import klayout.db"], capture_output=True, text=True)
    assert result.returncode == 0, f"{PYTHON} cannot import klayout.db:\n{result.stderr}"


# KNOWN LAYOUTS
@pytest.mark.parametrize("name", EXPECTED)
def test_case(checked, name):
    status, expected = EXPECTED[name]
    result = checked(name)
    assert result.returncode == status, result.stdout + result.stderr

    rules, verdict = report(result)
    assert list(rules) == RULES
    assert verdict == ("kit rules: pass" if status == 0 else "kit rules: FAIL")
    for rule, (count, rest) in rules.items():
        want_count, want = expected.get(rule, (0, None))
        assert count == want_count, f"{rule}: {rest}"
        if isinstance(want, float):
            figure = float(re.search(r"(\d+\.\d+) um", rest)[1])
            assert figure == pytest.approx(want, abs=0.0015), f"{rule}: {rest}"
            assert re.search(r" at \(-?\d+\.\d+, -?\d+\.\d+\) um$", rest), f"{rule}: {rest}"
        elif want is not None:
            assert want in rest, f"{rule}: {rest}"


def test_far_end_is_judged_not_near_end(checked):
    rules, _ = report(checked("lub_far"))
    assert rules["LU.b"][1].endswith("at (19.050, 0.000) um")


@pytest.mark.parametrize("pair, rule, worst", [
    (("lub_two_ab", "lub_two_ba"), "LU.b", "21.000 um from a substrate tie (limit 20.000 um) at (20.000, 50.000) um"),
    (("m2_two_ab", "m2_two_ba"), "M2.e", "0.210 um (limit 0.240 um) at (0.605, 2.500) um"),
])
def test_worst_of_two_does_not_depend_on_order(checked, pair, rule, worst):
    first, second = (report(checked(name))[0] for name in pair)
    assert first == second
    assert first[rule][0] == 2
    assert first[rule][1].endswith(worst)


# CELL CHOICE
def test_several_top_cells_need_a_name(gds):
    result = run(gds / "two_tops.gds")
    assert result.returncode == 2
    assert "top cells" in result.stderr
    assert "pass" not in result.stdout


def test_named_cell_is_checked(gds):
    result = run(gds / "two_tops.gds", "--cell", "WIRES")
    assert result.returncode == 1
    rules, _ = report(result)
    assert rules["M1.e"][0] == 1
    assert "no N+ area" in rules["LU.b"][1]


def test_missing_cell_fails(gds):
    result = run(gds / "lub_near.gds", "--cell", "NOPE")
    assert result.returncode == 2
    assert "no cell named NOPE" in result.stderr
    assert result.stdout == ""


# BAD INPUT
def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "cannot read" in result.stderr
    assert result.stdout == ""


def test_garbled_text_fails():
    result = run(CASES / "garbled.txt")
    assert result.returncode == 2
    assert "not a GDS file" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("content", [b"", bytes(range(256)) * 4, b"\x00\x06\x00\x02" + bytes(range(255, -1, -1)) * 4])
def test_garbled_bytes_fail(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    result = run(path)
    assert result.returncode == 2
    assert result.stdout == ""


def test_truncated_gds_fails(gds, tmp_path):
    whole = (gds / "lub_far.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    result = run(path)
    assert result.returncode == 2
    assert "cannot read" in result.stderr
    assert result.stdout == ""
