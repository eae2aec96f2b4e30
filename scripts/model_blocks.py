#!/usr/bin/env python3
"""The real-number model's parameters from short block runs at the corner and seed of the caller."""

import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import cdac_dnl
import sfdr
import simulator_work

BOLTZMANN = 1.380649e-23          # J/K

# The sample bench's deck with eight samples at a six-clock period: refresh, four clocks of
# tracking and the hold read, as in a conversion, but without the rest of each hold. The bias
# has settled well before 0.3 us. Seven terms of the sampling equation are fitted to the eight
# held samples, so the record needs no coherence.
SAMPLING_PARAMETERS = {"samples": "8", "period": "{6*tclock}", "tfirst": "0.3u"}
SAMPLING_COUNT = 8

# Each deck runs as the bench folder's own ngspice run, on one thread from the sign-off's init.
DECKS = {
    "cdac": ("benches/cdac.sp", {}),
    "sampling": ("benches/sample.sp", SAMPLING_PARAMETERS),
    "noise": ("benches/comparator_noise.sp", {}),
    "capacitance": ("benches/sampling_capacitance.sp", {}),
    "offset": ("benches/comparator_offset.sp", {}),
}

NONLINEAR_TERMS = ("delay_per_v_s", "delay_per_v2_s", "square_per_v", "cube_per_v2")

# The preamp's input pair steers its tail with the held differential, and its gate charge on the
# top plates goes with it, so the charge that takes a held level to balance bends about
# mid-scale. A cubic term takes the rest of the plates' voltage dependence, largest at ss_cold.
# The widths of the bend that the fit tries, in V:
CHARGE_WIDTHS = np.geomspace(0.005, 2.0, 600)
CHARGE_SLOPE = (0.9, 1.1)

PARAMETER_LINE = r"^\.param\s+{name}\s*=\s*\S+\s*$"
FIGURE_LINE = r"^\s*{name}\s*=\s*(\S+)\s*$"


class BlockError(Exception):
    pass


# DECKS
def with_parameters(text, values):
    """The deck with each named .param line set to a new value. A name that is not on exactly
    one .param line of its own fails, so a renamed parameter is never silently left alone."""
    for name, value in values.items():
        pattern = re.compile(PARAMETER_LINE.format(name=re.escape(name)), re.M)
        found = pattern.findall(text)
        if len(found) != 1:
            raise BlockError(f"the deck has {len(found)} lines '.param {name}=...', expected one")
        text = pattern.sub(f".param {name}={value}", text)
    return text


def deck_text(path, header, netlist, values=None):
    """A bench deck as a run of its own: its title, the sign-off's header and cells, its body."""
    try:
        title, body = Path(path).read_text().split("\n", 1)
    except (OSError, ValueError) as error:
        raise BlockError(f"cannot read the deck {path}: {error}") from None
    body = with_parameters(body, values or {})
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def run_deck(folder, name, text):
    """Runs one deck in its own folder and returns its log's text. ngspice's exit code, an error
    line or a missing count fails the run."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    # ngspice's banner goes to the bench's own log, which marks that log as a simulation log.
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=folder)
    output = log.read_text(errors="replace") if log.is_file() else ""
    if result.returncode != 0:
        raise BlockError(f"ngspice stopped with code {result.returncode} on the {name} deck; see {log}")
    problem = log_problem(output)
    if problem:
        raise BlockError(f"the {name} deck: {problem}; see {log}")
    if not simulator_work.pairs(output, str(log)):
        raise BlockError(f"the {name} deck's log holds no simulator counts; see {log}")
    return output


def log_problem(text):
    """The first line of an ngspice log that shows an error or an aborted analysis."""
    for line in text.splitlines():
        lowered = line.lower().strip()
        if lowered.startswith("error") or "error:" in lowered or "aborted" in lowered \
                or "timestep too small" in lowered:
            return line.strip()
    return None


def figure(text, name):
    """The one value that a log prints as 'name = number'."""
    values = re.findall(FIGURE_LINE.format(name=re.escape(name)), text, re.M)
    if len(values) != 1:
        raise BlockError(f"the log prints {name} {len(values)} times, expected once")
    try:
        value = float(values[0])
    except ValueError:
        raise BlockError(f"{name} = {values[0]} is no number") from None
    if not math.isfinite(value):
        raise BlockError(f"{name} = {values[0]} is not finite")
    return value


def work_lines(logs, folder):
    """The counts of every ngspice run, for the sign-off's simulator work."""
    lines = []
    for log in logs:
        for iterations, equations in simulator_work.pairs(Path(log).read_text(errors="replace"), str(log)):
            lines += [f"ngspice run {Path(log).relative_to(folder)}",
                      f"Total iterations = {iterations}", f"Circuit Equations = {equations}"]
    return lines


# SAMPLING SWITCH
def sampling_terms(values, slopes):
    """The columns of the sampling equation: offset, input, slope, and the input's square,
    cube and products with the slope."""
    values = np.asarray(values, dtype=float)
    slopes = np.asarray(slopes, dtype=float)
    return np.column_stack([np.ones_like(values), values, slopes, values ** 2, values * slopes,
                            values ** 3, values ** 2 * slopes])


def sampling_fit(held, instants, source, frequency):
    """The sampling equation of the held samples against the source at the nominal instants.

    held = c0 + g*(v + (a + d1*v + d2*v^2)*dv/dt) + s2*v^2 + s3*v^3, in V. The source is fitted
    with a sine of the known frequency, so its slope is known at every instant. The delays come
    out of the fitted coefficients over g and the other terms as fitted, because the array's
    transfer takes the held top plates as they are. A fit that leaves more than 0.1 mV rms fails."""
    held = np.asarray(held, dtype=float)
    if len(held) < 8:
        raise BlockError(f"{len(held)} held samples cannot fix the seven terms of the sampling equation")
    amplitude, phase, residual = sfdr.sine_fit(instants, source, frequency)
    if amplitude <= 0 or residual > 1e-3 * amplitude:
        raise BlockError("the source is no sine at the nominal instants")
    angle = 2 * math.pi * frequency * np.asarray(instants, dtype=float) + phase
    values = amplitude * np.sin(angle)
    slopes = amplitude * 2 * math.pi * frequency * np.cos(angle)
    terms = sampling_terms(values, slopes)
    coefficients, *_ = np.linalg.lstsq(terms, held, rcond=None)
    misfit = float(np.sqrt(np.mean((terms @ coefficients - held) ** 2)))
    if misfit > 1e-4:
        raise BlockError(f"the sampling equation leaves {misfit * 1e6:.1f} uV rms of the held samples")
    offset, gain, aperture, square, delay_per_v, cube, delay_per_v2 = coefficients
    if not 0.9 < gain < 1.1:
        raise BlockError(f"the held samples follow the source with a gain of {gain:.4f}")
    return {
        "sample_offset_v": offset,
        "sample_gain": gain,
        "aperture_s": aperture / gain,
        "delay_per_v_s": delay_per_v / gain,
        "delay_per_v2_s": delay_per_v2 / gain,
        "square_per_v": square,
        "cube_per_v2": cube,
    }, gain, misfit


def harmonics(parameters, amplitude, frequency, points=64):
    """Second and third harmonic of the sampling equation for a sine, in dBc."""
    angle = 2 * math.pi * np.arange(points) / points
    values = amplitude * np.sin(angle)
    slopes = amplitude * 2 * math.pi * frequency * np.cos(angle)
    gain = parameters["sample_gain"]
    held = sampling_terms(values, slopes) @ np.array([
        parameters["sample_offset_v"], gain, gain * parameters["aperture_s"], parameters["square_per_v"],
        gain * parameters["delay_per_v_s"], parameters["cube_per_v2"], gain * parameters["delay_per_v2_s"]])
    spectrum = np.abs(np.fft.rfft(held))
    return tuple(20 * math.log10(max(spectrum[order], 1e-300) / spectrum[1]) for order in (2, 3))


# HELD CHARGE
def charge_fit(levels, weights):
    """The held charge of the top plates against the transition levels of whole plate patterns.

    q(h) = k*h/LSB + b*tanh(h/w) + c*h^3, in LSB of the weights with h in V, is the charge that
    takes held top plates at h to balance. Each measured level T(c) must give the weights' own
    level of code c, so k, b and c are fitted by least squares at each width w tried and the
    best width is kept. Returns the parameters and the misfit, the worst distance of a measured
    level from the one that q puts there, in LSB."""
    codes = sorted(levels)
    if len(codes) < 5:
        raise BlockError(f"{len(codes)} transition levels cannot fix the four terms of the held charge")
    measured = np.array([levels[code] for code in codes])
    own = cdac_dnl.transitions(weights)
    target = np.array([own[code - 1] for code in codes])
    best = None
    held = measured * cdac_dnl.LSB_V
    for width in CHARGE_WIDTHS:
        columns = np.column_stack([measured, np.tanh(held / width), held ** 3])
        terms, *_ = np.linalg.lstsq(columns, target, rcond=None)
        error = float(np.sum((columns @ terms - target) ** 2))
        if best is None or error < best[0]:
            best = (error, width, terms, columns @ terms)
    _, width, (slope, bend, cube), fitted = best
    if not CHARGE_SLOPE[0] < slope < CHARGE_SLOPE[1]:
        raise BlockError(f"the transition levels follow the weights with a slope of {slope:.4f}")
    misfit = float(np.max(np.abs(fitted - target)) / slope)
    return {"charge_slope": float(slope), "charge_bend_lsb": float(bend), "charge_bend_v": float(width),
            "charge_cube_per_v3": float(cube)}, misfit


# ALL BLOCKS
def scale_distortion(parameters, sfdr_db, amplitude, frequency):
    """Scales the switch's nonlinear terms so that the larger of its second and third harmonics
    for the given sine is sfdr_db below the signal."""
    worst = max(harmonics(parameters, amplitude, frequency))
    factor = 10 ** ((-sfdr_db - worst) / 20)
    for name in NONLINEAR_TERMS:
        parameters[name] *= factor
    return factor


def block_parameters(folder, header, netlist, temperature, seeded, workers=1, sampling=True, slow=False):
    """(parameters for the model, figures to print, ngspice logs) from the block decks.

    Without a seed the comparator's halves are identical and its offset is zero, so the offset
    deck runs only with one. Without sampling, the switch's distortion and aperture are left out
    and their deck is not run. With slow, the comparator's noise is that of the slow range."""
    names = ["cdac", "noise", "capacitance"] + (["sampling"] if sampling else []) + (["offset"] if seeded else [])
    texts = {name: deck_text(DECKS[name][0], header, netlist,
                             {"slow": "1"} if name == "noise" and slow else DECKS[name][1])
             for name in names}
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {name: pool.submit(run_deck, folder, name, texts[name]) for name in names}
        logs = {}
        failures = []
        for name, future in futures.items():
            try:
                logs[name] = future.result()
            except BlockError as error:
                failures.append(str(error))
    if failures:
        raise BlockError("; ".join(failures))

    folder = Path(folder)
    try:
        weights = cdac_dnl.read_weights(folder / "cdac" / "weights.txt")
        levels = cdac_dnl.read_levels(folder / "cdac" / "levels.txt")
        _, levels_inl = cdac_dnl.inl(levels)
        _, weights_inl = cdac_dnl.weights_inl(weights, levels)
    except ValueError as error:
        raise BlockError(str(error)) from None
    charge, charge_misfit = charge_fit(levels, weights)
    noise_v = figure(logs["noise"], "noise_uv") * 1e-6
    capacitance = figure(logs["capacitance"], "capacitance_pf") * 1e-12
    if capacitance <= 0:
        raise BlockError(f"the sampling capacitance is {capacitance * 1e12:.4f} pF")
    ktc_v = math.sqrt(BOLTZMANN * (temperature + 273.15) / capacitance)

    parameters = {f"weight{group}": weights[group] for group in range(10)}
    parameters.update(charge)
    parameters.update({"comparator_noise_v": noise_v, "ktc_noise_v": ktc_v,
                       "offset_v": figure(logs["offset"], "offset_mv") * 1e-3 if seeded else 0.0})
    figures = {"reach_v": figure(logs["cdac"], "reach_v"), "held_gain": figure(logs["cdac"], "held_gain"),
               "comparator_noise_uv": noise_v * 1e6, "sampling_capacitance_pf": capacitance * 1e12,
               "ktc_noise_uv": ktc_v * 1e6, "offset_mv": parameters["offset_v"] * 1e3,
               "levels_inl_lsb": abs(levels_inl), "weights_inl_lsb": abs(weights_inl),
               "charge_slope": charge["charge_slope"], "charge_bend_lsb": charge["charge_bend_lsb"],
               "charge_bend_mv": charge["charge_bend_v"] * 1e3,
               "charge_cube_per_v3": charge["charge_cube_per_v3"], "charge_misfit_lsb": charge_misfit}
    if sampling:
        base = folder / "sampling"
        try:
            held = sfdr.read_samples(base / "samples.txt", SAMPLING_COUNT)
            instants, source, frequency = sfdr.read_instants(base / "instants.txt", SAMPLING_COUNT)
        except ValueError as error:
            raise BlockError(str(error)) from None
        terms, gain, misfit = sampling_fit(held, instants, source, frequency)
        parameters.update(terms)
        second, third = harmonics(terms, 1.0, frequency)
        figures.update({"sampling_gain": gain, "sampling_misfit_uv": misfit * 1e6,
                        "aperture_ns": terms["aperture_s"] * 1e9, "switch_hd2_dbc": second,
                        "switch_hd3_dbc": third})
    else:
        parameters.update({"sample_offset_v": 0.0, "sample_gain": 1.0, "aperture_s": 0.0,
                           "delay_per_v_s": 0.0, "delay_per_v2_s": 0.0, "square_per_v": 0.0,
                           "cube_per_v2": 0.0})
    return parameters, figures, [folder / name / f"{name}.log" for name in names]
