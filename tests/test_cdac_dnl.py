import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "cdac_dnl.py"
sys.path.insert(0, str(ROOT / "scripts"))

import cdac_dnl  # noqa: E402

IDEAL = {9: 256.0, 8: 128.0, 7: 64.0, 6: 32.0, 5: 16.0, 4: 8.0, 3: 4.0, 2: 2.0, 1: 1.0, 0: 1.0}


def changed(**steps):
    weights = dict(IDEAL)
    for name, value in steps.items():
        weights[int(name[1:])] += value
    return weights


def beside(code, bit):
    """Under merged-capacitor switching the codes below and above transition k * 2**bit
    are equally wide, so rounding may pick either."""
    return (code + 1) % (1 << bit) in (0, 1)


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


# KNOWN ANSWERS
def test_ideal_groups_give_straight_transitions():
    assert cdac_dnl.transitions(IDEAL) == [code - 512 for code in range(1, 1024)]
    code, value = cdac_dnl.dnl(IDEAL)
    assert value == pytest.approx(0.0, abs=1e-12)
    assert cdac_dnl.reach(IDEAL) == pytest.approx(511 * 2 / 1024)


def test_committed_ideal_case():
    done = run(CASES / "cdac_weights_ideal.txt")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["dnl_lsb"]) == pytest.approx(0.0, abs=1e-4)
    assert float(figures["clip_v"]) == pytest.approx(0.9980, abs=1e-4)
    assert float(figures["weight9"]) == 256.0 and float(figures["weight0"]) == 1.0


def test_group_9_high_by_half_lsb():
    # The mid-scale step is 1.5 LSB and the span grows by 1 LSB.
    code, value = cdac_dnl.dnl(changed(w9=0.5))
    assert code in (511, 512)
    assert value == pytest.approx(1.5 * 1022 / 1023 - 1, rel=1e-9)


def test_group_9_low_by_half_lsb():
    code, value = cdac_dnl.dnl(changed(w9=-0.5))
    assert code in (511, 512)
    assert value == pytest.approx(0.5 * 1022 / 1021 - 1, rel=1e-9)


def test_attenuated_lsb_section():
    # Groups 4 to 1 short by a fraction e make every step at bit 5 and above 1 + 15e, first
    # at the top of every 32nd code. The span loses 30e.
    fraction = 0.02
    weights = {group: weight * (1 - fraction) if 1 <= group <= 4 else weight for group, weight in IDEAL.items()}
    code, value = cdac_dnl.dnl(weights)
    assert beside(code, 5)
    assert value == pytest.approx((1 + 15 * fraction) * 1022 / (1022 - 30 * fraction) - 1, rel=1e-9)


def test_dummy_moves_no_transition():
    assert cdac_dnl.transitions(changed(w0=0.7)) == cdac_dnl.transitions(IDEAL)
    assert cdac_dnl.reach(changed(w0=0.7)) == cdac_dnl.reach(IDEAL)
    assert cdac_dnl.reach(changed(w1=0.7)) == pytest.approx(511.7 * 2 / 1024)


# WORST OF BOTH SIGNS
@pytest.mark.parametrize("values, expected", [
    ([0.2, -0.5, 0.1], (1, -0.5)),
    ([-0.5, 0.2, 0.1], (0, -0.5)),
    ([0.5, -0.2, 0.1], (0, 0.5)),
    ([-0.2, 0.1, 0.5], (2, 0.5)),
])
def test_worst_takes_the_largest_magnitude(values, expected):
    assert cdac_dnl.worst(values) == expected


@pytest.mark.parametrize("high, low, bit, step", [
    (0.4, 0.6, 8, 0.4),   # bit 8 step short by 0.6 beats bit 9 long by 0.4
    (0.6, 0.4, 9, 1.6),   # bit 9 step long by 0.6 beats bit 8 short by 0.4
])
def test_worst_code_in_both_orders(high, low, bit, step):
    # Group 8 short by `low` and group 9 long by `high - low` leave the bit 8 step at 1 - low
    # and the bit 9 step at 1 + high.
    weights = changed(w8=-low, w9=high - low)
    mean = 2 * (511 + high - 2 * low) / 1022
    code, value = cdac_dnl.dnl(weights)
    assert beside(code, bit) and not beside(code, bit + 1)
    assert value == pytest.approx(step / mean - 1, rel=1e-9)


# BAD INPUT
@pytest.mark.parametrize("name", ["cdac_weights_garbled.txt", "cdac_weights_truncated.txt", "absent.txt"])
def test_bad_weights_file_fails(name):
    done = run(CASES / name)
    assert done.returncode != 0
    assert "dnl_lsb" not in done.stdout
    assert done.stderr.startswith("cdac_dnl:")


@pytest.mark.parametrize("text", [
    "",
    " group weight\n",
    " group weight extra\n 9 256\n",
    " group weight\n" + "".join(f" {group} {weight}\n" for group, weight in reversed(IDEAL.items())),
    " group weight\n" + "".join(f" {group} {-weight if group == 3 else weight}\n" for group, weight in IDEAL.items()),
    " group weight\n" + "".join(f" {group} {'nan' if group == 7 else weight}\n" for group, weight in IDEAL.items()),
    " group weight\n" + "".join(f" {group} {weight} 0\n" for group, weight in IDEAL.items()),
])
def test_malformed_tables_are_refused(tmp_path, text):
    path = tmp_path / "weights.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        cdac_dnl.read_weights(path)


def test_wrdata_table_is_read(tmp_path):
    assert cdac_dnl.read_weights(CASES / "cdac_weights_ideal.txt") == IDEAL


# TRANSITION LEVELS
LEVEL_CODES = [1023, 1, 257, 385, 449, 497, 527, 575, 639, 767]


def ideal_levels(**offsets):
    levels = {code: code - 512.0 for code in LEVEL_CODES}
    for name, value in offsets.items():
        levels[int(name[1:])] += value
    return levels


def test_committed_ideal_levels_are_read():
    assert cdac_dnl.read_levels(CASES / "cdac_levels_ideal.txt") == ideal_levels()


def test_straight_levels_have_no_inl():
    code, value = cdac_dnl.inl(ideal_levels())
    assert value == pytest.approx(0.0, abs=1e-12)
    _, value = cdac_dnl.weights_inl(IDEAL, LEVEL_CODES)
    assert value == pytest.approx(0.0, abs=1e-12)


def test_inl_of_one_level_away_from_the_line():
    assert cdac_dnl.inl(ideal_levels(c385=0.6)) == (385, pytest.approx(0.6, rel=1e-9))
    # a span 2 LSB longer tilts the line under the middle levels
    code, value = cdac_dnl.inl(ideal_levels(c1=-1.0, c1023=1.0))
    assert code == 257 or code == 767
    assert abs(value) == pytest.approx(255 - 255 * 1022 / 1024, rel=1e-9)


@pytest.mark.parametrize("low, high, expected", [
    (-0.7, 0.5, (449, -0.7)),
    (-0.5, 0.7, (639, 0.7)),
])
def test_inl_worst_in_both_orders(low, high, expected):
    code, value = cdac_dnl.inl(ideal_levels(c449=low, c639=high))
    assert (code, value) == (expected[0], pytest.approx(expected[1], rel=1e-9))


def test_weights_inl_at_the_measured_codes():
    # Group 7 heavy and group 6 light by 0.4 LSB leave the end points where they were and move
    # the level of code 385 (bit 7 set, bit 6 clear) by +0.8 and that of 639 by -0.8.
    assert cdac_dnl.weights_inl(changed(w7=0.4, w6=-0.4), LEVEL_CODES) == (385, pytest.approx(0.8, rel=1e-9))
    assert cdac_dnl.weights_inl(changed(w7=-0.4, w6=0.4), LEVEL_CODES) == (385, pytest.approx(-0.8, rel=1e-9))


@pytest.mark.parametrize("name", ["cdac_levels_garbled.txt", "cdac_levels_truncated.txt", "absent.txt"])
def test_bad_levels_file_fails(name):
    done = run(CASES / "cdac_weights_ideal.txt", "--levels", CASES / name)
    assert done.returncode != 0
    assert "levels_inl_lsb" not in done.stdout
    assert done.stderr.startswith("cdac_dnl:")


@pytest.mark.parametrize("text", [
    "",
    " code level\n 1 -511\n 1023 511\n 1 -511\n",
    " code level\n 1 -511\n 1023 511\n 0 -512\n",
    " code level\n 1 -511\n 1023 511\n 300.5 -211\n",
    " code level\n 1 511\n 1023 -511\n",
    " code level\n 1 -511\n 1023 nan\n",
    " group weight\n 1 -511\n 1023 511\n",
])
def test_malformed_level_tables_are_refused(tmp_path, text):
    path = tmp_path / "levels.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        cdac_dnl.read_levels(path)


def test_script_prints_both_inl_figures():
    done = run(CASES / "cdac_weights_ideal.txt", "--levels", CASES / "cdac_levels_ideal.txt")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["levels_inl_lsb"]) == pytest.approx(0.0, abs=1e-4)
    assert float(figures["weights_inl_lsb"]) == pytest.approx(0.0, abs=1e-4)
