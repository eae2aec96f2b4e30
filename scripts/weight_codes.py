#!/usr/bin/env python3
"""Codes that a SAR with the cdac bench's group weights gives for the convert bench's own inputs."""

import argparse
import math
import re
import sys

from cdac_dnl import BITS, CODES, LSB_V, read_weights, transitions, worst

LINE = re.compile(r"deck\s+(?P<deck>\d+)\s+(?P<time>\S+)\s+us\s+(?P<delay>\S+)\s+ns\s+(?P<input>\S+)\s+mV"
                  r"\s+code\s+(?P<code>\d+)\s+ideal\s+(?P<ideal>\S+)")


def read_codes(path):
    """[(time in s, input in V at the fitted instant, code)], one a conversion in the order of the
    codes.txt that the convert bench writes."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if not lines:
        raise ValueError(f"{path}: no conversions")

    rows = []
    for number, line in enumerate(lines, start=1):
        match = LINE.fullmatch(line.strip())
        if match is None:
            raise ValueError(f"{path}:{number}: not a conversion line: {line.strip()!r}")
        try:
            value, time, *others = (float(match[name]) for name in ("input", "time", "delay", "ideal"))
        except ValueError:
            raise ValueError(f"{path}:{number}: a field is no number: {line.strip()!r}") from None
        code = int(match["code"])
        if not all(math.isfinite(field) for field in (value, time, *others)) or code >= CODES:
            raise ValueError(f"{path}:{number}: input {match['input']} mV or code {code} out of range")
        rows.append((time * 1e-6, value * 1e-3, code))
    return rows


def sar_code(weights, value):
    """Code of a differential input in V under merged-capacitor switching.

    Bit b is set when the input is at or above the levels of the groups already decided, each at
    +weight where its bit is set and -weight where not. Group b moves after bit b is decided and
    the dummy (group 0) never moves, so the result matches cdac_dnl.transitions() for any weights.
    """
    residue = value / LSB_V
    code = 0
    for bit in range(BITS - 1, -1, -1):
        if residue >= 0:
            code |= 1 << bit
            if bit:
                residue -= weights[bit]
        elif bit:
            residue += weights[bit]
    return code


def exact_code(weights, value, code):
    """Code plus the input's place between that code's two transition levels, or None at the ends."""
    if not 0 < code < CODES - 1:
        return None
    levels = transitions(weights)
    lower, upper = levels[code - 1], levels[code]
    return code + (value / LSB_V - lower) / (upper - lower)


def compare(weights, rows):
    """[(time, input, code from the weights, code of the transistors, difference)]."""
    return [(time, value, sar_code(weights, value), code, sar_code(weights, value) - code)
            for time, value, code in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("weights", help="group weights in LSB, as the cdac bench writes them")
    parser.add_argument("codes", help="codes.txt of a convert run")
    arguments = parser.parse_args(argv)
    try:
        weights = read_weights(arguments.weights)
        table = compare(weights, read_codes(arguments.codes))
    except ValueError as error:
        print(f"weight_codes: {error}", file=sys.stderr)
        return 1

    print("conversion  time us  input mV  weights  exact  transistors  difference")
    for index, (time, value, predicted, code, difference) in enumerate(table):
        exact = exact_code(weights, value, predicted)
        place = f"{exact:7.2f}" if exact is not None else "      -"
        print(f"{index:10d} {time * 1e6:8.4f} {value * 1e3:9.2f} {predicted:8d} {place} {code:12d} {difference:+11d}")
    index, difference = worst([row[-1] for row in table])
    print(f"worst_difference_code = {difference:+d}")
    print(f"worst_conversion = {index}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
