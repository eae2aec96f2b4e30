#!/usr/bin/env python3
import argparse
import cmath
import math
import sys


def read_samples(path, count):
    """The sample column of a record written by ngspice's wrdata (index and value per line)."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None

    samples = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) > 2:
            raise ValueError(f"{path}:{number}: expected an index and a value, got {line!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: not a finite number: {line!r}")
        if len(values) == 2 and values[0] != len(samples):
            raise ValueError(f"{path}:{number}: index {values[0]:g} out of order")
        samples.append(values[-1])

    if len(samples) != count:
        raise ValueError(f"{path}: {len(samples)} samples, expected {count}")
    return samples


def spectrum(samples):
    """Magnitudes of the DFT bins 0 to N/2."""
    size = len(samples)
    return [abs(sum(value * cmath.exp(-2j * math.pi * bin_index * position / size)
                    for position, value in enumerate(samples)))
            for bin_index in range(size // 2 + 1)]


def sfdr(samples, signal_bin=None):
    """(SFDR in dB, signal bin, largest spur bin). DC is left out of both."""
    magnitudes = spectrum(samples)
    candidates = range(1, len(magnitudes))
    if signal_bin is None:
        signal_bin = max(candidates, key=lambda index: magnitudes[index])
    elif signal_bin not in candidates:
        raise ValueError(f"signal bin {signal_bin} is outside 1 to {len(magnitudes) - 1}")

    spur_bin = max((index for index in candidates if index != signal_bin), key=lambda index: magnitudes[index])
    signal, spur = magnitudes[signal_bin], magnitudes[spur_bin]
    if signal <= 0:
        raise ValueError("the record holds no signal")
    if spur <= 0:
        return math.inf, signal_bin, spur_bin
    return 20 * math.log10(signal / spur), signal_bin, spur_bin


def main(argv=None):
    parser = argparse.ArgumentParser(description="SFDR of a coherently sampled sine record")
    parser.add_argument("record", help="held samples, one per line, optionally preceded by their index")
    parser.add_argument("--samples", type=int, default=64, help="record length that must be present")
    parser.add_argument("--signal-bin", type=int, help="bin of the input tone (default: the largest)")
    parser.add_argument("--name", default="sfdr_db", help="figure name to print")
    options = parser.parse_args(argv)

    if options.samples < 4:
        parser.error("--samples must be at least 4")
    try:
        samples = read_samples(options.record, options.samples)
        result, signal_bin, spur_bin = sfdr(samples, options.signal_bin)
    except ValueError as error:
        print(f"sfdr: {error}", file=sys.stderr)
        return 1

    amplitude = 2 * spectrum(samples)[signal_bin] / len(samples)
    print(f"{options.name} = {result:.2f}")
    print(f"sfdr_signal_v = {amplitude:.4f}")
    print(f"sfdr_spur_bin = {spur_bin}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
