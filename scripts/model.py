#!/usr/bin/env python3
"""The real-number model at one corner or mismatch seed: SNDR of a near-Nyquist sine and DNL by code density."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

import adc_metrics
import model_blocks
import model_run
import simulator_work

SAMPLE_RATE = 1e6
FAST_PERIOD_NS = 62.5
SLOW_PERIOD_NS = 1000.0

# SINE
# -1 dBFS, 0.891 V peak, sits 64 to 69 mV inside the cdac deck's reach of 0.956 to 0.960 V.
# 1931 cycles in 4096 conversions is 471 kHz, coprime with the record, so every code of the
# record is a new phase.
SINE_AMPLITUDE = 10 ** (-1 / 20)  # V, differential peak
SINE_CONVERSIONS = 4096
SINE_CYCLES = 1931
SINE_PHASE = 0.5                  # rad at the first conversion

# RAMP
# 2 V over 32768 conversions overdrives both ends of the 1.90 V reach and gives about 31 hits a
# code, so a hit more or less, 0.03 LSB, is the density's resolution. The model's noise is off
# for the ramp. With it on, each code's count would move by about 0.06 LSB rms, 0.2 LSB at the
# worst of 1022 codes, an error of the test that a longer record averages out. The slope of
# 61 V/s leaves the switch's dynamic terms out of the density.
RAMP_CONVERSIONS = 1 << 15
RAMP_SPAN = (-1.0, 1.0)           # V, differential


def sine_stimulus(conversions=SINE_CONVERSIONS, cycles=SINE_CYCLES, amplitude=SINE_AMPLITUDE,
                  phase=SINE_PHASE, rate=SAMPLE_RATE):
    """The differential input and its slope at each nominal sampling instant."""
    angle = 2 * math.pi * cycles * np.arange(conversions) / conversions + phase
    frequency = cycles / conversions * rate
    return amplitude * np.sin(angle), amplitude * 2 * math.pi * frequency * np.cos(angle)


def ramp_stimulus(conversions=RAMP_CONVERSIONS, span=RAMP_SPAN, rate=SAMPLE_RATE):
    low, high = span
    values = low + (high - low) * np.arange(conversions) / (conversions - 1)
    return values, np.full(conversions, (high - low) * rate / (conversions - 1))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slow", action="store_true",
                        help="the slow range: 1 MHz clock and the comparator's slow-range noise")
    parser.add_argument("--comparator-noise-uv", type=float,
                        help="set the comparator's noise instead of its .noise estimate")
    parser.add_argument("--switch-sfdr-db", type=float,
                        help="scale the switch's distortion so the sampling equation gives this SFDR")
    arguments = parser.parse_args(argv)

    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "build/model")).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        seed = os.environ.get("SIGNOFF_SEED", "")
        seeded = seed != ""
        temperature = float(os.environ["SIGNOFF_TEMP"])
        workers = max(1, len(os.sched_getaffinity(0)))
        parameters, figures, logs = model_blocks.block_parameters(
            folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], temperature, seeded,
            workers, sampling=not seeded, slow=arguments.slow)
        # The figures above stay those of the decks, and the values put in their place are printed
        # under names of their own.
        if arguments.comparator_noise_uv is not None:
            parameters["comparator_noise_v"] = arguments.comparator_noise_uv * 1e-6
            figures["comparator_noise_set_uv"] = arguments.comparator_noise_uv
        if arguments.switch_sfdr_db is not None:
            # Held to the switch_sfdr row as the sample bench measures it, full scale at 15/32 of 1 MS/s
            figures["distortion_scale"] = model_blocks.scale_distortion(
                parameters, arguments.switch_sfdr_db, 1.0, 15 / 32 * SAMPLE_RATE)
            figures["switch_hd2_set_dbc"], figures["switch_hd3_set_dbc"] = model_blocks.harmonics(
                parameters, 1.0, 15 / 32 * SAMPLE_RATE)

        period = SLOW_PERIOD_NS if arguments.slow else FAST_PERIOD_NS
        rate = 1e9 / (16 * period)
        model_seed = int(seed) if seeded else 1
        vvp = model_run.compile_model(folder / "crimsar_model.vvp")
        results = {}
        if not seeded:
            values, slopes = sine_stimulus(rate=rate)
            codes = model_run.run(parameters, values, slopes, folder / "sine", seed=model_seed,
                                  period_ns=period, vvp=vvp)
            sine = adc_metrics.sine(codes, SINE_CYCLES, phase=SINE_PHASE)
            results.update({name: sine[name] for name in ("sndr_db", "enob_bits", "sfdr_db", "signal_dbfs")})
        values, slopes = ramp_stimulus(rate=rate)
        codes = model_run.run(parameters, values, slopes, folder / "ramp", noise=False,
                              period_ns=period, vvp=vvp)
        density = adc_metrics.ramp(codes)
        results.update({"dnl_lsb": abs(density["dnl_lsb"]), "dnl_signed_lsb": density["dnl_lsb"],
                        "dnl_code": density["dnl_code"], "inl_lsb": abs(density["inl_lsb"]),
                        "inl_code": density["inl_code"], "missing_codes": density["missing_codes"],
                        "hits_per_code": density["hits_per_code"]})
    except (model_blocks.BlockError, model_run.ModelError, ValueError, KeyError, OSError) as error:
        # The decks that ran still count as simulator work, so their counts are printed first.
        finished = [log for log in sorted(folder.glob("*/*.log")) if log.stem == log.parent.name]
        try:
            print("\n".join(model_blocks.work_lines(finished, folder)))
        except simulator_work.WorkError as problem:
            print(f"model: {problem}", file=sys.stderr)
        print(f"model failed: {error}", file=sys.stderr)
        return 1

    # Simulator work, one ngspice run at a time
    print("\n".join(model_blocks.work_lines(logs, folder)))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name in [f"weight{group}" for group in range(9, -1, -1)]:
        print(f"{name} = {parameters[name]:.6g}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
