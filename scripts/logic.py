#!/usr/bin/env python3
"""The SAR logic's self-checking bench and its reset test in Icarus. The reset test runs on the RTL
and on the synthesized gates, and reset_unknowns counts the unknown output bits of both."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "crimsar_sar.sv"
FRONTEND = ROOT / "model" / "crimsar_frontend.sv"
BENCH = ROOT / "benches" / "crimsar_sar_tb.sv"
RESET_BENCH = ROOT / "benches" / "crimsar_sar_reset_tb.sv"
GATES_WRAPPER = ROOT / "benches" / "crimsar_sar_gates.sv"
GATES = ROOT / "build" / "sar" / "crimsar_sar.v"
GATES_INPUTS = [RTL, ROOT / "synth" / "crimsar_sar.tcl"]
CELL_MODELS = ["sg13g2_stdcell.v", "sg13g2_udp.v"]

COMPILE_SECONDS = 120
RUN_SECONDS = 120
PRINTED_FAILURES = 100

# The kit's cell models have conditional edge paths that Icarus leaves out. Their delays are
# zero, so nothing is lost.
CELL_MODEL_NOTE = re.compile(r"^.*: sorry: ifnone with an edge-sensitive path is not supported\.$")

FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\S+\)$")
BENCH_TOTAL = re.compile(r"^logic bench failures = (\d+)$")
BENCH_CHECKED = re.compile(r"^logic bench checked (\d+) codes, (\d+) check points, (\d+) power-down entries; "
                           r"(\d+) zero-width SAMPLE pulses$")
BENCH_FAILURE = re.compile(r"^FAIL ([a-z_]+): (.+)$")
RESET_TOTAL = re.compile(r"^reset test unknowns = (\d+)$")
RESET_CHECKED = re.compile(r"^reset test checked (\d+) clock edges and (\d+) output changes$")
RESET_UNKNOWN = re.compile(r"^UNKNOWN (\d+) output bits at .+$")
RESET_REPORTED = 20


class LogicError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on PATH")
    return path


# OUTPUT PARSING
def ended(lines, what):
    """The lines before vvp's $finish line, which must be the last."""
    if not lines or not FINISH.match(lines[-1]):
        raise LogicError(f"{what}: the run did not reach $finish")
    return lines[:-1]


def parse_bench(text):
    """Failure count and messages of a logic bench run."""
    if "FATAL" in text:
        raise LogicError("logic bench: $fatal")
    lines = ended(text.splitlines(), "logic bench")
    messages = []
    checked = None
    total = None
    for line in lines:
        if BENCH_FAILURE.match(line) and total is None:
            messages.append(line)
        elif BENCH_CHECKED.match(line) and checked is None and total is None:
            checked = [int(value) for value in BENCH_CHECKED.match(line).groups()]
        elif BENCH_TOTAL.match(line) and total is None and checked is not None:
            total = int(BENCH_TOTAL.match(line)[1])
        else:
            raise LogicError(f"logic bench: unparsed line: {line!r}")
    if total is None:
        raise LogicError("logic bench: no total")
    codes, points, _, _ = checked
    if codes == 0 or points == 0:
        raise LogicError(f"logic bench: nothing was checked ({codes} codes, {points} check points)")
    if total != len(messages):
        raise LogicError(f"logic bench: total of {total} against {len(messages)} failure messages")
    return total, messages, checked


def parse_reset(text, what="reset test"):
    """Unknown output bits counted by a reset test run."""
    if "FATAL" in text:
        raise LogicError(f"{what}: $fatal")
    lines = ended(text.splitlines(), what)
    reported = 0
    checked = None
    total = None
    for line in lines:
        if RESET_UNKNOWN.match(line) and checked is None:
            reported += 1
        elif RESET_CHECKED.match(line) and checked is None:
            checked = [int(value) for value in RESET_CHECKED.match(line).groups()]
        elif RESET_TOTAL.match(line) and checked is not None and total is None:
            total = int(RESET_TOTAL.match(line)[1])
        else:
            raise LogicError(f"{what}: unparsed line: {line!r}")
    if total is None:
        raise LogicError(f"{what}: no total")
    if checked[0] == 0:
        raise LogicError(f"{what}: no clock edge was checked")
    if (total == 0) != (reported == 0) or reported > RESET_REPORTED:
        raise LogicError(f"{what}: {total} unknown bits against {reported} reports")
    return total


# BUILD AND RUN
def compile_bench(output, sources, top, defines=(), warnings=True):
    command = [tool("iverilog"), "-g2012", *(["-Wall"] if warnings else []), "-Wno-timescale", "-s", top,
               "-o", str(output), *(f"-D{define}" for define in defines), *map(str, sources)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=COMPILE_SECONDS)
    except subprocess.TimeoutExpired:
        raise LogicError(f"iverilog for {top} timed out after {COMPILE_SECONDS} s") from None
    notes = [line for line in (done.stdout + done.stderr).splitlines() if not CELL_MODEL_NOTE.match(line)]
    if done.returncode != 0 or not Path(output).is_file():
        raise LogicError(f"iverilog for {top} failed ({done.returncode}):\n" + "\n".join(notes))
    for line in notes:
        print(f"iverilog: {line}", file=sys.stderr)


def run_bench(vvp, log):
    try:
        done = subprocess.run([tool("vvp"), "-n", str(vvp)], cwd=Path(vvp).parent, capture_output=True,
                              text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{Path(vvp).name} timed out after {RUN_SECONDS} s") from None
    text = done.stdout + done.stderr
    Path(log).write_text(text, encoding="utf-8")
    if done.returncode != 0:
        raise LogicError(f"{Path(vvp).name} exited with {done.returncode}, see {log}")
    return text


def cell_models():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise LogicError("PDK_ROOT is not set, so the cell models cannot be found")
    folder = Path(kit) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    paths = [folder / name for name in CELL_MODELS]
    for path in paths:
        if not path.is_file():
            raise LogicError(f"no cell model {path}")
    return paths


def gate_netlist():
    if not GATES.is_file():
        raise LogicError(f"no gate netlist {GATES}: run make synth")
    for source in GATES_INPUTS:
        if source.stat().st_mtime > GATES.stat().st_mtime:
            raise LogicError(f"{GATES} is older than {source}: run make synth")
    return GATES


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    try:
        compile_bench(folder / "logic_bench.vvp", [RTL, FRONTEND, BENCH], "crimsar_sar_tb")
        compile_bench(folder / "reset_rtl.vvp", [RTL, RESET_BENCH], "crimsar_sar_reset_tb")
        # The cell models' specify blocks would bury the bench's own warnings under -Wall.
        compile_bench(folder / "reset_gates.vvp", [*cell_models(), gate_netlist(), GATES_WRAPPER, RESET_BENCH],
                      "crimsar_sar_reset_tb", defines=["DUT=crimsar_sar_gates"], warnings=False)

        failures, messages, checked = parse_bench(run_bench(folder / "logic_bench.vvp", folder / "logic_bench.log"))
        rtl_unknowns = parse_reset(run_bench(folder / "reset_rtl.vvp", folder / "reset_rtl.log"), "reset test, RTL")
        gate_unknowns = parse_reset(run_bench(folder / "reset_gates.vvp", folder / "reset_gates.log"),
                                    "reset test, gates")
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for message in messages[:PRINTED_FAILURES]:
        print(message)
    if len(messages) > PRINTED_FAILURES:
        print(f"and {len(messages) - PRINTED_FAILURES} more failures in {folder / 'logic_bench.log'}")
    print("logic bench checked {} codes, {} check points, {} power-down entries; {} zero-width SAMPLE pulses"
          .format(*checked))
    print(f"reset test: {rtl_unknowns} unknown output bits on the RTL and {gate_unknowns} on the gates")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {rtl_unknowns + gate_unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
