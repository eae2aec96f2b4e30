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
    assert fitted["cube_per_v2"] == pytest.approx(70e-6 / 0.99, rel=1e-3)
    assert fitted["delay_per_v_s"] == pytest.approx(-3e-12, rel=1e-3)
    assert fitted["sample_offset_v"] == pytest.approx(20e-6 / 0.99, rel=1e-3)
    assert fitted["sample_gain"] == 1.0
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
    # v + s3*v^3 at amplitude A has a third harmonic of s3*A^3/4 against A(1 + 3/4 s3 A^2)
    parameters = {"sample_offset_v": 0, "aperture_s": 0, "square_per_v": 0, "delay_per_v_s": 0,
                  "cube_per_v2": 1e-3, "delay_per_v2_s": 0}
    second, third = model_blocks.harmonics(parameters, 1.0, FREQUENCY)
    assert third == pytest.approx(20 * math.log10(1e-3 / 4 / (1 + 0.75e-3)), abs=0.01)
    assert second < -200


def test_scale_distortion_sets_the_worst_harmonic():
    parameters = {"sample_offset_v": 0, "aperture_s": -1e-9, "square_per_v": 1e-5, "delay_per_v_s": 0,
                  "cube_per_v2": 1e-4, "delay_per_v2_s": 0}
    model_blocks.scale_distortion(parameters, 68.0, 1.0, FREQUENCY)
    assert max(model_blocks.harmonics(parameters, 1.0, FREQUENCY)) == pytest.approx(-68.0, abs=0.01)
    assert parameters["aperture_s"] == -1e-9
