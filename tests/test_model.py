import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import cdac_dnl  # noqa: E402
import model_run  # noqa: E402
import weight_codes  # noqa: E402
from model_run import ModelError  # noqa: E402

LSB = 2.0 / 1024
IDEAL = model_run.ideal_parameters()


def ideal_code(vin):
    return min(max(math.floor(vin / LSB) + 512, 0), 1023)


def below(value):
    return math.nextafter(value, -math.inf)


# Both clip ends, mid-scale and each side of a few exact transitions, in no monotone order. The
# lower neighbour sits 1e-6 LSB below, because the sum of a residue near 0 with the MSB weight
# drops anything under about 1e-13 LSB, in sar_code() as in the model.
TRANSITIONS = [-511, -256, -1, 0, 1, 2, 255, 256, 511]
INPUTS = [-1.2, 1.2, 0.3 * LSB, -0.3 * LSB, 511.9 * LSB, -512.5 * LSB, 100.5 * LSB, -300.25 * LSB]
INPUTS += [value for level in TRANSITIONS for value in (level * LSB, (level - 1e-6) * LSB)]


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    return model_run.compile_model(tmp_path_factory.mktemp("model") / "crimsar_model.vvp")


def convert(built, folder, vin, parameters=IDEAL, slope=None, **options):
    slope = [0.0] * len(vin) if slope is None else slope
    return model_run.run(parameters, vin, slope, folder, vvp=built, **options)


def mutant(folder, source, old, new):
    """A build with one edit in one model source."""
    path = ROOT / "model" / source
    text = path.read_text()
    assert text.count(old) == 1
    edited = folder / source
    edited.write_text(text.replace(old, new))
    sources = [edited if original == path else original for original in model_run.SOURCES]
    return model_run.compile_model(folder / "mutant.vvp", sources)


# IDEAL CONVERTER
def test_ideal_codes(built, tmp_path):
    codes = convert(built, tmp_path, INPUTS, noise=False)
    assert codes == [ideal_code(value) for value in INPUTS]
    assert codes == [weight_codes.sar_code(cdac_dnl.read_weights(CASES / "cdac_weights_ideal.txt"), value)
                     for value in INPUTS]
    assert codes[:4] == [0, 1023, 512, 511]
    assert codes[-2:] == [1023, 1022]


def test_slow_clock_gives_the_same_codes(built, tmp_path):
    codes = convert(built, tmp_path, INPUTS, noise=False, period_ns=model_run.SLOW_PERIOD_NS)
    assert codes == [ideal_code(value) for value in INPUTS]


@pytest.mark.parametrize("source, old, new", [
    ("crimsar_frontend.sv", "/ LSB_V >= 0.0;", "/ LSB_V < 0.0;"),
    ("crimsar_model.sv", ".PUP       (pup),\n    .NUP       (nup),", ".PUP       (nup),\n    .NUP       (pup),"),
    ("crimsar_frontend.sv", "LSB_V = 2.0 / 1024;", "LSB_V = 1.0 / 1024;"),
])
def test_broken_models_miss_the_ideal_codes(tmp_path, source, old, new):
    build = mutant(tmp_path, source, old, new)
    codes = model_run.run(IDEAL, INPUTS, [0.0] * len(INPUTS), tmp_path, noise=False, vvp=build)
    assert codes != [ideal_code(value) for value in INPUTS]


# MEASURED WEIGHTS
def test_codes_follow_sar_code(built, tmp_path):
    weights = cdac_dnl.read_weights(CASES / "model_weights_deviated.txt")
    assert weights[5] == 15.2
    levels = cdac_dnl.transitions(weights)
    vin = list(np.random.default_rng(20240).uniform(-1.05, 1.05, 200))
    vin += [value for code in (1, 16, 511, 512, 513, 700, 1023) for value in
            (levels[code - 1] * LSB, below(levels[code - 1] * LSB))]
    codes = convert(built, tmp_path, vin, model_run.ideal_parameters(weights), noise=False)
    assert codes == [weight_codes.sar_code(weights, value) for value in vin]
    assert codes != [ideal_code(value) for value in vin]


# SAMPLING
# Each case shifts one input by a known amount. 2 mV is 1.024 LSB, so at 99.2 LSB the codes of
# no shift, half, the right shift, double and the opposite sign all differ or part.
@pytest.mark.parametrize("changes, vin_lsb, slope, code", [
    ({}, 99.2, 1e6, 611),
    ({"aperture_s": 2e-9}, 99.2, 1e6, 612),                     # +1.024 LSB
    ({"aperture_s": 2e-9}, 99.2, -1e6, 610),                    # -1.024 LSB
    ({"aperture_s": 2e-9}, 99.7, 1e6, 612),                     # 100.724 LSB
    ({"aperture_s": 4e-9}, 99.2, 1e6, 613),
    ({"sample_offset_v": 2 * LSB}, 99.2, 0.0, 613),
    ({"sample_gain": 1.01}, 400.3, 0.0, 916),                   # 404.303 LSB
    ({"square_per_v": 0.1}, 256.0, 0.0, 780),                   # +25 mV, 12.8 LSB
    ({"cube_per_v2": 0.05}, -409.6, 0.0, 89),                   # -25.6 mV, -13.1072 LSB
    ({"delay_per_v_s": 1e-9}, 256.0, 4e6, 769),                 # 0.5 ns at 0.5 V
    ({"delay_per_v2_s": 1e-9}, -256.0, 8e6, 257),               # 0.25 ns at -0.5 V
    ({"delay_per_v2_s": 1e-9}, -256.0, 0.0, 256),
])
def test_sampling_terms(built, tmp_path, changes, vin_lsb, slope, code):
    codes = convert(built, tmp_path, [vin_lsb * LSB], {**IDEAL, **changes}, [slope], noise=False)
    assert codes == [code]


# HELD CHARGE
# The bend adds up to its full size well away from mid-scale and is odd about it.
@pytest.mark.parametrize("changes, vin_lsb, code", [
    ({}, 99.2, 611),
    ({"charge_bend_lsb": 2.0, "charge_bend_v": 0.05}, 99.2, 613),     # 101.198 LSB
    ({"charge_bend_lsb": 4.0, "charge_bend_v": 0.05}, 99.2, 615),
    ({"charge_bend_lsb": -2.0, "charge_bend_v": 0.05}, 99.2, 609),
    ({"charge_bend_lsb": 2.0, "charge_bend_v": 0.05}, -99.2, 410),    # -101.198 LSB
    ({"charge_bend_lsb": 2.0, "charge_bend_v": 5.0}, 99.2, 611),      # 99.278 LSB
    ({"charge_slope": 1.01}, 400.3, 916),                             # 404.303 LSB
    ({"charge_cube_per_v3": 2.0}, 400.3, 913),                        # 401.257 LSB
    ({"charge_cube_per_v3": 4.0}, 400.3, 914),                        # 402.214 LSB
    ({"charge_cube_per_v3": 2.0}, -400.3, 110),                       # -401.257 LSB
])
def test_held_charge(built, tmp_path, changes, vin_lsb, code):
    assert convert(built, tmp_path, [vin_lsb * LSB], {**IDEAL, **changes}, noise=False) == [code]


# NOISE
NOISY = {**IDEAL, "comparator_noise_v": 0.5 * LSB, "ktc_noise_v": 0.3 * LSB}
SPREAD_INPUT = [0.5 * LSB] * 64


def test_same_seed_same_codes(built, tmp_path):
    first = convert(built, tmp_path / "first", SPREAD_INPUT, NOISY, seed=5)
    second = convert(built, tmp_path / "second", SPREAD_INPUT, NOISY, seed=5)
    assert first == second
    assert len(set(first)) > 1


def test_other_seed_other_codes(built, tmp_path):
    first = convert(built, tmp_path / "first", SPREAD_INPUT, NOISY, seed=5)
    second = convert(built, tmp_path / "second", SPREAD_INPUT, NOISY, seed=6)
    assert first != second


def test_noise_off_has_no_spread(built, tmp_path):
    assert set(convert(built, tmp_path, SPREAD_INPUT, NOISY, seed=5, noise=False)) == {512}


# An input of one rms above mid-scale keeps the MSB decision at 1 with a probability of 0.841, and
# no later decision can bring a code back across mid-scale. Half or double the rms gives 0.977 or
# 0.691; 400 conversions leave a standard error of 0.018.
@pytest.mark.parametrize("source", ["comparator_noise_v", "ktc_noise_v"])
def test_noise_rms(built, tmp_path, source):
    rms = 4 * LSB
    codes = convert(built, tmp_path, [rms] * 400, {**IDEAL, source: rms}, seed=11)
    share = sum(code >= 512 for code in codes) / len(codes)
    assert 0.79 < share < 0.89


# BAD INPUT
def prepared(folder):
    model_run.write_parameters(folder / model_run.PARAMETERS_FILE, IDEAL)
    model_run.write_stimulus(folder / model_run.STIMULUS_FILE, [0.1, -0.2], [0.0, 0.0])
    return folder / model_run.PARAMETERS_FILE, folder / model_run.STIMULUS_FILE


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def assert_fails(built, folder, **options):
    done = subprocess.run(model_run.command(built, **options), cwd=folder, capture_output=True, text=True)
    assert done.returncode != 0
    assert "FATAL" in done.stdout + done.stderr
    assert "model conversions" not in done.stdout
    with pytest.raises(ModelError):
        model_run.simulate(folder, 2, built, **options)


def test_prepared_run_passes(built, tmp_path):
    prepared(tmp_path)
    assert model_run.simulate(tmp_path, 2, built, noise=False) == [563, 409]


@pytest.mark.parametrize("old, new", [
    ("sample_gain 1.0\n", ""),                                  # missing
    ("aperture_s 0.0", "aperture_s zero"),                      # garbled number
    ("offset_v 0.0", "offset_v 0.0 0.1"),                       # extra field
    ("weight5 16.0", "weight5"),                                # no value
    ("cube_per_v2 0.0", "cube_per_v3 0.0"),                     # unknown
    ("weight0 1.0\n", "weight0 1.0\nweight0 1.0\n"),            # twice
    ("offset_v 0.0", "offset_v 1e999"),                         # not finite
    ("charge_bend_v 0.1", "charge_bend_v 0.0"),                 # no width
])
def test_bad_parameters_fail(built, tmp_path, old, new):
    parameters, stimulus = prepared(tmp_path)
    edit(parameters, old, new)
    assert_fails(built, tmp_path)


@pytest.mark.parametrize("text", ["", "\n", "0.1 0.0\nfoo 0.0\n", "0.1\n", "0.1 0.0 3\n", "0.1 0.0\n\n0.2 0.0\n"])
def test_bad_stimulus_fails(built, tmp_path, text):
    parameters, stimulus = prepared(tmp_path)
    stimulus.write_text(text)
    assert_fails(built, tmp_path)


def test_missing_files_fail(built, tmp_path):
    parameters, stimulus = prepared(tmp_path)
    parameters.unlink()
    assert_fails(built, tmp_path)
    prepared(tmp_path)
    stimulus.unlink()
    assert_fails(built, tmp_path)


@pytest.mark.parametrize("plusarg", ["+noise=2", "+seed=x", "+seed=3.5", "+period_ns=-62.5", "+period_ns=fast"])
def test_bad_plusargs_fail(built, tmp_path, plusarg):
    prepared(tmp_path)
    name = plusarg.split("=")[0] + "="
    arguments = [argument for argument in model_run.command(built) if not argument.startswith(name)]
    done = subprocess.run(arguments + [plusarg], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0 and "FATAL" in done.stdout


def test_runner_refuses_bad_values(tmp_path):
    with pytest.raises(ModelError):
        model_run.write_parameters(tmp_path / "p.txt", {name: 0.0 for name in model_run.NAMES[1:]})
    with pytest.raises(ModelError):
        model_run.write_parameters(tmp_path / "p.txt", {**IDEAL, "gain": 1.0})
    with pytest.raises(ModelError):
        model_run.write_parameters(tmp_path / "p.txt", {**IDEAL, "offset_v": math.nan})
    with pytest.raises(ModelError):
        model_run.write_stimulus(tmp_path / "s.txt", [0.1, 0.2], [0.0])
    with pytest.raises(ModelError):
        model_run.write_stimulus(tmp_path / "s.txt", [], [])


@pytest.mark.parametrize("text", ["12\n", "12\n1024\n", "12\nx\n", "12\n-3\n", "12\n 7\n", "12\n7\n8\n"])
def test_bad_codes_file_is_refused(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(ModelError):
        model_run.read_codes(path, 2)


def test_absent_build_is_refused(tmp_path):
    prepared(tmp_path)
    with pytest.raises(ModelError):
        model_run.simulate(tmp_path, 2, tmp_path / "absent.vvp")
