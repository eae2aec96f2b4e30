#!/usr/bin/env python3
"""Simulator work of a sign-off: the sum over its ngspice runs of total iterations times circuit equations."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

COUNT = re.compile(r"\s*(Total iterations|Circuit Equations)\s*=\s*(\S*)\s*$", re.I)
MENTION = re.compile(r"total iterations|circuit equations", re.I)
# ngspice leaves one of these in every log that it wrote, and its banner on the stderr of a
# command that started it.
NGSPICE = re.compile(r"^(\*\* ngspice-\d+|ngspice-\d+ done|Circuit: )", re.M)


class WorkError(Exception):
    pass


# ONE LOG
def pairs(text, name="log"):
    """(total iterations, circuit equations) of every rusage or acct report in a log, in order."""
    found, iterations = [], None
    for number, line in enumerate(text.splitlines(), 1):
        if not MENTION.search(line):
            continue
        match = COUNT.fullmatch(line)
        if match is None or not match[2].isdigit():
            raise WorkError(f"{name}:{number}: unreadable count: {line.strip()}")
        value = int(match[2])
        if match[1].lower() == "total iterations":
            if iterations is not None:
                raise WorkError(f"{name}:{number}: total iterations without circuit equations before it")
            iterations = value
        else:
            if iterations is None:
                raise WorkError(f"{name}:{number}: circuit equations without total iterations")
            found.append((iterations, value))
            iterations = None
    if iterations is not None:
        raise WorkError(f"{name}: the last total iterations has no circuit equations")
    return found


def is_ngspice_output(text):
    return NGSPICE.search(text) is not None


# SIGN-OFF FOLDERS
def bench_label(path, root):
    """The configuration, fault and bench that a log belongs to, without its corner."""
    parts = path.relative_to(root.parent).parts[:-1]
    if "spec" in parts:
        last = len(parts) - 1 - parts[::-1].index("spec")
        parts = parts[:last + 2]
    return "/".join(parts)


def simulation_logs(root):
    """Every simulation log under one configuration's output folder, as (path, label, pairs).

    signoff writes the command line of each tool's log beside it (NAME.log.cmd). A log whose
    command runs ngspice, or that holds ngspice's output, is a simulation log. A bench command
    writes its own ngspice logs, with no command line beside them, and must print their counts in
    its log, so those logs are checked against it and not added a second time."""
    root = Path(root)
    if not root.is_dir():
        raise WorkError(f"{root} is not a folder")
    logs, written = [], []
    for path in sorted(root.rglob("*.log")):
        if not path.is_file():
            continue
        text = path.read_text(errors="replace")
        command = path.with_name(path.name + ".cmd")
        if command.is_file():
            if re.search(r"\bngspice\b", command.read_text()) or is_ngspice_output(text):
                found = pairs(text, str(path))
                if not found:
                    raise WorkError(f"{path}: a simulation log without total iterations and circuit equations")
                logs.append((path, bench_label(path, root), found))
        elif is_ngspice_output(text):
            written.append((path, pairs(text, str(path))))
    if not logs:
        raise WorkError(f"{root} holds no simulation log")

    # NGSPICE LOGS OF BENCH COMMANDS
    owned = defaultdict(list)
    for path, found in written:
        if not found:
            raise WorkError(f"{path}: an ngspice log without total iterations and circuit equations")
        owners = [log for log, _, _ in logs if path.is_relative_to(log.parent)]
        if not owners:
            raise WorkError(f"{path}: an ngspice log that no logged command accounts for")
        owned[max(owners, key=lambda log: len(log.parts))] += found
    for log, _, found in logs:
        if log in owned and sorted(owned[log]) != sorted(found):
            raise WorkError(f"{log}: its counts {sorted(found)} differ from those of the ngspice logs "
                            f"beside it {sorted(owned[log])}")
    return logs


def work(roots):
    """Per-bench (runs, work) and the whole sum over the given output folders."""
    benches = defaultdict(lambda: [0, 0])
    for root in roots:
        for _, label, found in simulation_logs(root):
            benches[label][0] += len(found)
            benches[label][1] += sum(iterations * equations for iterations, equations in found)
    return dict(benches), sum(total for _, total in benches.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path, help="output folders of signoff run, build/signoff/NAME")
    parser.add_argument("--budget", type=int, help="fail above this sum")
    arguments = parser.parse_args(argv)

    try:
        benches, total = work(arguments.folders)
    except (WorkError, OSError) as error:
        print(f"simulator work failed: {error}", file=sys.stderr)
        return 1

    width = max(len(label) for label in benches)
    for label, (runs, subtotal) in sorted(benches.items()):
        print(f"{label:<{width}}  {runs:4d} runs  {subtotal:15d}")
    runs = sum(count for count, _ in benches.values())
    print(f"simulator_work = {total}")
    print(f"simulator_runs = {runs}")
    if arguments.budget is not None:
        print(f"simulator_budget = {arguments.budget}")
    if arguments.budget is not None and total > arguments.budget:
        print(f"simulator work of {total} is over its budget of {arguments.budget}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
