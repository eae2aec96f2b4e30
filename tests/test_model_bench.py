import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import adc_metrics  # noqa: E402
import model  # noqa: E402

LSB = 2.0 / 1024


def ideal_codes(values):
    return np.clip(np.floor(values / LSB) + 512, 0, 1023).astype(int)


def test_sine_is_coherent_near_nyquist_at_minus_one_dbfs():
    values, slopes = model.sine_stimulus()
    assert len(values) >= 1024
    assert math.gcd(model.SINE_CYCLES, model.SINE_CONVERSIONS) == 1
    assert 0.45 < model.SINE_CYCLES / model.SINE_CONVERSIONS < 0.5
    assert np.max(np.abs(values)) == pytest.approx(10 ** (-1 / 20), rel=1e-4)
    figures = adc_metrics.sine(ideal_codes(values), model.SINE_CYCLES, phase=model.SINE_PHASE)
    assert figures["sndr_db"] == pytest.approx(60.96, abs=0.15)


def test_sine_slope_is_the_derivative():
    rate = 1e6
    values, slopes = model.sine_stimulus(conversions=64, cycles=29, rate=rate)
    step = 1e-12
    frequency = 29 / 64 * rate
    times = np.arange(64) / rate
    later = model.SINE_AMPLITUDE * np.sin(2 * math.pi * frequency * (times + step) + model.SINE_PHASE)
    earlier = model.SINE_AMPLITUDE * np.sin(2 * math.pi * frequency * (times - step) + model.SINE_PHASE)
    assert np.allclose(slopes, (later - earlier) / (2 * step), rtol=1e-5, atol=1e-3)


def test_slow_range_slope_is_sixteen_times_lower():
    _, fast = model.sine_stimulus(rate=1e6)
    _, slow = model.sine_stimulus(rate=62.5e3)
    assert np.max(np.abs(fast)) / np.max(np.abs(slow)) == pytest.approx(16)


def test_ramp_overdrives_both_ends_with_enough_hits():
    values, slopes = model.ramp_stimulus()
    assert values[0] < -0.96 and values[-1] > 0.96
    assert np.all(np.diff(values) > 0)
    assert slopes[0] == pytest.approx(2.0 * 1e6 / (len(values) - 1))
    figures = adc_metrics.ramp(ideal_codes(values))
    assert figures["hits_per_code"] > 30
    assert abs(figures["dnl_lsb"]) < 0.05
