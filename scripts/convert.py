#!/usr/bin/env python3
"""Whole-converter run on transistors: codes, their error after a fitted offset and gain, and power."""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

LSB = 2.0 / 1024                  # V, differential
COMMON_MODE = 0.55                # V
AMPLITUDE = 10 ** (-1 / 20)       # -1 dBFS, differential peak in V
# The sine advances 135 degrees a conversion, so eight conversions take it at eight phases
# 45 degrees apart and the codes spread from near mid-scale to near full scale.
SIGNAL_RATIO = 3 / 8              # input frequency over sample rate
PHASE = 0.0                       # rad
BIAS_CURRENT = 1e-6               # A into IBIAS, counted at VDD
REFP = 1.0
REFN = 0.0

FAST_PERIOD = 62.5e-9
CONVERSION_CYCLES = 16
SYNC_CYCLES = 2
WAKE_CYCLES = 16

PD_RELEASE = 0.2e-6
CLOCK_START = 1.4e-6
IDLE_SETTLE = 0.5e-6              # idle windows are averaged over their last half microsecond
# After the slow-range release, three clock cycles take the logic into the wake state, where the
# clock stops. The sampling switches then hold the comparator inputs at the input common mode,
# as in a slow conversion, instead of leaving the top plates where power-down pushed them.
SLOW_IDLE = 1.9e-6

PER_DECK = 4                      # conversions a deck, decks run side by side

BITS = range(9, -1, -1)
SAVED = ([f"v(dout{bit})" for bit in BITS]
         + ["v(done)", "v(xadc.sample)", "i(vvdd)", "i(vrefp)"])


class ConvertError(Exception):
    pass


# TIMELINE
def timeline(conversions):
    """Edges and windows of one run, in seconds."""
    cycles = SYNC_CYCLES + WAKE_CYCLES + CONVERSION_CYCLES * conversions + 1
    clock_stop = CLOCK_START + cycles * FAST_PERIOD
    first = CLOCK_START + (SYNC_CYCLES + WAKE_CYCLES) * FAST_PERIOD
    pd_again = clock_stop + 0.1e-6
    slow_release = pd_again + 0.3e-6
    slow_wake = slow_release + 0.1e-6
    return {
        "cycles": cycles,
        "clock_stop": clock_stop,
        "fast_idle": (CLOCK_START - IDLE_SETTLE, CLOCK_START),
        "converting": (first, first + conversions * CONVERSION_CYCLES * FAST_PERIOD),
        "pd_again": pd_again,
        "range_slow": pd_again + 0.1e-6,
        "slow_release": slow_release,
        "slow_wake": slow_wake,
        "slow_idle": (slow_release + SLOW_IDLE - IDLE_SETTLE, slow_release + SLOW_IDLE),
        "stop": slow_release + SLOW_IDLE,
    }


def input_voltage(time, sign, shift=0.0):
    """One side of the test sine at the pin's source, in V."""
    frequency = SIGNAL_RATIO / (CONVERSION_CYCLES * FAST_PERIOD)
    return COMMON_MODE + sign * AMPLITUDE / 2 * math.sin(2 * math.pi * frequency * time + PHASE + shift)


def deck_plan(conversions):
    """First conversion and count of each deck. Deck k runs conversions k*PER_DECK onwards
    from its own power-up, with the sine advanced so that its samples continue the sequence."""
    plan = []
    for first in range(0, conversions, PER_DECK):
        plan.append((first, min(PER_DECK, conversions - first)))
    return plan


def phase_shift(first):
    """Sine phase that puts conversion `first` of one long run at a deck's first conversion."""
    return 2 * math.pi * SIGNAL_RATIO * first


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def clock_points(start, cycles, period, vdd, edge=1e-9, points=None):
    points = [(0.0, 0.0)] if points is None else list(points)
    for cycle in range(cycles):
        rise = start + cycle * period
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    return points


def step_points(level_before, level_after, at, vdd, edge=1e-9):
    return [(0.0, level_before * vdd), (at, level_before * vdd), (at + edge, level_after * vdd)]


# DECK
def deck(header, netlist, top, vdd, conversions, table, shift=0.0):
    times = timeline(conversions)
    phase = math.degrees(PHASE + shift)
    frequency = SIGNAL_RATIO / (CONVERSION_CYCLES * FAST_PERIOD)
    pd = [(0.0, vdd), (PD_RELEASE, vdd), (PD_RELEASE + 1e-9, 0.0),
          (times["pd_again"], 0.0), (times["pd_again"] + 1e-9, vdd),
          (times["slow_release"], vdd), (times["slow_release"] + 1e-9, 0.0)]
    lines = [
        "crimsar whole converter, fast-range conversions and idle windows",
        f".include {header}",
        f".include {netlist}",
        f".include {top}",
        "",
        "* SUPPLIES AND REFERENCES",
        "VVDD vdd 0 {vdd}",
        f"VREFP refp_source 0 {REFP}",
        "RREFP refp_source refp 50",
        f"VREFN refn_source 0 {REFN}",
        "RREFN refn_source refn 50",
        "",
        "* BIAS",
        f"IIBIAS 0 ibias {BIAS_CURRENT}",
        "RIBIAS ibias 0 10meg",
        "CIBIAS ibias 0 1p",
        "",
        "* INPUT",
        f"VINP inp_source 0 sin({COMMON_MODE} {AMPLITUDE / 2:.6g} {frequency:.6g} 0 0 {phase:.9g})",
        "RINP inp_source vinp 50",
        f"VINN inn_source 0 sin({COMMON_MODE} {-AMPLITUDE / 2:.6g} {frequency:.6g} 0 0 {phase:.9g})",
        "RINN inn_source vinn 50",
        "",
        "* CONTROLS",
        "VCLK clk_source 0 " + pwl(clock_points(times["slow_wake"], SYNC_CYCLES + 1, FAST_PERIOD, vdd,
                                                points=clock_points(CLOCK_START, times["cycles"],
                                                                    FAST_PERIOD, vdd))),
        "RCLK clk_source clk 50",
        "VPD pd_source 0 " + pwl(pd),
        "RPD pd_source pd 1k",
        "VRANGE range_source 0 " + pwl(step_points(0, 1, times["range_slow"], vdd)),
        "RRANGE range_source range 1k",
        "",
        "* CONVERTER",
        "XADC vinp vinn refp refn ibias clk range pd "
        + " ".join(f"dout{bit}" for bit in BITS) + " done vdd 0 crimsar",
        *[f"CDOUT{bit} dout{bit} 0 20f" for bit in BITS],
        "CDONE done 0 20f",
        "",
        "* The top plates float while PD holds the sampling switches open, so the operating",
        "* point is given their start. The first tracking window overwrites it.",
        f".ic v(xadc.topp)={COMMON_MODE} v(xadc.topn)={COMMON_MODE}",
        "",
        "* Under Gear, ngspice stops on 'timestep too small' just after some clock edges of this",
        "* deck, at ff_hot at the same instant whatever the print step. The trapezoidal rule with a",
        "* 0.07 ns print step ran through where Gear and longer print steps stopped.",
        ".option method=trap",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(SAVED),
        f"tran 0.07n {times['stop']:.6g} 0 5n",
        f"wrdata {table} " + " ".join(SAVED),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# WAVEFORMS
def read_table(path, names):
    """Columns of an ngspice wrdata file with one time column and vector names."""
    path = Path(path)
    if not path.is_file():
        raise ConvertError(f"{path} is missing")
    text = path.read_text().splitlines()
    if not text:
        raise ConvertError(f"{path} is empty")
    header = text[0].split()
    wanted = ["time"] + list(names)
    if [name.lower() for name in header] != [name.lower() for name in wanted]:
        raise ConvertError(f"{path} has the columns {header}, not {wanted}")
    try:
        rows = np.array([[float(field) for field in line.split()] for line in text[1:] if line.strip()])
    except ValueError as error:
        raise ConvertError(f"{path} holds a line that is not numbers: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(wanted) or len(rows) < 10:
        raise ConvertError(f"{path} holds too few or ragged rows")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise ConvertError(f"{path} runs backwards in time")
    return {name: rows[:, index] for index, name in enumerate(wanted)}


def crossings(time, value, level, rising):
    """Times where value crosses level in one direction, interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, value, at):
    return float(np.interp(at, time, value))


def codes(table, vdd, delay=5e-9):
    """Each DONE pulse's code and the sampling instant that it belongs to."""
    time = table["time"]
    done_falls = crossings(time, table["v(done)"], vdd / 2, rising=False)
    sample_falls = crossings(time, table["v(xadc.sample)"], vdd / 2, rising=False)
    results = []
    for fall in done_falls:
        earlier = sample_falls[sample_falls < fall]
        if len(earlier) == 0:
            raise ConvertError(f"DONE falls at {fall:.4g} s with no sampling instant before it")
        code = 0
        for bit in BITS:
            level = value_at(time, table[f"v(dout{bit})"], fall + delay)
            if abs(level - vdd / 2) < vdd / 4:
                raise ConvertError(f"DOUT{bit} sits at {level:.3f} V after DONE at {fall:.4g} s")
            code |= (level > vdd / 2) << bit
        results.append((float(earlier[-1]), code))
    return results


# FIGURES
def fitted_error(codes_seen, inputs):
    """Worst distance in LSB of the codes from a straight line fitted to them against the input."""
    codes_seen = np.asarray(codes_seen, dtype=float)
    inputs = np.asarray(inputs, dtype=float) / LSB
    if len(codes_seen) != len(inputs) or len(codes_seen) < 3:
        raise ConvertError("need at least three codes, each with its input")
    gain, offset = np.polyfit(inputs, codes_seen, 1)
    if not 0.75 < gain < 1.33:
        raise ConvertError(f"fitted gain of {gain:.3f} code per LSB is no converter")
    residual = codes_seen - (gain * inputs + offset)
    return float(np.max(np.abs(residual))), float(gain), float(offset)


def average_power(table, window, vdd, bias_on=True):
    """Average power from VDD and REFP over a window, in W, with the bias current counted at VDD."""
    time = table["time"]
    start, stop = window
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ConvertError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    grid = np.linspace(start, stop, 2001)
    supply = -np.interp(grid, time, table["i(vvdd)"]) * vdd
    reference = -np.interp(grid, time, table["i(vrefp)"]) * REFP
    power = np.trapezoid(supply + reference, grid) / (stop - start)
    return float(power + (BIAS_CURRENT * vdd if bias_on else 0.0))


def slow_power(fast_run, fast_quiescent, slow_quiescent, fast_rate=1e6, slow_rate=62.5e3):
    """Slow-range power from the fast run's energy per conversion above its own quiescent draw."""
    energy = (fast_run - fast_quiescent) / fast_rate
    if energy < 0:
        raise ConvertError("the fast run draws less than its own quiescent draw")
    return slow_quiescent + energy * slow_rate, energy


# RUN
def start(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / "convert.sp"
    deck_path.write_text(text)
    log = folder / "convert_ngspice.log"
    return subprocess.Popen(["ngspice", "-b", "-o", str(log), str(deck_path)], cwd=folder), log


def finish(process, log):
    code = process.wait()
    problem = log_problem(log.read_text()) if log.is_file() else f"no log at {log}"
    if problem:
        raise ConvertError(f"ngspice: {problem}; see {log}")
    if code != 0:
        raise ConvertError(f"ngspice stopped with code {code}; see {log}")


def simulate(folder, text):
    simulate_all([(folder, text)], 1)


def simulate_all(jobs, workers):
    """Run (folder, text) decks, at most `workers` at a time, each ngspice on one thread."""
    waiting = list(jobs)
    running, failures = [], []
    while waiting or running:
        while waiting and len(running) < workers:
            running.append(start(*waiting.pop(0)))
        try:
            finish(*running.pop(0))
        except ConvertError as error:
            failures.append(str(error))
    if failures:
        raise ConvertError("; ".join(failures))


def log_problem(text):
    """The first line of an ngspice log that shows an error or an aborted analysis."""
    for line in text.splitlines():
        lowered = line.lower().strip()
        if lowered.startswith("error") or "error:" in lowered or "aborted" in lowered \
                or "timestep too small" in lowered:
            return line.strip()
    return None


def measure(table_path, vdd, conversions, shift):
    """Codes with their differential inputs, and the three draws, of one deck's table."""
    table = read_table(table_path, SAVED)
    results = codes(table, vdd)
    if len(results) != conversions:
        raise ConvertError(f"{table_path}: {len(results)} conversions finished, not {conversions}")
    inputs = [input_voltage(at, 1, shift) - input_voltage(at, -1, shift) for at, _ in results]
    times = timeline(conversions)
    draws = (average_power(table, times["converting"], vdd),
             average_power(table, times["fast_idle"], vdd),
             average_power(table, times["slow_idle"], vdd))
    return results, inputs, draws


def workers_available():
    return max(1, len(os.sched_getaffinity(0)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--conversions", type=int, default=int(os.environ.get("CRIMSAR_CONVERSIONS", 8)))
    parser.add_argument("--table", type=Path, help="read this wrdata file of one deck instead of simulating")
    arguments = parser.parse_args(argv)

    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = Path(os.environ.get("SIGNOFF_DIR", "build/convert")).resolve()
        if arguments.table is not None:
            decks = [(arguments.table, arguments.conversions, 0.0, 0)]
        else:
            top = Path("spice/crimsar.spice").resolve()
            decks, jobs = [], []
            for index, (first, count) in enumerate(deck_plan(arguments.conversions)):
                run_folder = folder / f"deck{index}"
                table_path = run_folder / "convert.txt"
                shift = phase_shift(first)
                jobs.append((run_folder, deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                              top, vdd, count, table_path, shift)))
                decks.append((table_path, count, shift, index))
            simulate_all(jobs, min(len(jobs), workers_available()))

        listing, inputs, draws = [], [], []
        for table_path, count, shift, index in decks:
            deck_results, deck_inputs, deck_draws = measure(table_path, vdd, count, shift)
            listing += [(index, at, code) for at, code in deck_results]
            inputs += deck_inputs
            draws.append(deck_draws)
        fast_run, fast_quiescent, slow_quiescent = np.mean(draws, axis=0)
        slow, energy = slow_power(fast_run, fast_quiescent, slow_quiescent)
    except (ConvertError, KeyError, OSError) as error:
        print(f"convert failed: {error}", file=sys.stderr)
        return 1

    with open(folder / "codes.txt", "w") as output:
        for (index, at, code), vin in zip(listing, inputs):
            output.write(f"deck {index}  {at * 1e6:9.4f} us  {vin * 1e3:9.2f} mV  code {code:4d}"
                         f"  ideal {vin / LSB + 512:8.2f}\n")
    print((folder / "codes.txt").read_text(), end="")
    print(f"power_fast_uw = {fast_run * 1e6:.3f}")
    print(f"quiescent_fast_uw = {fast_quiescent * 1e6:.3f}")
    print(f"quiescent_slow_uw = {slow_quiescent * 1e6:.3f}")
    print(f"energy_pj = {energy * 1e12:.3f}")
    print(f"power_slow_uw = {slow * 1e6:.3f}")

    # The fit comes last, so a run of two conversions still prints its codes and power.
    try:
        error, gain, offset = fitted_error([code for _, _, code in listing], inputs)
    except ConvertError as error:
        print(f"convert failed: {error}", file=sys.stderr)
        return 1
    print(f"error_lsb = {error:.4f}")
    print(f"gain_code_per_lsb = {gain:.5f}")
    print(f"offset_code = {offset:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
