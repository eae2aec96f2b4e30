#!/usr/bin/env python3
"""Worst DNL and reach of the converter from the group weights that the cdac bench measures, and
the INL of its measured transition levels beside the INL that the weights give at the same codes."""

import argparse
import math
import sys

GROUPS = list(range(9, -1, -1))
BITS = 10
CODES = 1 << BITS
LSB_V = 2.0 / CODES  # 2 V differential full scale


def read_pairs(path, columns):
    """[(line number, first, second)] of a two-column wrdata table with the given column names."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if not lines or [name.lower() for name in lines[0]] != list(columns):
        raise ValueError(f"{path}: expected the columns {' '.join(columns)}")

    pairs = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            first, second = (float(field) for field in fields)
        except ValueError:
            raise ValueError(f"{path}:{number}: expected two numbers, got {' '.join(fields)!r}") from None
        pairs.append((number, first, second))
    return pairs


def read_weights(path):
    """{group: step in LSB} from the wrdata table (columns group, weight) that the cdac bench writes."""
    weights = {}
    for number, group, weight in read_pairs(path, ("group", "weight")):
        if not math.isfinite(weight) or weight <= 0:
            raise ValueError(f"{path}:{number}: group {group:g} has no positive weight")
        weights[group] = weight
    if list(weights) != GROUPS:
        raise ValueError(f"{path}: expected groups 9 to 0 in order, got {', '.join(f'{g:g}' for g in weights)}")
    return {int(group): weight for group, weight in weights.items()}


def read_levels(path):
    """{code: transition level in LSB} from the wrdata table (columns code, level) that the cdac
    bench writes. Codes 1 and 1023 must be there, as the end points of the INL."""
    levels = {}
    for number, code, level in read_pairs(path, ("code", "level")):
        if code != int(code) or not 1 <= code < CODES or not math.isfinite(level):
            raise ValueError(f"{path}:{number}: code {code:g} with level {level:g} is out of range")
        if int(code) in levels:
            raise ValueError(f"{path}:{number}: code {code:g} given twice")
        levels[int(code)] = level
    if 1 not in levels or CODES - 1 not in levels:
        raise ValueError(f"{path}: codes 1 and {CODES - 1} are both needed")
    if not levels[CODES - 1] > levels[1]:
        raise ValueError(f"{path}: the level of code {CODES - 1} is not above that of code 1")
    return levels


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


def inl(levels):
    """(code, INL in LSB) of the worst of the given {code: level}, against the straight line
    through the levels of codes 1 and 1023."""
    low, high = levels[1], levels[CODES - 1]
    step = (high - low) / (CODES - 2)
    if step <= 0:
        raise ValueError("the transition levels do not rise")
    codes = sorted(levels)
    index, value = worst([(levels[code] - low) / step + 1 - code for code in codes])
    return codes[index], value


def weights_inl(weights, codes):
    """(code, INL in LSB) of the worst of the weights' own transition levels at the given codes."""
    levels = transitions(weights)
    return inl({code: levels[code - 1] for code in set(codes) | {1, CODES - 1}})


def reach(weights):
    """Differential input in V at which the codes clip, T(1023). The dummy never moves, so it
    adds nothing."""
    return sum(weights[group] for group in GROUPS if group) * LSB_V


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("weights", help="group weights in LSB, as the cdac bench writes them")
    parser.add_argument("--levels", help="transition levels in LSB, as the cdac bench writes them")
    arguments = parser.parse_args(argv)
    try:
        weights = read_weights(arguments.weights)
        code, value = dnl(weights)
        if arguments.levels:
            levels = read_levels(arguments.levels)
            levels_code, levels_value = inl(levels)
            weights_code, weights_value = weights_inl(weights, levels)
    except ValueError as error:
        print(f"cdac_dnl: {error}", file=sys.stderr)
        return 1

    for group in GROUPS:
        print(f"weight{group} = {weights[group]:.4f}")
    print(f"dnl_lsb = {abs(value):.4f}")
    print(f"dnl_signed_lsb = {value:.4f}")
    print(f"dnl_code = {code}")
    print(f"clip_v = {reach(weights):.4f}")
    if arguments.levels:
        print(f"levels_inl_lsb = {abs(levels_value):.4f}")
        print(f"levels_inl_code = {levels_code}")
        print(f"weights_inl_lsb = {abs(weights_value):.4f}")
        print(f"weights_inl_code = {weights_code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
