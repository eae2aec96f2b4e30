#!/usr/bin/env python3
"""SNDR, SFDR, DNL and INL of the converter from its output codes."""

import argparse
import math
import re
import sys

import numpy as np

BITS = 10
CODES = 1 << BITS
FULL_SCALE = CODES / 2  # amplitude in codes of a full-scale sine
PHASE_TOLERANCE = math.pi / 4
MINIMUM_HITS = 16
RISE_CORRELATION = 0.5

CODE_LINE = re.compile(r"[+-]?\d+")


def read_codes(path, count=None):
    """Codes, one integer a line, as an integer array. With a count, the file must hold exactly
    that many."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None

    codes = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not CODE_LINE.fullmatch(text):
            raise ValueError(f"{path}:{number}: not an integer code: {line!r}")
        code = int(text)
        if not 0 <= code < CODES:
            raise ValueError(f"{path}:{number}: code {code} is outside 0 to {CODES - 1}")
        codes.append(code)

    if not codes:
        raise ValueError(f"{path}: no codes")
    if count is not None and len(codes) != count:
        raise ValueError(f"{path}: {len(codes)} codes, expected {count}")
    return np.array(codes, dtype=int)


def in_range(codes):
    values = np.asarray(codes, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("expected a non-empty record of codes")
    if not np.all(np.isfinite(values)):
        raise ValueError("the record holds a value that is not finite")
    if values.min() < 0 or values.max() > CODES - 1:
        raise ValueError(f"the record spans {values.min():g} to {values.max():g}, outside 0 to {CODES - 1}")
    return values


def bin_powers(spectrum, size):
    """Mean-square value of each one-sided bin 0 to N/2 of an N-sample rfft, so a tone of amplitude
    A in bin k (0 < k < N/2) reads A**2/2 and the bins add up to the record's mean square."""
    powers = np.abs(spectrum) ** 2 / size**2
    powers[1:] *= 2
    if size % 2 == 0:
        powers[-1] /= 2
    return powers


def sine(codes, cycles, phase=None):
    """Figures of a coherent sine record of N codes holding exactly `cycles` periods, K and N
    coprime, without a window.

    SNDR is the power of bin K over the power of every other bin except DC, SFDR is bin K over the
    largest other bin (DC excluded) and the signal level is given against a sine of 512 codes
    amplitude. A converter with its comparator polarity swapped returns the sine inverted with
    the same spectrum, so with the stimulus' phase at the first sample given (A*sin(2*pi*K*n/N +
    phase) about mid-scale) the record's own phase must lie within 45 degrees of it.
    """
    samples = in_range(codes)
    size = len(samples)
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)):
        raise ValueError(f"the number of cycles must be an integer, got {cycles!r}")
    if phase is not None and not math.isfinite(phase):
        raise ValueError(f"the stimulus phase {phase!r} is not a finite number")
    cycles = int(cycles)
    if not 0 < cycles < size / 2:
        raise ValueError(f"{cycles} cycles do not fit below Nyquist in {size} samples")
    if math.gcd(cycles, size) != 1:
        raise ValueError(f"{cycles} cycles in {size} samples are not coprime, so the codes repeat")

    spectrum = np.fft.rfft(samples)
    powers = bin_powers(spectrum, size)
    others = powers.copy()
    others[[0, cycles]] = 0
    largest = int(np.argmax(powers[1:])) + 1
    if largest != cycles:
        raise ValueError(f"the largest bin is {largest}, not the signal's bin {cycles}")
    signal, noise = powers[cycles], others.sum()
    if signal <= 0:
        raise ValueError("the record holds no signal")

    spur_bin = int(np.argmax(others))
    sndr_db = 10 * math.log10(signal / noise) if noise > 0 else math.inf
    sfdr_db = 10 * math.log10(signal / others[spur_bin]) if others[spur_bin] > 0 else math.inf
    fitted = float(np.angle(spectrum[cycles])) + math.pi / 2
    if phase is not None:
        error = math.remainder(fitted - phase, 2 * math.pi)
        if abs(error) > PHASE_TOLERANCE:
            raise ValueError(f"the record is {math.degrees(error):.1f} degrees from the stimulus phase, "
                             "more than 45 (an inverted record reads 180)")

    return {
        "sndr_db": sndr_db,
        "enob_bits": (sndr_db - 1.76) / 6.02,
        "sfdr_db": sfdr_db,
        "spur_bin": spur_bin,
        "signal_dbfs": 10 * math.log10(2 * signal) - 20 * math.log10(FULL_SCALE),
        "phase_rad": math.remainder(fitted, 2 * math.pi),
    }


def worst(values, first_code):
    """(code, value) of the entry of largest magnitude, the first one on a tie."""
    index = int(np.argmax(np.abs(values)))
    return first_code + index, float(values[index])


def ramp(codes, minimum_hits=MINIMUM_HITS):
    """DNL and INL by code density from a slow linear ramp that overdrives both ends.

    The end codes 0 and 1023 are dropped. DNL(k) = hits(k)/mean - 1 for codes 1 to 1022, the
    mean taken over those codes, so a missing code reads -1. INL(k) is the running sum of DNL
    over codes 1 to k, the place of the transition at the top of code k against a straight line
    through the first and last transitions (end-point INL). The sum ends on zero because the DNL
    is taken against the mean.
    """
    if not minimum_hits > 0 or not math.isfinite(minimum_hits):
        raise ValueError(f"the least mean hits a code must be a positive number, got {minimum_hits!r}")
    values = in_range(codes)
    if np.any(values != np.round(values)):
        raise ValueError("the record holds codes that are not integers")
    codes = values.astype(int)

    hits = np.bincount(codes, minlength=CODES)
    if hits[0] == 0 or hits[-1] == 0:
        raise ValueError(f"the ramp does not overdrive both ends: {hits[0]} hits at code 0, "
                         f"{hits[-1]} at code {CODES - 1}")
    index = np.arange(len(codes))
    rise = float(np.corrcoef(index, codes)[0, 1])
    if not rise > RISE_CORRELATION:
        raise ValueError(f"the codes do not rise with the sample index (correlation {rise:.3f})")

    inner = hits[1:-1]
    mean = float(inner.mean())
    if mean < minimum_hits:
        raise ValueError(f"not enough hits a code: {mean:.1f} on average, at least {minimum_hits} needed")

    dnl = inner / mean - 1
    inl = np.cumsum(dnl)
    dnl_code, dnl_value = worst(dnl, 1)
    inl_code, inl_value = worst(inl, 1)
    return {
        "dnl": dnl,
        "inl": inl,
        "dnl_code": dnl_code,
        "dnl_lsb": dnl_value,
        "inl_code": inl_code,
        "inl_lsb": inl_value,
        "missing_codes": int(np.count_nonzero(inner == 0)),
        "hits_per_code": mean,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    sine_parser = commands.add_parser("sine", help="SNDR, ENOB and SFDR of a coherent sine record")
    sine_parser.add_argument("codes", help="codes, one a line")
    sine_parser.add_argument("--cycles", type=int, required=True, help="signal periods in the record")
    sine_parser.add_argument("--phase", type=float, help="stimulus phase at the first sample in rad")
    sine_parser.add_argument("--count", type=int, help="number of codes that must be present")
    ramp_parser = commands.add_parser("ramp", help="DNL and INL by code density")
    ramp_parser.add_argument("codes", help="codes, one a line")
    ramp_parser.add_argument("--count", type=int, help="number of codes that must be present")
    ramp_parser.add_argument("--min-hits", type=float, default=MINIMUM_HITS,
                             help="least mean hits a code")
    arguments = parser.parse_args(argv)

    try:
        codes = read_codes(arguments.codes, arguments.count)
        if arguments.command == "sine":
            figures = sine(codes, arguments.cycles, arguments.phase)
        else:
            figures = ramp(codes, arguments.min_hits)
    except ValueError as error:
        print(f"adc_metrics: {error}", file=sys.stderr)
        return 1

    if arguments.command == "sine":
        print(f"sndr_db = {figures['sndr_db']:.2f}")
        print(f"enob_bits = {figures['enob_bits']:.3f}")
        print(f"sfdr_db = {figures['sfdr_db']:.2f}")
        print(f"sfdr_spur_bin = {figures['spur_bin']}")
        print(f"signal_dbfs = {figures['signal_dbfs']:.3f}")
        print(f"phase_rad = {figures['phase_rad']:.4f}")
    else:
        print(f"dnl_lsb = {abs(figures['dnl_lsb']):.4f}")
        print(f"dnl_signed_lsb = {figures['dnl_lsb']:.4f}")
        print(f"dnl_code = {figures['dnl_code']}")
        print(f"inl_lsb = {abs(figures['inl_lsb']):.4f}")
        print(f"inl_signed_lsb = {figures['inl_lsb']:.4f}")
        print(f"inl_code = {figures['inl_code']}")
        print(f"missing_codes = {figures['missing_codes']}")
        print(f"hits_per_code = {figures['hits_per_code']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
