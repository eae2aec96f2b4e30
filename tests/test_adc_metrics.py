import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "adc_metrics.py"
sys.path.insert(0, str(ROOT / "scripts"))

import adc_metrics  # noqa: E402

LSB_V = 2.0 / 1024
SIZE = 8192
CYCLES = 4093                     # prime, just below Nyquist
THIRD_ALIAS = 3 * CYCLES - SIZE  # 12279 cycles fold to bin 4087
SECOND_ALIAS = SIZE - 2 * CYCLES  # 8186 cycles fold to bin 6
PHASE = 0.3                       # rad, of the stimulus at the first sample
FULL_SCALE_LSB = 511.49           # a hair under 512 so the peaks stay inside code 1023
PER_LSB = 32                      # ramp samples a code


def quantize(volts, lsb=LSB_V, middle=512, top=1023):
    """Ideal converter, rounding half up."""
    return np.clip(np.floor(np.asarray(volts) / lsb + middle + 0.5), 0, top).astype(int)


def sine_volts(amplitude_lsb, phase=PHASE, size=SIZE, cycles=CYCLES):
    return amplitude_lsb * LSB_V * np.sin(2 * np.pi * cycles * np.arange(size) / size + phase)


def at_dbfs(level):
    return 512 * 10 ** (level / 20)


def transitions(widths=None):
    """Transition levels T(1) to T(1023) in LSB, with the codes 1 to 1022 one LSB wide unless
    `widths` ({code: width}) says otherwise."""
    steps = np.ones(1022)
    for code, width in (widths or {}).items():
        steps[code - 1] = width
    return np.concatenate([[0.0], np.cumsum(steps)])


def ramp_codes(widths=None, per_lsb=PER_LSB, overdrive=20):
    """A slow ramp from `overdrive` LSB below T(1) to as far above T(1023), `per_lsb` samples an LSB."""
    levels = transitions(widths)
    count = int(round((levels[-1] + 2 * overdrive) * per_lsb))
    inputs = (np.arange(count) + 0.5) / per_lsb - overdrive
    return np.searchsorted(levels, inputs, side="right")


def expected_dnl(widths):
    steps = np.diff(transitions(widths))
    return steps / steps.mean() - 1


def write_codes(path, codes):
    path.write_text("".join(f"{code}\n" for code in codes))
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def figures(done):
    return dict(line.split(" = ") for line in done.stdout.splitlines())


# SINE KNOWN ANSWERS
def test_full_scale_ideal_quantizer_gives_61_96_db():
    result = adc_metrics.sine(quantize(sine_volts(FULL_SCALE_LSB)), CYCLES, PHASE)
    assert result["sndr_db"] == pytest.approx(61.96, abs=0.1)
    assert result["enob_bits"] == pytest.approx(10.0, abs=0.02)
    # SNDR is a ratio of powers and holds no full-scale constant, so the signal level is what
    # would show a full scale wrong by 2.
    assert result["signal_dbfs"] == pytest.approx(20 * math.log10(FULL_SCALE_LSB / 512), abs=0.01)


def test_minus_1_dbfs_ideal_quantizer_gives_60_96_db():
    result = adc_metrics.sine(quantize(sine_volts(at_dbfs(-1))), CYCLES, PHASE)
    assert result["sndr_db"] == pytest.approx(60.96, abs=0.15)
    assert result["signal_dbfs"] == pytest.approx(-1.0, abs=0.01)


def test_known_noise_gives_its_sndr():
    rng = np.random.default_rng(11)
    amplitude, sigma = 400.0, 0.5
    codes = 512 + amplitude * np.sin(2 * np.pi * CYCLES * np.arange(SIZE) / SIZE) + rng.normal(0, sigma, SIZE)
    result = adc_metrics.sine(codes, CYCLES)
    assert result["sndr_db"] == pytest.approx(10 * math.log10(amplitude**2 / 2 / sigma**2), abs=0.1)


def test_dc_offset_is_not_noise():
    centered = adc_metrics.sine(quantize(sine_volts(at_dbfs(-1))), CYCLES)
    shifted = adc_metrics.sine(quantize(sine_volts(at_dbfs(-1))) + 3, CYCLES)
    assert shifted["sndr_db"] == pytest.approx(centered["sndr_db"], abs=1e-9)


# HALVED LSB
def test_halved_lsb_at_full_scale_leaves_the_code_range():
    codes = quantize(sine_volts(FULL_SCALE_LSB), lsb=LSB_V / 2, middle=1024, top=2047)
    with pytest.raises(ValueError, match="outside"):
        adc_metrics.sine(codes, CYCLES, PHASE)


def test_halved_lsb_reads_6_db_higher():
    volts = sine_volts(at_dbfs(-10))
    normal = adc_metrics.sine(quantize(volts), CYCLES, PHASE)
    halved = adc_metrics.sine(quantize(volts, lsb=LSB_V / 2), CYCLES, PHASE)
    assert halved["signal_dbfs"] - normal["signal_dbfs"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert halved["sndr_db"] - normal["sndr_db"] == pytest.approx(20 * math.log10(2), abs=0.2)


# SFDR
def test_third_harmonic_at_70_dbc():
    spur = at_dbfs(-1) * 10 ** (-70 / 20)
    codes = 512 + sine_volts(at_dbfs(-1)) / LSB_V + sine_volts(spur, phase=1.1, cycles=3 * CYCLES) / LSB_V
    result = adc_metrics.sine(codes, CYCLES, PHASE)
    assert result["sfdr_db"] == pytest.approx(70.0, abs=0.1)
    assert result["spur_bin"] == THIRD_ALIAS


@pytest.mark.parametrize("third, second", [(-62.0, -75.0), (-75.0, -62.0)])
def test_larger_of_two_spurs_sets_sfdr(third, second):
    amplitude = at_dbfs(-1)
    codes = (512 + sine_volts(amplitude) / LSB_V
             + sine_volts(amplitude * 10 ** (third / 20), phase=0.7, cycles=3 * CYCLES) / LSB_V
             + sine_volts(amplitude * 10 ** (second / 20), phase=2.0, cycles=2 * CYCLES) / LSB_V)
    result = adc_metrics.sine(codes, CYCLES)
    assert result["sfdr_db"] == pytest.approx(62.0, abs=0.1)
    assert result["spur_bin"] == (THIRD_ALIAS if third > second else SECOND_ALIAS)


# POLARITY
def test_inverted_record_keeps_its_spectrum():
    codes = quantize(sine_volts(at_dbfs(-1)))
    upright = adc_metrics.sine(codes, CYCLES)
    inverted = adc_metrics.sine(1023 - codes, CYCLES)
    assert inverted["sndr_db"] == pytest.approx(upright["sndr_db"], abs=1e-6)


def test_inverted_record_fails_against_the_stimulus_phase():
    codes = quantize(sine_volts(at_dbfs(-1)))
    with pytest.raises(ValueError, match="degrees"):
        adc_metrics.sine(1023 - codes, CYCLES, PHASE)


@pytest.mark.parametrize("degrees, passes", [(40, True), (-40, True), (50, False), (-50, False)])
def test_phase_window_is_45_degrees(degrees, passes):
    codes = quantize(sine_volts(at_dbfs(-1), phase=PHASE + math.radians(degrees)))
    if passes:
        assert adc_metrics.sine(codes, CYCLES, PHASE)["phase_rad"] == pytest.approx(
            PHASE + math.radians(degrees), abs=0.01)
    else:
        with pytest.raises(ValueError):
            adc_metrics.sine(codes, CYCLES, PHASE)


# RECORD AND TONE
def test_wrong_cycle_count_fails():
    with pytest.raises(ValueError, match="largest bin"):
        adc_metrics.sine(quantize(sine_volts(at_dbfs(-1))), 4091, PHASE)


def test_cycles_sharing_a_factor_with_the_length_fail():
    codes = quantize(sine_volts(at_dbfs(-1), cycles=4092))
    with pytest.raises(ValueError, match="coprime"):
        adc_metrics.sine(codes, 4092)


@pytest.mark.parametrize("cycles", [4096, 5000, 0, -3])
def test_cycles_beyond_nyquist_fail(cycles):
    with pytest.raises(ValueError, match="Nyquist"):
        adc_metrics.sine(quantize(sine_volts(at_dbfs(-1))), cycles)


def test_fractional_cycles_fail():
    with pytest.raises(ValueError, match="integer"):
        adc_metrics.sine(quantize(sine_volts(at_dbfs(-1))), 4093.0)


def test_record_without_signal_fails():
    with pytest.raises(ValueError):
        adc_metrics.sine(np.full(SIZE, 512), 1)


def test_non_finite_phase_fails():
    with pytest.raises(ValueError):
        adc_metrics.sine(quantize(sine_volts(at_dbfs(-1))), CYCLES, math.nan)


# CODE FILES
def test_code_file_reads_back(tmp_path):
    codes = quantize(sine_volts(at_dbfs(-1)))
    path = write_codes(tmp_path / "codes.txt", codes)
    assert np.array_equal(adc_metrics.read_codes(path, SIZE), codes)


def test_truncated_file_fails():
    with pytest.raises(ValueError, match="expected 8"):
        adc_metrics.read_codes(CASES / "adc_codes_truncated.txt", 8)


def test_garbled_file_fails():
    with pytest.raises(ValueError, match=":5:"):
        adc_metrics.read_codes(CASES / "adc_codes_garbled.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        adc_metrics.read_codes(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", "512\n1024\n", "512\n-1\n", "512\n511.0\n", "512\n\n513\n", "512 513\n"])
def test_bad_code_files_fail(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        adc_metrics.read_codes(path)


# SINE COMMAND
def test_sine_command_prints_figures(tmp_path):
    path = write_codes(tmp_path / "codes.txt", quantize(sine_volts(at_dbfs(-1))))
    done = run("sine", path, "--cycles", CYCLES, "--phase", PHASE, "--count", SIZE)
    assert done.returncode == 0, done.stderr
    printed = figures(done)
    assert float(printed["sndr_db"]) == pytest.approx(60.96, abs=0.15)
    assert float(printed["signal_dbfs"]) == pytest.approx(-1.0, abs=0.01)
    assert int(printed["sfdr_spur_bin"]) > 0


def test_sine_command_fails_on_inverted_record(tmp_path):
    path = write_codes(tmp_path / "codes.txt", 1023 - quantize(sine_volts(at_dbfs(-1))))
    done = run("sine", path, "--cycles", CYCLES, "--phase", PHASE)
    assert done.returncode != 0
    assert "sndr_db" not in done.stdout
    assert len(done.stderr.splitlines()) == 1


@pytest.mark.parametrize("case", ["adc_codes_truncated.txt", "adc_codes_garbled.txt", "absent.txt"])
def test_sine_command_fails_on_bad_files(case):
    done = run("sine", CASES / case, "--cycles", 3, "--count", 8)
    assert done.returncode != 0
    assert "sndr_db" not in done.stdout
    assert len(done.stderr.splitlines()) == 1


# RAMP KNOWN ANSWERS
def test_ideal_ramp_is_flat():
    result = adc_metrics.ramp(ramp_codes())
    assert np.max(np.abs(result["dnl"])) < 0.02
    assert np.max(np.abs(result["inl"])) < 0.02
    assert result["hits_per_code"] == pytest.approx(PER_LSB)
    assert result["missing_codes"] == 0


def test_code_twice_as_wide_reads_plus_1():
    result = adc_metrics.ramp(ramp_codes({400: 2.0}))
    assert result["dnl_code"] == 400
    assert result["dnl_lsb"] == pytest.approx(1.0, abs=0.05)
    assert np.allclose(result["dnl"], expected_dnl({400: 2.0}), atol=0.05)
    assert np.max(np.abs(np.delete(result["dnl"], 400 - 1))) < 0.05


def test_missing_code_reads_minus_1():
    result = adc_metrics.ramp(ramp_codes({600: 0.0}))
    assert result["dnl"][600 - 1] == -1.0
    assert (result["dnl_code"], result["dnl_lsb"]) == (600, -1.0)
    assert result["missing_codes"] == 1


@pytest.mark.parametrize("widths, code, value", [
    ({300: 1.6, 700: 0.3}, 700, -0.7),
    ({300: 0.3, 700: 1.6}, 300, -0.7),
    ({300: 1.7, 700: 0.4}, 300, 0.7),
    ({300: 0.4, 700: 1.7}, 700, 0.7),
])
def test_worst_dnl_is_the_largest_magnitude(widths, code, value):
    result = adc_metrics.ramp(ramp_codes(widths))
    assert result["dnl_code"] == code
    assert result["dnl_lsb"] == pytest.approx(value, abs=0.05)


def test_inl_is_the_end_point_running_sum():
    result = adc_metrics.ramp(ramp_codes({300: 1.5, 700: 0.5}))
    codes = np.arange(1, 1023)
    inside = (codes >= 300) & (codes < 700)
    assert np.allclose(result["inl"][inside], 0.5, atol=0.05)
    assert np.allclose(result["inl"][~inside], 0.0, atol=0.05)
    assert 300 <= result["inl_code"] < 700
    assert result["inl_lsb"] == pytest.approx(0.5, abs=0.05)


@pytest.mark.parametrize("widths, value", [({500: 1.8, 520: 0.2}, 0.8), ({500: 0.2, 520: 1.8}, -0.8)])
def test_inl_keeps_its_sign(widths, value):
    assert adc_metrics.ramp(ramp_codes(widths))["inl_lsb"] == pytest.approx(value, abs=0.05)


# RAMP RECORD
def test_falling_ramp_fails():
    with pytest.raises(ValueError, match="rise"):
        adc_metrics.ramp(ramp_codes()[::-1])


@pytest.mark.parametrize("cut", ["low", "high"])
def test_ramp_that_misses_an_end_fails(cut):
    codes = ramp_codes()
    codes = codes[codes > 0] if cut == "low" else codes[codes < 1023]
    with pytest.raises(ValueError, match="overdrive"):
        adc_metrics.ramp(codes)


def test_too_few_hits_fail():
    codes = ramp_codes(per_lsb=8)
    with pytest.raises(ValueError, match="not enough hits a code"):
        adc_metrics.ramp(codes)
    assert adc_metrics.ramp(codes, minimum_hits=4)["hits_per_code"] == pytest.approx(8)


def test_fractional_codes_are_no_ramp():
    codes = ramp_codes().astype(float)
    codes[1000] += 0.5
    with pytest.raises(ValueError, match="integers"):
        adc_metrics.ramp(codes)


def test_sine_record_is_no_ramp():
    with pytest.raises(ValueError):
        adc_metrics.ramp(quantize(sine_volts(FULL_SCALE_LSB + 2)))


# RAMP COMMAND
def test_ramp_command_prints_figures(tmp_path):
    path = write_codes(tmp_path / "ramp.txt", ramp_codes({300: 1.6, 700: 0.3}))
    done = run("ramp", path)
    assert done.returncode == 0, done.stderr
    printed = figures(done)
    assert float(printed["dnl_lsb"]) == pytest.approx(0.7, abs=0.05)
    assert float(printed["dnl_signed_lsb"]) == pytest.approx(-0.7, abs=0.05)
    assert int(printed["dnl_code"]) == 700
    assert float(printed["hits_per_code"]) == pytest.approx(PER_LSB, abs=0.1)


def test_ramp_command_fails_on_falling_ramp(tmp_path):
    done = run("ramp", write_codes(tmp_path / "ramp.txt", ramp_codes()[::-1]))
    assert done.returncode != 0
    assert "dnl_lsb" not in done.stdout
    assert len(done.stderr.splitlines()) == 1


def test_ramp_command_fails_on_truncated_file():
    done = run("ramp", CASES / "adc_codes_truncated.txt", "--count", 8)
    assert done.returncode != 0
    assert "dnl_lsb" not in done.stdout
