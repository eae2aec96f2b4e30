#!/usr/bin/env python3
"""Worst DNL and reach of the converter from the group weights that the cdac bench measures."""

import argparse
import math
import sys

GROUPS = list(range(9, -1, -1))
BITS = 10
CODES = 1 << BITS
LSB_V = 2.0 / CODES  # 2 V differential full scale


def read_weights(path):
    """{group: step in LSB} from the wrdata table (columns group, weight) that the cdac bench writes."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if not lines or [name.lower() for name in lines[0]] != ["group", "weight"]:
        raise ValueError(f"{path}: expected the columns group weight")

    weights = {}
    for number, fields in enumerate(lines[1:], start=2):
        try:
            group, weight = (float(field) for field in fields)
        except ValueError:
            raise ValueError(f"{path}:{number}: expected two numbers, got {' '.join(fields)!r}") from None
        if not math.isfinite(weight) or weight <= 0:
            raise ValueError(f"{path}:{number}: group {group:g} has no positive weight")
        weights[group] = weight
    if list(weights) != GROUPS:
        raise ValueError(f"{path}: expected groups 9 to 0 in order, got {', '.join(f'{g:g}' for g in weights)}")
    return {int(group): weight for group, weight in weights.items()}


def transitions(weights):
    """Transition levels T(1) to T(1023) in LSB, about mid-scale.

    Under merged-capacitor switching the last bit needs no capacitor, so group g moves after
    bit g and the dummy (group 0) never moves. T(k) is where the bit that code k sets last
    flips: the input is then held against every group above that bit, each at +weight where
    k has its bit set and -weight where not. With ideal groups (256 down to 1 LSB) T(k) is
    k - 512, the sum of the bit weights of k less 512.
    """
    levels = []
    for code in range(1, CODES):
        last = (code & -code).bit_length() - 1
        levels.append(sum(weights[group] if code >> group & 1 else -weights[group]
                          for group in range(last + 1, BITS)))
    return levels


def worst(values):
    """(index, value) of the entry of largest magnitude; the first one on a tie."""
    index = max(range(len(values)), key=lambda position: abs(values[position]))
    return index, values[index]


def dnl(weights):
    """(code, DNL in LSB) of the worst code. Codes 1 to 1022 are judged, each against the mean
    step from T(1) to T(1023): DNL(k) = (T(k+1) - T(k))/mean - 1. The end codes are unbounded."""
    levels = transitions(weights)
    mean = (levels[-1] - levels[0]) / (len(levels) - 1)
    if mean <= 0:
        raise ValueError("the transition levels do not rise")
    errors = [(upper - lower) / mean - 1 for lower, upper in zip(levels, levels[1:])]
    index, value = worst(errors)
    return index + 1, value


def reach(weights):
    """Differential input in V at which the codes clip, T(1023). The dummy never moves, so it
    adds nothing."""
    return sum(weights[group] for group in GROUPS if group) * LSB_V


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("weights", help="group weights in LSB, as the cdac bench writes them")
    arguments = parser.parse_args(argv)
    try:
        weights = read_weights(arguments.weights)
        code, value = dnl(weights)
    except ValueError as error:
        print(f"cdac_dnl: {error}", file=sys.stderr)
        return 1

    for group in GROUPS:
        print(f"weight{group} = {weights[group]:.4f}")
    print(f"dnl_lsb = {abs(value):.4f}")
    print(f"dnl_signed_lsb = {value:.4f}")
    print(f"dnl_code = {code}")
    print(f"clip_v = {reach(weights):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
