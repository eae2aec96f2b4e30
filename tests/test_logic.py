import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import logic  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "logic"


def case(name):
    return (CASES / name).read_text(encoding="utf-8")


# LOGIC BENCH
def test_clean_bench_has_no_failures():
    failures, messages, checked = logic.parse_bench(case("bench_clean.txt"))
    assert failures == 0
    assert messages == []
    assert checked == [169, 5705, 5, 5]


def test_failing_bench_counts_every_message():
    failures, messages, _ = logic.parse_bench(case("bench_failures.txt"))
    assert failures == 22
    assert len(messages) == 22
    assert sum(message.startswith("FAIL pd_top: ") for message in messages) == 5
    assert messages[0].startswith("FAIL pd_quiet: power-up, power-down: ")


def test_truncated_bench_raises():
    with pytest.raises(logic.LogicError, match=r"\$finish"):
        logic.parse_bench(case("bench_truncated.txt"))


def test_fatal_bench_raises():
    text = case("bench_clean.txt").splitlines()[0] + "\nFATAL: benches/crimsar_sar_tb.sv:200: stopped\n"
    with pytest.raises(logic.LogicError, match="fatal"):
        logic.parse_bench(text)


def test_bench_without_total_raises():
    lines = case("bench_clean.txt").splitlines()
    with pytest.raises(logic.LogicError, match="no total"):
        logic.parse_bench("\n".join(lines[:1] + lines[2:]))


def test_total_that_disagrees_with_the_messages_raises():
    text = case("bench_failures.txt").replace("logic bench failures = 22", "logic bench failures = 21")
    with pytest.raises(logic.LogicError, match="21 against 22"):
        logic.parse_bench(text)


def test_unparsed_bench_line_raises():
    lines = case("bench_clean.txt").splitlines()
    with pytest.raises(logic.LogicError, match="unparsed"):
        logic.parse_bench("\n".join(["VCD info: dumpfile opened"] + lines))


def test_bench_that_checked_no_code_raises():
    text = case("bench_clean.txt").replace("checked 169 codes", "checked 0 codes")
    with pytest.raises(logic.LogicError, match="nothing was checked"):
        logic.parse_bench(text)


# RESET TEST
def test_clean_reset_test_has_no_unknowns():
    assert logic.parse_reset(case("reset_clean.txt")) == 0


def test_reset_test_counts_unknown_bits():
    assert logic.parse_reset(case("reset_unknowns.txt")) == 1032


def test_truncated_reset_test_raises():
    with pytest.raises(logic.LogicError, match=r"\$finish"):
        logic.parse_reset(case("reset_truncated.txt"))


def test_fatal_reset_test_raises():
    with pytest.raises(logic.LogicError, match="fatal"):
        logic.parse_reset("FATAL: benches/crimsar_sar_reset_tb.sv:90: stopped\n       Time: 0  Scope: x\n")


def test_reset_total_without_reports_raises():
    text = case("reset_clean.txt").replace("unknowns = 0", "unknowns = 4")
    with pytest.raises(logic.LogicError, match="4 unknown bits against 0 reports"):
        logic.parse_reset(text)


def test_reset_test_with_no_clock_edge_raises():
    text = case("reset_clean.txt").replace("checked 266 clock edges", "checked 0 clock edges")
    with pytest.raises(logic.LogicError, match="no clock edge"):
        logic.parse_reset(text)


# BUILD AND RUN
def test_failed_compile_raises(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken;\n  initial $display(\n", encoding="ascii")
    with pytest.raises(logic.LogicError, match="iverilog for broken failed"):
        logic.compile_bench(tmp_path / "broken.vvp", [source], "broken")


def test_vvp_that_cannot_run_raises(tmp_path):
    with pytest.raises(logic.LogicError, match="exited with"):
        logic.run_bench(tmp_path / "missing.vvp", tmp_path / "missing.log")
