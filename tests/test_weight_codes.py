import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "weight_codes.py"
sys.path.insert(0, str(ROOT / "scripts"))

import cdac_dnl  # noqa: E402
import weight_codes  # noqa: E402

IDEAL = {9: 256.0, 8: 128.0, 7: 64.0, 6: 32.0, 5: 16.0, 4: 8.0, 3: 4.0, 2: 2.0, 1: 1.0, 0: 1.0}
MEASURED = {9: 244.01, 8: 122.12, 7: 61.028, 6: 30.487, 5: 15.238, 4: 7.6118, 3: 3.8372, 2: 1.8906,
            1: 0.9514, 0: 0.9505}
LSB = 2.0 / 1024


def volts(lsb):
    return lsb * LSB


def line(index, millivolts, code):
    return (f"deck 0  {1.325 + index:9.4f} us  -1.20 ns  {millivolts:9.2f} mV  code {code:4d}"
            f"  ideal {millivolts * 1e-3 / LSB + 512:8.2f}\n")


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def figures(done):
    return dict(row.split(" = ") for row in done.stdout.splitlines() if " = " in row)


# KNOWN ANSWERS
@pytest.mark.parametrize("lsb", [-600.0, -511.7, -300.4, -0.3, 0.2, 0.7, 100.5, 255.2, 510.6, 511.2, 700.0])
def test_ideal_weights_give_the_ideal_code(lsb):
    assert weight_codes.sar_code(IDEAL, volts(lsb)) == min(max(math.floor(lsb + 512), 0), 1023)


def test_codes_follow_the_transition_levels():
    levels = cdac_dnl.transitions(MEASURED)
    for lsb in [-490.3, -250.1, -60.7, -1.2, 0.4, 33.3, 128.9, 300.6, 483.0]:
        assert weight_codes.sar_code(MEASURED, volts(lsb)) == sum(level <= lsb for level in levels)


def test_exact_code_places_the_input_between_its_levels():
    assert weight_codes.exact_code(IDEAL, volts(100.25), 612) == pytest.approx(612.25)
    assert weight_codes.exact_code(IDEAL, volts(-300.75), 211) == pytest.approx(211.25)
    # Group 1 at 1.5 LSB puts T(513) at +0.5 LSB and T(514) at +2 LSB, so +1.25 LSB sits half way
    # up code 513.
    wide = {**IDEAL, 1: 1.5}
    assert weight_codes.sar_code(wide, volts(1.25)) == 513
    assert weight_codes.exact_code(wide, volts(1.25), 513) == pytest.approx(513.5)
    assert weight_codes.exact_code(IDEAL, volts(600.0), 1023) is None
    assert weight_codes.exact_code(IDEAL, volts(-600.0), 0) is None


def test_halved_group_9_is_caught():
    # The halved MSB leaves -27.5 LSB after bit 9, so bit 8 drops and bits 7, 6, 5 and 2 follow.
    halved = {**IDEAL, 9: 128.0}
    assert weight_codes.sar_code(IDEAL, volts(100.5)) == 612
    assert weight_codes.sar_code(halved, volts(100.5)) == 740


def test_sign_of_the_input():
    assert weight_codes.sar_code(IDEAL, volts(300.5)) == 812
    assert weight_codes.sar_code(IDEAL, volts(-300.5)) == 211


def test_committed_ideal_case():
    done = run(CASES / "cdac_weights_ideal.txt", CASES / "weight_codes_ideal.txt")
    assert done.returncode == 0, done.stderr
    assert figures(done)["worst_difference_code"] == "+0"
    rows = [row.split() for row in done.stdout.splitlines()[1:] if " = " not in row]
    assert len(rows) == 8 and all(row[-1] == "+0" and row[3] == row[5] for row in rows)
    assert [row[4] for row in rows] == ["943.72", "691.21", "357.61", "66.36", "450.39", "774.53", "517.13", "183.87"]


def test_gain_error_shows_in_the_codes():
    # Every weight 1 % light moves each transition in by 1 %, so an input of x LSB reads as x/0.99.
    light = {group: weight * 0.99 for group, weight in IDEAL.items()}
    rows = weight_codes.read_codes(CASES / "weight_codes_ideal.txt")
    for time, value, predicted, code, difference in weight_codes.compare(light, rows):
        assert predicted == math.floor(value / LSB / 0.99 + 512)
        assert difference == predicted - code
    assert [row[-1] for row in weight_codes.compare(light, rows)] == [5, 2, -1, -5, -1, 3, 0, -3]


def test_swapped_sign_in_codes_file(tmp_path):
    codes = tmp_path / "codes.txt"
    # +300 mV is code 665, and the transistors' 358 is the code of -300 mV.
    codes.write_text(line(0, 250.0, 640) + line(1, 300.0, 358))
    done = run(CASES / "cdac_weights_ideal.txt", codes)
    assert done.returncode == 0, done.stderr
    assert figures(done)["worst_difference_code"] == "+307"
    assert figures(done)["worst_conversion"] == "1"


# WORST OF BOTH SIGNS
# The ideal codes of +262.4 mV and -262.4 mV are 646 and 377.
@pytest.mark.parametrize("first, second, difference, conversion", [
    (644, 380, "-3", "1"),   # +2, -3
    (649, 375, "-3", "0"),   # -3, +2
    (643, 379, "+3", "0"),   # +3, -2
    (648, 374, "+3", "1"),   # -2, +3
])
def test_worst_difference_in_both_orders(tmp_path, first, second, difference, conversion):
    codes = tmp_path / "codes.txt"
    codes.write_text(line(0, 262.4, first) + line(1, -262.4, second))
    done = run(CASES / "cdac_weights_ideal.txt", codes)
    assert done.returncode == 0, done.stderr
    assert figures(done)["worst_difference_code"] == difference
    assert figures(done)["worst_conversion"] == conversion


# BAD INPUT
@pytest.mark.parametrize("weights, codes", [
    ("cdac_weights_ideal.txt", "weight_codes_garbled.txt"),
    ("cdac_weights_ideal.txt", "weight_codes_truncated.txt"),
    ("cdac_weights_ideal.txt", "absent.txt"),
    ("cdac_weights_garbled.txt", "weight_codes_ideal.txt"),
    ("cdac_weights_truncated.txt", "weight_codes_ideal.txt"),
    ("absent.txt", "weight_codes_ideal.txt"),
])
def test_bad_files_fail(weights, codes):
    done = run(CASES / weights, CASES / codes)
    assert done.returncode != 0
    assert "worst_difference_code" not in done.stdout
    assert done.stderr.startswith("weight_codes:")


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    line(0, 262.4, 646).replace("mV", "V"),
    line(0, 262.4, 1024),
    line(0, float("nan"), 646),
    line(0, 262.4, 646).rstrip("\n") + " extra\n",
    line(0, 262.4, 646) + "power_fast_uw = 23.3\n",
])
def test_malformed_codes_are_refused(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        weight_codes.read_codes(path)


def test_codes_file_is_read():
    rows = weight_codes.read_codes(CASES / "weight_codes_ideal.txt")
    assert rows[0] == (pytest.approx(1.325e-6), pytest.approx(0.84321), 943)
    assert rows[3] == (pytest.approx(4.325e-6), pytest.approx(-0.87040), 66)
    assert len(rows) == 8
