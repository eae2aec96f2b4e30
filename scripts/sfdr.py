#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

INSTANT_COLUMNS = ["number", "instant", "input", "frequency"]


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
    return np.abs(np.fft.rfft(np.asarray(samples, dtype=float)))


def sfdr(samples, signal_bin=None):
    """(SFDR in dB, signal bin, largest spur bin). DC is left out of both."""
    magnitudes = spectrum(samples)
    candidates = range(1, len(magnitudes))
    if signal_bin is None:
        signal_bin = max(candidates, key=lambda index: magnitudes[index])
    elif signal_bin not in candidates:
        raise ValueError(f"signal bin {signal_bin} is outside 1 to {len(magnitudes) - 1}")

    spur_bin = max((index for index in candidates if index != signal_bin), key=lambda index: magnitudes[index])
    signal, spur = float(magnitudes[signal_bin]), float(magnitudes[spur_bin])
    if signal <= 0:
        raise ValueError("the record holds no signal")
    if spur <= 0:
        return math.inf, signal_bin, spur_bin
    return 20 * math.log10(signal / spur), signal_bin, spur_bin


def read_instants(path, count):
    """Nominal sampling instants in s, the differential source there in V and its frequency in Hz,
    from the wrdata table with vector names that the sample bench writes beside its record."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if not lines or [name.lower() for name in lines[0]] != INSTANT_COLUMNS:
        raise ValueError(f"{path}: expected the columns {' '.join(INSTANT_COLUMNS)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {' '.join(fields)!r}") from None
        if len(values) != len(INSTANT_COLUMNS) or not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: expected {len(INSTANT_COLUMNS)} finite numbers")
        rows.append(values)
    if len(rows) != count:
        raise ValueError(f"{path}: {len(rows)} instants, expected {count}")

    index, instants, source, frequency = np.array(rows).T
    if np.any(index != np.arange(count)):
        raise ValueError(f"{path}: indices out of order")
    if np.any(np.diff(instants) <= 0):
        raise ValueError(f"{path}: the instants do not increase")
    if frequency[0] <= 0 or np.any(frequency != frequency[0]):
        raise ValueError(f"{path}: the source frequency is not one positive number")
    return instants, source, float(frequency[0])


def sine_fit(times, values, frequency):
    """(amplitude, phase in rad, rms residual) of a sine of known frequency, with its offset,
    least-squares fitted to the values at the given times."""
    values = np.asarray(values, dtype=float)
    angle = 2 * math.pi * frequency * np.asarray(times, dtype=float)
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    in_phase, quadrature, _ = coefficients
    residual = float(np.sqrt(np.mean((values - basis @ coefficients) ** 2)))
    return math.hypot(in_phase, quadrature), math.atan2(quadrature, in_phase), residual


def aperture(samples, instants, source, frequency):
    """Delay in s from the nominal instants to where the held record took the source, from the
    phases of two three-parameter sine fits (IEEE Standard for Terminology and Test Methods for
    Analog-to-Digital Converters). Positive when the record was taken late."""
    source_amplitude, source_phase, source_residual = sine_fit(instants, source, frequency)
    held_amplitude, held_phase, held_residual = sine_fit(instants, samples, frequency)
    if source_amplitude <= 0 or source_residual > 1e-3 * source_amplitude:
        raise ValueError(f"the source is no sine of {frequency:.6g} Hz at the given instants")
    if held_amplitude < 0.1 * source_amplitude or held_residual > 0.1 * held_amplitude:
        raise ValueError(f"the held record is no sine of {frequency:.6g} Hz at the given instants")

    # A record more than a quarter period from the source is more likely inverted than late.
    lag = math.remainder(held_phase - source_phase, 2 * math.pi)
    if abs(lag) >= math.pi / 2:
        raise ValueError(f"the held record is {math.degrees(lag):.1f} degrees from the source")
    return lag / (2 * math.pi * frequency)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SFDR and aperture delay of a coherently sampled sine record")
    parser.add_argument("record", help="held samples, one per line, optionally preceded by their index")
    parser.add_argument("--samples", type=int, default=64, help="record length that must be present")
    parser.add_argument("--signal-bin", type=int, help="bin of the input tone (default: the largest)")
    parser.add_argument("--name", default="sfdr_db", help="figure name to print")
    parser.add_argument("--instants", help="nominal instants with the source there "
                                           "(default: instants.txt beside the record)")
    options = parser.parse_args(argv)

    if options.samples < 4:
        parser.error("--samples must be at least 4")
    instants_path = options.instants or Path(options.record).parent / "instants.txt"
    try:
        samples = read_samples(options.record, options.samples)
        result, signal_bin, spur_bin = sfdr(samples, options.signal_bin)
        delay = aperture(samples, *read_instants(instants_path, options.samples))
    except ValueError as error:
        print(f"sfdr: {error}", file=sys.stderr)
        return 1

    amplitude = 2 * spectrum(samples)[signal_bin] / len(samples)
    print(f"{options.name} = {result:.2f}")
    print(f"sfdr_signal_v = {amplitude:.4f}")
    print(f"sfdr_spur_bin = {spur_bin}")
    print(f"aperture_ns = {delay * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
