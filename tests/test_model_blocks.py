import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import model_blocks  # noqa: E402
from model_blocks import BlockError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 15 / 32 * 1e6


def held_record(terms, count=8, period=375e-9, amplitude=1.0, phase=0.35):
    instants = 0.3e-6 + np.arange(count) * period
    angle = 2 * math.pi * FREQUENCY * instants + phase
    values = amplitude * np.sin(angle)
    slopes = amplitude * 2 * math.pi * FREQUENCY * np.cos(angle)
    columns = model_blocks.sampling_terms(values, slopes)
    return columns @ np.array(terms), instants, values


# DECK PARAMETERS
def test_parameters_replace_one_line_each():
    text = ".param samples=32\n.param period={1/fsample}\n.param samples_extra=4\n"
    changed = model_blocks.with_parameters(text, {"samples": "8", "period": "{6*tclock}"})
    assert changed == ".param samples=8\n.param period={6*tclock}\n.param samples_extra=4\n"


def test_parameter_missing_or_twice_fails():
    with pytest.raises(BlockError, match="0 lines"):
        model_blocks.with_parameters(".param samples=32\n", {"tfirst": "0.3u"})
    with pytest.raises(BlockError, match="2 lines"):
        model_blocks.with_parameters(".param samples=32\n.param samples=16\n", {"samples": "8"})


def test_every_deck_takes_its_parameters():
    for name, (path, values) in model_blocks.DECKS.items():
        text = model_blocks.deck_text(ROOT / path, "header.spice", "cells.spice", values)
        lines = text.splitlines()
        assert lines[1:3] == [".include header.spice", ".include cells.spice"], name
        for parameter, value in values.items():
            assert f".param {parameter}={value}" in lines, name
    noise = model_blocks.deck_text(ROOT / "benches/comparator_noise.sp", "h", "c", {"slow": "1"})
    assert ".param slow=1" in noise.splitlines()


# FIGURES IN A LOG
def test_figure_read_once():
    assert model_blocks.figure("noise_uv = 190.67\n", "noise_uv") == pytest.approx(190.67)
    assert model_blocks.figure("capacitance_pf = 6.7415e-01\n", "capacitance_pf") == pytest.approx(0.67415)


@pytest.mark.parametrize("text", ["", "noise_uv = 1\nnoise_uv = 2\n", "noise_uv = nan\n", "noise_uv = high\n"])
def test_figure_missing_twice_or_garbled_fails(text):
    with pytest.raises(BlockError):
        model_blocks.figure(text, "noise_uv")


def test_log_problem():
    assert model_blocks.log_problem("Error: unknown subckt\n") == "Error: unknown subckt"
    assert model_blocks.log_problem("doAnalyses: TRAN:  Timestep too small\n")
    assert model_blocks.log_problem("Total iterations = 12\n") is None


# SAMPLING EQUATION
def test_sampling_fit_known_terms():
    # gain 0.99, 1 ns aperture delay, a third-order term and a signal-dependent delay
    terms = [20e-6, 0.99, -0.99e-9, 30e-6, -3e-12 * 0.99, 70e-6, -2e-11 * 0.99]
    held, instants, values = held_record(terms)
    fitted, gain, misfit = model_blocks.sampling_fit(held, instants, values, FREQUENCY)
    assert gain == pytest.approx(0.99, rel=1e-6)
    assert fitted["aperture_s"] == pytest.approx(-1e-9, rel=1e-4)
    assert fitted["cube_per_v2"] == pytest.approx(70e-6, rel=1e-3)
    assert fitted["square_per_v"] == pytest.approx(30e-6, rel=1e-3)
    assert fitted["delay_per_v_s"] == pytest.approx(-3e-12, rel=1e-3)
    assert fitted["sample_offset_v"] == pytest.approx(20e-6, rel=1e-3)
    assert fitted["sample_gain"] == pytest.approx(0.99, rel=1e-6)
    assert misfit < 1e-9


def test_sampling_fit_late_record_gives_positive_aperture():
    held, instants, values = held_record([0, 1.0, 2e-9, 0, 0, 0, 0])
    fitted, _, _ = model_blocks.sampling_fit(held, instants, values, FREQUENCY)
    assert fitted["aperture_s"] == pytest.approx(2e-9, rel=1e-6)


def test_sampling_fit_fails_on_short_inverted_or_noisy_records():
    held, instants, values = held_record([0, 1.0, 0, 0, 0, 0, 0])
    with pytest.raises(BlockError, match="seven terms"):
        model_blocks.sampling_fit(held[:7], instants[:7], values[:7], FREQUENCY)
    with pytest.raises(BlockError, match="gain"):
        model_blocks.sampling_fit(-held, instants, values, FREQUENCY)
    held_long, instants_long, values_long = held_record([0, 1.0, 0, 0, 0, 0, 0], count=16)
    noisy = held_long + np.where(np.arange(16) % 2, 1e-3, -1e-3)
    with pytest.raises(BlockError, match="uV rms"):
        model_blocks.sampling_fit(noisy, instants_long, values_long, FREQUENCY)


def test_harmonics_of_a_cubic_term():
    # g*v + s3*v^3 at amplitude A has a third harmonic of s3*A^3/4 against A(g + 3/4 s3 A^2)
    parameters = {"sample_offset_v": 0, "sample_gain": 1.0, "aperture_s": 0, "square_per_v": 0,
                  "delay_per_v_s": 0, "cube_per_v2": 1e-3, "delay_per_v2_s": 0}
    second, third = model_blocks.harmonics(parameters, 1.0, FREQUENCY)
    assert third == pytest.approx(20 * math.log10(1e-3 / 4 / (1 + 0.75e-3)), abs=0.01)
    assert second < -200
    parameters["sample_gain"] = 0.5
    _, third = model_blocks.harmonics(parameters, 1.0, FREQUENCY)
    assert third == pytest.approx(20 * math.log10(1e-3 / 4 / (0.5 + 0.75e-3)), abs=0.01)


def test_scale_distortion_sets_the_worst_harmonic():
    parameters = {"sample_offset_v": 0, "sample_gain": 0.99, "aperture_s": -1e-9, "square_per_v": 1e-5,
                  "delay_per_v_s": 0, "cube_per_v2": 1e-4, "delay_per_v2_s": 0}
    model_blocks.scale_distortion(parameters, 68.0, 1.0, FREQUENCY)
    assert max(model_blocks.harmonics(parameters, 1.0, FREQUENCY)) == pytest.approx(-68.0, abs=0.01)
    assert parameters["aperture_s"] == -1e-9


# HELD CHARGE
LSB = 2.0 / 1024
IDEAL_WEIGHTS = {group: 2.0 ** (group - 1) if group else 1.0 for group in range(10)}
LEVEL_CODES = [1023, 1, 257, 385, 449, 497, 527, 575, 639, 767]


def bent_levels(slope, bend, width, cube=0.0, weights=IDEAL_WEIGHTS, codes=LEVEL_CODES):
    """The held level T of each code at which slope*T + bend*tanh(T*LSB/width) + cube*(T*LSB)^3
    is the weights' own level, by Newton's method."""
    own = model_blocks.cdac_dnl.transitions(weights)
    levels = {}
    for code in codes:
        target, level = own[code - 1], own[code - 1] / slope
        for _ in range(50):
            held = level * LSB
            value = slope * level + bend * math.tanh(held / width) + cube * held ** 3 - target
            level -= value / (slope + bend * LSB / width / math.cosh(held / width) ** 2 + 3 * cube * held ** 2 * LSB)
        levels[code] = level
    return levels


def test_charge_fit_known_bend():
    levels = bent_levels(0.992, 0.55, 0.1, 0.3)
    fitted, misfit = model_blocks.charge_fit(levels, IDEAL_WEIGHTS)
    assert fitted["charge_slope"] == pytest.approx(0.992, rel=1e-4)
    assert fitted["charge_bend_lsb"] == pytest.approx(0.55, rel=0.02)
    assert fitted["charge_bend_v"] == pytest.approx(0.1, rel=0.02)
    assert fitted["charge_cube_per_v3"] == pytest.approx(0.3, rel=0.02)
    assert misfit < 0.002


@pytest.mark.parametrize("cube", [-1.0, 1.0, 2.0])
def test_charge_fit_tells_cubes_apart(cube):
    fitted, _ = model_blocks.charge_fit(bent_levels(1.0, 0.5, 0.1, cube), IDEAL_WEIGHTS)
    assert fitted["charge_cube_per_v3"] == pytest.approx(cube, rel=0.05)


@pytest.mark.parametrize("bend", [-0.4, 0.2, 0.8])
def test_charge_fit_tells_bends_apart(bend):
    fitted, _ = model_blocks.charge_fit(bent_levels(1.0, bend, 0.08), IDEAL_WEIGHTS)
    assert fitted["charge_bend_lsb"] == pytest.approx(bend, rel=0.05)


def test_straight_levels_fit_without_a_bend():
    fitted, misfit = model_blocks.charge_fit({code: code - 512.0 for code in LEVEL_CODES}, IDEAL_WEIGHTS)
    assert fitted["charge_slope"] == pytest.approx(1.0, abs=1e-9)
    assert fitted["charge_bend_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert fitted["charge_cube_per_v3"] == pytest.approx(0.0, abs=1e-9)
    assert misfit < 1e-9


def test_charge_misfit_shows_a_level_off_the_curve():
    levels = bent_levels(0.992, 0.55, 0.1)
    levels[449] += 0.3
    _, misfit = model_blocks.charge_fit(levels, IDEAL_WEIGHTS)
    assert 0.1 < misfit < 0.3


def test_charge_fit_fails_on_few_or_inverted_levels():
    levels = bent_levels(0.992, 0.55, 0.1)
    with pytest.raises(BlockError, match="four terms"):
        model_blocks.charge_fit({code: levels[code] for code in (1, 1023, 257, 385)}, IDEAL_WEIGHTS)
    with pytest.raises(BlockError, match="slope"):
        model_blocks.charge_fit({code: -level for code, level in levels.items()}, IDEAL_WEIGHTS)
