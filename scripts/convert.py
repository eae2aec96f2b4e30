#!/usr/bin/env python3
"""Whole-converter run on transistors: codes, their error after a fitted offset and gain, and power."""

import argparse
import math
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import model_blocks
import model_run
import simulator_work
from model_blocks import log_problem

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

PD_RELEASE = 0.2e-6               # the clock runs from here, as a microcontroller starts the macro
FAST_IDLE = 1.0e-6                # clock stopped after the last conversion
IDLE_SETTLE = 0.5e-6              # idle windows are averaged over their last half microsecond
# After the slow-range release, three clock cycles take the logic into the wake state, where the
# clock stops. The sampling switches then hold the comparator inputs at the input common mode,
# as in a slow conversion, instead of leaving the top plates where power-down pushed them.
SLOW_IDLE = 1.9e-6

# Every clock edge is a run of breakpoints, so no time step spans more than a fifth of an edge.
# A longer step inside a falling edge let a Newton iterate reach a bias where the PSP model
# gives NaN, and ngspice starts every retry from that iterate (see the simulation-time note).
# The hazard is not confined to clock edges, so a deck that stalls all the same is run once
# more with its edges cut in three, which moves every step after the first edge. The
# integration method and tolerances stay those of the first run.
EDGE_SEGMENTS = (5, 3)
MAX_STEP = 5e-9
PRINT_STEP = 0.07e-9
# The chosen settings are held to the reference by make integration (see the simulation-time
# note for the runs made and the one case that missed).
INTEGRATION = {"chosen": "method=trap reltol=2e-4", "reference": "method=gear reltol=1e-4"}

# One deck holds every conversion, so the synchronizer and wake cycles are simulated once.
PER_DECK = 8

APERTURE_BOUND = 5e-9             # s, largest aperture delay the code fit takes up
APERTURE_GRID = 201               # delays tried across the bound before refining
APERTURE_RESOLUTION = 1e-13       # s
APERTURE_MARGIN = 1e-11           # s, a fitted delay this close to the bound fails

# The preamp is released as SAMPLE falls, and its outputs pull the held top plates by up to a few
# mV over several ns, steeply more near full scale. Eight phases alias that pull onto the phase
# of a sine fit, so the held value is taken with it removed. The window opens once the switches
# are off and parked at every corner and closes well before the first strobe.
SETTLE_WINDOW = (3e-9, 15e-9)     # s after SAMPLE's falling crossing
SETTLE_STEP = 0.25e-9
SETTLE_CONSTANTS = np.geomspace(0.3e-9, 100e-9, 400)
SETTLE_MISFIT = LSB / 20          # V rms in any conversion, a worse fit of the pull fails
HOLD_READ = 10e-9                 # s after the crossing, as the sample bench reads its samples
HELD_GAIN = (0.9, 1.1)            # the held values follow the input unattenuated
HELD_RESIDUAL = LSB               # V rms from the held sine

BITS = range(9, -1, -1)
SAVED = ([f"v(dout{bit})" for bit in BITS]
         + ["v(done)", "v(xadc.sample)", "i(vvdd)", "i(vrefp)",
            "v(xadc.strobe)", "v(xadc.topp)", "v(xadc.topn)", "v(xadc.lshort)"])
STATISTICS = {"Accepted timepoints": "accepted", "Rejected timepoints": "rejected",
              "Transient iterations": "iterations"}


class ConvertError(Exception):
    pass


# TIMELINE
def timeline(conversions, idle=True):
    """Edges and windows of one run, in seconds. The clock runs from PD release to one cycle
    after the last conversion. With idle, the fast idle window follows, then the slow-range
    release and its idle window."""
    cycles = SYNC_CYCLES + WAKE_CYCLES + CONVERSION_CYCLES * conversions + 1
    clock_stop = PD_RELEASE + cycles * FAST_PERIOD
    first = PD_RELEASE + (SYNC_CYCLES + WAKE_CYCLES) * FAST_PERIOD
    times = {
        "cycles": cycles,
        "clock_stop": clock_stop,
        "converting": (first, first + conversions * CONVERSION_CYCLES * FAST_PERIOD),
        "stop": clock_stop,
    }
    if idle:
        pd_again = clock_stop + FAST_IDLE
        slow_release = pd_again + 0.3e-6
        times.update({
            "fast_idle": (pd_again - IDLE_SETTLE, pd_again),
            "pd_again": pd_again,
            "range_slow": pd_again + 0.1e-6,
            "slow_release": slow_release,
            "slow_wake": slow_release + 0.1e-6,
            "slow_idle": (slow_release + SLOW_IDLE - IDLE_SETTLE, slow_release + SLOW_IDLE),
            "stop": slow_release + SLOW_IDLE + 10e-9,
        })
    return times


def input_voltage(time, sign, shift=0.0):
    """One side of the test sine at the pin's source, in V."""
    frequency = SIGNAL_RATIO / (CONVERSION_CYCLES * FAST_PERIOD)
    return COMMON_MODE + sign * AMPLITUDE / 2 * math.sin(2 * math.pi * frequency * time + PHASE + shift)


def deck_plan(conversions, idle=True):
    """(first conversion, count, idle windows) of each deck. The split is fixed, so no code
    depends on the number of cores. Only the first deck takes the idle windows."""
    return [(first, min(PER_DECK, conversions - first), idle and first == 0)
            for first in range(0, conversions, PER_DECK)]


def phase_shift(first):
    """Sine phase that puts conversion `first` of one long run at a deck's first conversion."""
    return 2 * math.pi * SIGNAL_RATIO * first


def pwl(points):
    return "pwl(" + " ".join(f"{time:.10g} {value:.6g}" for time, value in points) + ")"


def ramp(at, low, high, edge, segments):
    """Points along one straight edge. Each point is a breakpoint, so no time step spans more
    than edge/segments of a clock edge."""
    return [(at + edge * step / segments, low + (high - low) * step / segments)
            for step in range(segments + 1)]


def clock_points(start, cycles, period, vdd, edge=1e-9, points=None, segments=EDGE_SEGMENTS[0]):
    points = [(0.0, 0.0)] if points is None else list(points)
    for cycle in range(cycles):
        rise = start + cycle * period
        fall = rise + period / 2
        points += ramp(rise, 0.0, vdd, edge, segments) + ramp(fall, vdd, 0.0, edge, segments)
    return points


def step_points(level_before, level_after, at, vdd, edge=1e-9):
    return [(0.0, level_before * vdd), (at, level_before * vdd), (at + edge, level_after * vdd)]


# DECK
def deck_text(header, netlist, top, vdd, table, title, clock, pd, range_points, frequency, phase,
              stop, saved, max_step=MAX_STEP, integration="chosen", sources=None):
    """A whole-converter deck: real sources behind their impedances, the converter, and a
    transient that writes the saved vectors at every time point. sources replaces the test
    sine by the given pair of source values for VINP and VINN."""
    degrees = math.degrees(phase)
    if sources is None:
        sources = (f"sin({COMMON_MODE} {AMPLITUDE / 2:.6g} {frequency:.6g} 0 0 {degrees:.9g})",
                   f"sin({COMMON_MODE} {-AMPLITUDE / 2:.6g} {frequency:.6g} 0 0 {degrees:.9g})")
    lines = [
        title,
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
        f"VINP inp_source 0 {sources[0]}",
        "RINP inp_source vinp 50",
        f"VINN inn_source 0 {sources[1]}",
        "RINN inn_source vinn 50",
        "",
        "* CONTROLS",
        "VCLK clk_source 0 " + pwl(clock),
        "RCLK clk_source clk 50",
        "VPD pd_source 0 " + pwl(pd),
        "RPD pd_source pd 1k",
        "VRANGE range_source 0 " + pwl(range_points),
        "RRANGE range_source range 1k",
        "",
        "* CONVERTER",
        "XADC vinp vinn refp refn ibias clk range pd "
        + " ".join(f"dout{bit}" for bit in BITS) + " done vdd 0 crimsar",
        *[f"CDOUT{bit} dout{bit} 0 20f" for bit in BITS],
        "CDONE done 0 20f",
        "",
        "* INTEGRATION",
        "* Set after the sign-off header, so these take precedence over its method and reltol.",
        f".option {INTEGRATION[integration]}",
        ".option klu",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saved),
        f"tran {PRINT_STEP:.3g} {stop:.9g} 0 {max_step:.3g}",
        "rusage all",
        f"wrdata {table} " + " ".join(saved),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def deck(header, netlist, top, vdd, conversions, table, shift=0.0, idle=True, segments=EDGE_SEGMENTS[0],
         integration="chosen", saved=SAVED):
    """Fast-range conversions from power-up, with the fast and slow idle windows if idle."""
    times = timeline(conversions, idle)
    frequency = SIGNAL_RATIO / (CONVERSION_CYCLES * FAST_PERIOD)
    clock = clock_points(PD_RELEASE, times["cycles"], FAST_PERIOD, vdd, segments=segments)
    pd = [(0.0, vdd), (PD_RELEASE, vdd), (PD_RELEASE + 1e-9, 0.0)]
    range_points = [(0.0, 0.0)]
    if idle:
        clock = clock_points(times["slow_wake"], SYNC_CYCLES + 1, FAST_PERIOD, vdd, points=clock,
                             segments=segments)
        pd += [(times["pd_again"], 0.0), (times["pd_again"] + 1e-9, vdd),
               (times["slow_release"], vdd), (times["slow_release"] + 1e-9, 0.0)]
        range_points = step_points(0, 1, times["range_slow"], vdd)
    title = "crimsar whole converter, fast-range conversions" + (" and idle windows" if idle else "")
    return deck_text(header, netlist, top, vdd, table, title, clock, pd, range_points, frequency,
                     PHASE + shift, times["stop"], saved, integration=integration)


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
def differential_input(times, shifts):
    """Differential source voltage of each code's deck at that code's time, in V."""
    return np.array([input_voltage(time, 1, shift) - input_voltage(time, -1, shift)
                     for time, shift in zip(times, shifts)])


def differential_slope(times, shifts):
    """Time derivative of differential_input(), in V/s."""
    frequency = SIGNAL_RATIO / (CONVERSION_CYCLES * FAST_PERIOD)
    return np.array([AMPLITUDE * 2 * math.pi * frequency * math.cos(2 * math.pi * frequency * time + PHASE + shift)
                     for time, shift in zip(times, shifts)])


def line_fit(codes_seen, inputs):
    """Gain, offset and residuals in LSB of the codes against inputs given in LSB."""
    gain, offset = np.polyfit(inputs, codes_seen, 1)
    return gain, offset, codes_seen - (gain * inputs + offset)


def fitted_error(codes_seen, instants, source):
    """Worst distance in LSB of the codes from a straight line against the input at each code's
    own sampling instant, with gain, offset and aperture delay fitted together as in the
    three-parameter sine fit of the IEEE Standard for Terminology and Test Methods for
    Analog-to-Digital Converters. source(times) gives each code's differential input in V at
    its own time. Returns (error, gain, offset, delay in s)."""
    codes_seen = np.asarray(codes_seen, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if len(codes_seen) != len(instants) or len(codes_seen) < 3:
        raise ConvertError("need at least three codes, each with its sampling instant")

    def misfit(delay):
        _, _, residual = line_fit(codes_seen, np.asarray(source(instants + delay)) / LSB)
        return float(np.sum(residual ** 2))

    # Grid over the bound, then golden section
    grid = np.linspace(-APERTURE_BOUND, APERTURE_BOUND, APERTURE_GRID)
    best = int(np.argmin([misfit(delay) for delay in grid]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    inner_low, inner_high = high - ratio * (high - low), low + ratio * (high - low)
    misfit_low, misfit_high = misfit(inner_low), misfit(inner_high)
    while high - low > APERTURE_RESOLUTION:
        if misfit_low < misfit_high:
            high, inner_high, misfit_high = inner_high, inner_low, misfit_low
            inner_low = high - ratio * (high - low)
            misfit_low = misfit(inner_low)
        else:
            low, inner_low, misfit_low = inner_low, inner_high, misfit_high
            inner_high = low + ratio * (high - low)
            misfit_high = misfit(inner_high)
    delay = (low + high) / 2

    # A delay at the bound means the instants are off by more than the fit may take up.
    if abs(delay) > APERTURE_BOUND - APERTURE_MARGIN:
        raise ConvertError(f"fitted aperture delay of {delay * 1e9:.2f} ns lies at the bound of "
                           f"+-{APERTURE_BOUND * 1e9:.0f} ns")
    gain, offset, residual = line_fit(codes_seen, np.asarray(source(instants + delay)) / LSB)
    if not 0.75 < gain < 1.33:
        raise ConvertError(f"fitted gain of {gain:.3f} code per LSB is no converter")
    return float(np.max(np.abs(residual))), float(gain), float(offset), float(delay)


def held_tops(table, instants, window=SETTLE_WINDOW, read=HOLD_READ):
    """Differential top-plate voltage, in V, read after each sampling instant with the preamp's
    pull removed. Over the window, each conversion's top plates are fitted by a held value plus a
    step of its own that settles to first order from SAMPLE's crossing, with a time constant
    shared by all conversions. Returns the held values, that time constant and the worst
    conversion's rms misfit."""
    time = table["time"]
    instants = np.asarray(instants, dtype=float)
    if len(instants) == 0:
        raise ConvertError("no sampling instants")
    if instants[0] + min(window[0], read) < time[0] or instants[-1] + max(window[1], read) > time[-1]:
        raise ConvertError("a hold window lies outside the run")
    difference = table["v(xadc.topp)"] - table["v(xadc.topn)"]
    offsets = np.arange(window[0], window[1] + SETTLE_STEP / 2, SETTLE_STEP)
    waves = np.array([np.interp(at + offsets, time, difference) for at in instants]).T
    if not np.all(np.isfinite(waves)):
        raise ConvertError("the top plates are not finite in a hold window")

    best = None
    for constant in SETTLE_CONSTANTS:
        basis = np.column_stack([np.ones_like(offsets), 1 - np.exp(-offsets / constant)])
        coefficients, *_ = np.linalg.lstsq(basis, waves, rcond=None)
        misfit = np.sqrt(np.mean((waves - basis @ coefficients) ** 2, axis=0))
        if best is None or np.sum(misfit ** 2) < np.sum(best[0] ** 2):
            best = (misfit, constant, coefficients[1])
    misfit, constant, steps = best
    worst = int(np.argmax(misfit))
    if misfit[worst] > SETTLE_MISFIT:
        raise ConvertError(f"the top plates after the hold at {instants[worst]:.6g} s miss a first-order "
                           f"settling by {misfit[worst] * 1e3:.3f} mV rms")
    held = np.interp(instants + read, time, difference) - steps * (1 - math.exp(-read / constant))
    return held, float(constant), float(misfit[worst])


def sampling_instant(held, instants, source):
    """Delay in s from SAMPLE's falling crossings to the instants at which the differential source
    equals the held top plates, with a gain and offset fitted alongside. source(times) is each
    conversion's sine at its own time. Returns (delay, gain, rms residual in V)."""
    held = np.asarray(held, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if len(held) != len(instants) or len(held) < 4:
        raise ConvertError("need at least four held values, each with its sampling instant")
    if not np.all(np.isfinite(held)):
        raise ConvertError("a held value is not a number")

    # A quarter period later the sine gives its quadrature, so the delay is linear in the fit.
    period = CONVERSION_CYCLES * FAST_PERIOD / SIGNAL_RATIO
    basis = np.column_stack([source(instants), source(instants + period / 4), np.ones_like(held)])
    coefficients, *_ = np.linalg.lstsq(basis, held, rcond=None)
    in_phase, quadrature, _ = coefficients
    residual = float(np.sqrt(np.mean((held - basis @ coefficients) ** 2)))
    delay = math.atan2(quadrature, in_phase) * period / (2 * math.pi)
    gain = math.hypot(in_phase, quadrature)

    if not HELD_GAIN[0] < gain < HELD_GAIN[1]:
        raise ConvertError(f"the held top plates follow the input with a gain of {gain:.3f}")
    if abs(delay) > APERTURE_BOUND:
        raise ConvertError(f"the held top plates match the input {delay * 1e9:.2f} ns from SAMPLE's crossing")
    if residual > HELD_RESIDUAL:
        raise ConvertError(f"the held top plates miss a sine by {residual * 1e3:.3f} mV rms")
    return float(delay), float(gain), residual


def average_power(table, window, vdd, bias_on=True):
    """Average power from VDD and REFP over a window, in W, with the bias current counted at VDD.

    The currents are integrated by the trapezoidal rule on the simulator's own time points inside
    the window, with the window's ends interpolated, because the logic draws its current in
    spikes of about 0.1 ns that any even grid would sample rather than integrate."""
    time = table["time"]
    start, stop = window
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ConvertError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    power = np.zeros_like(points)
    for name, level in (("i(vvdd)", vdd), ("i(vrefp)", REFP)):
        if name not in table:
            raise ConvertError(f"the table has no column {name}")
        current = np.asarray(table[name], dtype=float)
        if len(current) != len(time) or not np.all(np.isfinite(current)):
            raise ConvertError(f"the column {name} is not finite at every time point")
        ends = np.interp([start, stop], time, current)
        power -= np.concatenate([ends[:1], current[inside], ends[1:]]) * level
    return float(np.trapezoid(power, points) / (stop - start) + (BIAS_CURRENT * vdd if bias_on else 0.0))


def slow_power(fast_run, fast_quiescent, slow_quiescent, fast_rate=1e6, slow_rate=62.5e3):
    """Slow-range power from the fast run's energy per conversion above its own quiescent draw."""
    energy = (fast_run - fast_quiescent) / fast_rate
    if energy < 0:
        raise ConvertError("the fast run draws less than its own quiescent draw")
    return slow_quiescent + energy * slow_rate, energy


# RUN
def start(folder, text, attempt):
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / ("convert.sp" if attempt == 0 else f"convert_retry{attempt}.sp")
    deck_path.write_text(text)
    log = deck_path.with_name(deck_path.stem.replace("convert", "convert_ngspice") + ".log")
    return subprocess.Popen(["ngspice", "-b", "-o", str(log), str(deck_path)], cwd=folder), log


def finish(process, log):
    code = process.wait()
    problem = log_problem(log.read_text()) if log.is_file() else f"no log at {log}"
    if problem:
        raise ConvertError(f"ngspice: {problem}; see {log}")
    if code != 0:
        raise ConvertError(f"ngspice stopped with code {code}; see {log}")


def simulate(folder, texts):
    return simulate_all([(folder, texts)], 1)


def simulate_all(jobs, workers):
    """Run (folder, texts) jobs, at most `workers` at a time, each ngspice on one thread.
    texts holds a deck and its retries. Only a stall on 'timestep too small' moves a job on
    to its next text. Returns the log of each job's last run and the number of stalls."""
    waiting = [(folder, list(texts), 0) for folder, texts in jobs]
    running, failures, logs, stalls = [], [], {}, 0
    while waiting or running:
        while waiting and len(running) < workers:
            folder, texts, attempt = waiting.pop(0)
            running.append((folder, texts, attempt, *start(folder, texts[attempt], attempt)))
        folder, texts, attempt, process, log = running.pop(0)
        try:
            finish(process, log)
            logs[folder] = log
        except ConvertError as error:
            if "timestep too small" in str(error).lower() and attempt + 1 < len(texts):
                stalls += 1
                waiting.append((folder, texts, attempt + 1))
            else:
                failures.append(str(error))
    if failures:
        raise ConvertError("; ".join(failures))
    return [logs[folder] for folder, _ in jobs], stalls


def strobes(table, vdd):
    """Comparator input difference, in V, at every rising edge of STROBE."""
    time = table["time"]
    rises = crossings(time, table["v(xadc.strobe)"], vdd / 2, rising=True)
    difference = table["v(xadc.topp)"] - table["v(xadc.topn)"]
    return [(float(at), value_at(time, difference, at)) for at in rises]


def short_after_opening(table, vdd, window, settle=2e-9, after=5e-9):
    """Highest LSHORT level, in V, from settle after the short opens to after past the
    sampling instant, over every conversion inside window. The short must stay open through
    the instant. SAMPLE also falls outside conversions, where PD is asserted."""
    time = table["time"]
    opens = crossings(time, table["v(xadc.lshort)"], vdd / 2, rising=False)
    instants = crossings(time, table["v(xadc.sample)"], vdd / 2, rising=False)
    worst = 0.0
    for instant in instants[(instants > window[0]) & (instants < window[1])]:
        before = opens[(opens < instant) & (opens > instant - FAST_PERIOD)]
        if len(before) == 0:
            raise ConvertError(f"the LSB short does not open in the cycle before {instant:.4g} s")
        span = (time >= before[-1] + settle) & (time <= instant + after)
        worst = max(worst, float(np.max(table["v(xadc.lshort)"][span])))
    return worst


def measure(table_path, vdd, conversions, shift, idle):
    """(sampling instant, sine shift, code, held top plates) of each conversion, the strobes, the
    draws of one deck's table (converting, and with idle windows also fast and slow quiescent),
    and the highest LSHORT level after the short opens."""
    table = read_table(table_path, SAVED)
    results = codes(table, vdd)
    if len(results) != conversions:
        raise ConvertError(f"{table_path}: {len(results)} conversions finished, not {conversions}")
    held, _, _ = held_tops(table, [at for at, _ in results])
    samples = [(at, shift, code, value) for (at, code), value in zip(results, held)]
    times = timeline(conversions, idle)
    draws = {"converting": average_power(table, times["converting"], vdd)}
    if idle:
        draws["fast_idle"] = average_power(table, times["fast_idle"], vdd)
        draws["slow_idle"] = average_power(table, times["slow_idle"], vdd)
    return samples, strobes(table, vdd), draws, short_after_opening(table, vdd, times["converting"])


def statistics(text):
    """Accepted and rejected time points and iterations of the transient, from rusage all."""
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() in STATISTICS:
            try:
                found[STATISTICS[name.strip()]] = int(value)
            except ValueError:
                raise ConvertError(f"unreadable statistics line: {line.strip()}") from None
    missing = set(STATISTICS.values()) - set(found)
    if missing:
        raise ConvertError(f"the log lacks {', '.join(sorted(missing))}")
    return found


def run_logs(last):
    """Logs of every run of one deck, from its first run to its last. A stalled run and its
    rerun both count as simulator work."""
    attempt = 0 if last.stem == "convert_ngspice" else int(last.stem.rpartition("retry")[2])
    return [last.with_name("convert_ngspice.log")] + [last.with_name(f"convert_ngspice_retry{number}.log")
                                                      for number in range(1, attempt + 1)]


def run_work(log):
    """Total iterations and circuit equations of the one transient in an ngspice log."""
    try:
        found = simulator_work.pairs(log.read_text(), str(log))
    except simulator_work.WorkError as error:
        raise ConvertError(str(error)) from None
    if len(found) != 1:
        raise ConvertError(f"{log} holds {len(found)} reports of total iterations and circuit equations, not one")
    return found[0]


def workers_available():
    return max(1, len(os.sched_getaffinity(0)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--conversions", type=int, default=int(os.environ.get("CRIMSAR_CONVERSIONS", 8)))
    parser.add_argument("--table", type=Path, help="read this wrdata file of one deck instead of simulating")
    parser.add_argument("--integration", choices=tuple(INTEGRATION), default="chosen",
                        help="the deck's integration settings, or the reference they were held to")
    parser.add_argument("--power", choices=("yes", "no", "typical"), default="typical",
                        help="run the idle windows for the power figures (default: at the typical process)")
    arguments = parser.parse_args(argv)

    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = Path(os.environ.get("SIGNOFF_DIR", "build/convert")).resolve()
        if arguments.power == "typical":
            power = os.environ.get("SIGNOFF_PROCESS", "tt") == "tt"
        else:
            power = arguments.power == "yes"
        logs, block_logs, parameters = [], [], None
        if arguments.table is not None:
            decks = [(arguments.table, arguments.conversions, 0.0, 0, power)]
        else:
            top = Path("spice/crimsar.spice").resolve()
            decks, jobs = [], []
            for index, (first, count, idle) in enumerate(deck_plan(arguments.conversions, power)):
                run_folder = folder / f"deck{index}"
                table_path = run_folder / "convert.txt"
                shift = phase_shift(first)
                jobs.append((run_folder, [deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                               top, vdd, count, table_path, shift, idle, segments,
                                               arguments.integration)
                                          for segments in EDGE_SEGMENTS]))
                decks.append((table_path, count, shift, index, idle))
            # The model's block decks run beside the conversions, on the cores that they leave.
            blocks = ThreadPoolExecutor(max_workers=1).submit(
                model_blocks.block_parameters, folder / "blocks", os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_TEMP"]), False,
                max(1, workers_available() - len(jobs)))
            logs, stalls = simulate_all(jobs, min(len(jobs), workers_available()))
            parameters, block_figures, block_logs = blocks.result()

        listing, held, strobe_list, converting, quiescent, short = [], [], [], [], None, 0.0
        for table_path, count, shift, index, idle in decks:
            deck_samples, deck_strobes, draws, deck_short = measure(table_path, vdd, count, shift, idle)
            listing += [(index, at, shift, code) for at, shift, code, _ in deck_samples]
            held += [value for *_, value in deck_samples]
            strobe_list += [(index, at, value) for at, value in deck_strobes]
            converting.append(draws["converting"])
            short = max(short, deck_short)
            if idle:
                quiescent = (draws["fast_idle"], draws["slow_idle"])
        fast_run = float(np.mean(converting))
        if quiescent is not None:
            slow, energy = slow_power(fast_run, *quiescent)
        totals = {name: 0 for name in STATISTICS.values()}
        for log in logs:
            for name, value in statistics(log.read_text()).items():
                totals[name] += value
        work = [(log, *run_work(log)) for last in logs for log in run_logs(last)]
    except (ConvertError, model_blocks.BlockError, KeyError, OSError) as error:
        print(f"convert failed: {error}", file=sys.stderr)
        return 1

    with open(folder / "strobes.txt", "w") as output:
        for index, at, value in strobe_list:
            output.write(f"deck {index}  {at * 1e6:10.5f} us  {value * 1e3:10.4f} mV\n")

    instants = np.array([at for _, at, _, _ in listing])
    shifts = [shift for _, _, shift, _ in listing]

    def source(times):
        return differential_input(times, shifts)

    # A failed fit is reported last, so a run of two conversions still prints its codes and
    # power. Their ideal then stands at SAMPLE's crossing.
    failure, delay = None, 0.0
    try:
        error, gain, offset, delay = fitted_error([code for *_, code in listing], instants, source)
    except ConvertError as problem:
        failure = problem
    try:
        instant, _, _ = sampling_instant(held, instants, source)
    except ConvertError as problem:
        failure = failure or problem

    # MODEL AGREEMENT
    # The model converts the source at the same instants, SAMPLE's falling crossings, through its
    # own aperture delay and the weights from this corner's block decks. The transistors are
    # silent in transient, so the model's noise is off.
    model_codes = None
    if parameters is not None:
        try:
            model_codes = model_run.run(parameters, source(instants), differential_slope(instants, shifts),
                                        folder / "model", noise=False, period_ns=FAST_PERIOD * 1e9)
        except (model_run.ModelError, ValueError, OSError) as problem:
            failure = failure or problem
    if model_codes is not None and len(model_codes) != len(listing):
        failure = failure or ConvertError(f"the model gave {len(model_codes)} codes for {len(listing)} conversions")
        model_codes = None

    with open(folder / "codes.txt", "w") as output:
        for (index, at, _, code), vin in zip(listing, source(instants + delay)):
            output.write(f"deck {index}  {at * 1e6:9.4f} us {delay * 1e9:+6.2f} ns  {vin * 1e3:9.2f} mV"
                         f"  code {code:4d}  ideal {vin / LSB + 512:8.2f}\n")
    print((folder / "codes.txt").read_text(), end="")
    if model_codes is not None:
        with open(folder / "model_codes.txt", "w") as output:
            for (index, at, _, code), model_code in zip(listing, model_codes):
                output.write(f"deck {index}  {at * 1e6:9.4f} us  code {code:4d}  model {model_code:4d}"
                             f"  {model_code - code:+d}\n")
        print((folder / "model_codes.txt").read_text(), end="")
    print(f"power_fast_uw = {fast_run * 1e6:.3f}")
    print(f"short_after_opening_v = {short:.4f}")
    if quiescent is not None:
        print(f"quiescent_fast_uw = {quiescent[0] * 1e6:.3f}")
        print(f"quiescent_slow_uw = {quiescent[1] * 1e6:.3f}")
        print(f"energy_pj = {energy * 1e12:.3f}")
        print(f"power_slow_uw = {slow * 1e6:.3f}")
    if logs:
        # Simulator work, one ngspice run at a time
        for log, iterations, equations in work:
            print(f"ngspice run {log.relative_to(folder)}")
            print(f"Total iterations = {iterations}")
            print(f"Circuit Equations = {equations}")
        for line in model_blocks.work_lines(block_logs, folder):
            print(line)
        print(f"timepoints_accepted = {totals['accepted']}")
        print(f"timepoints_rejected = {totals['rejected']}")
        print(f"iterations = {totals['iterations']}")
        print(f"stalled_runs = {stalls}")
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"simulator_cpu_s = {used.ru_utime + used.ru_stime:.1f}")

    if failure is not None:
        print(f"convert failed: {failure}", file=sys.stderr)
        return 1
    if model_codes is not None:
        for name, value in block_figures.items():
            print(f"model_{name} = {value:.6g}")
        print(f"model_lsb = {max(abs(m - c) for m, (*_, c) in zip(model_codes, listing))}")
    print(f"error_lsb = {error:.4f}")
    print(f"gain_code_per_lsb = {gain:.5f}")
    print(f"offset_code = {offset:.3f}")
    print(f"aperture_ns = {delay * 1e9:.3f}")
    print(f"sampling_instant_ns = {instant * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
