import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import convert  # noqa: E402
from convert import LSB, ConvertError  # noqa: E402

VDD = 1.2


# FITTED ERROR
def ideal_codes(inputs):
    return [int(np.floor(vin / LSB + 512)) for vin in inputs]


def test_ideal_quantizer_stays_within_half_an_lsb():
    inputs = np.linspace(-0.85, 0.83, 8)
    error, gain, _ = convert.fitted_error(ideal_codes(inputs), inputs)
    assert error < 0.75
    assert gain == pytest.approx(1.0, abs=0.01)


def test_one_code_three_off_is_caught():
    inputs = np.linspace(-0.85, 0.83, 8)
    codes = ideal_codes(inputs)
    codes[3] += 3
    error, _, _ = convert.fitted_error(codes, inputs)
    assert 2.0 < error < 3.0


def test_gain_and_offset_are_removed():
    inputs = np.linspace(-0.85, 0.83, 8)
    codes = [round(0.93 * vin / LSB + 500) for vin in inputs]
    error, gain, offset = convert.fitted_error(codes, inputs)
    assert error <= 0.5
    assert gain == pytest.approx(0.93, abs=0.005)
    assert offset == pytest.approx(500, abs=0.5)


def test_halved_lsb_fails():
    inputs = np.linspace(-0.4, 0.4, 8)
    codes = [round(vin / (LSB / 2) + 512) for vin in inputs]
    with pytest.raises(ConvertError):
        convert.fitted_error(codes, inputs)


def test_swapped_polarity_fails():
    inputs = np.linspace(-0.85, 0.83, 8)
    codes = [1023 - code for code in ideal_codes(inputs)]
    with pytest.raises(ConvertError):
        convert.fitted_error(codes, inputs)


def test_too_few_codes_fail():
    with pytest.raises(ConvertError):
        convert.fitted_error([100, 200], [0.1, 0.2])


# POWER
def test_slow_power_from_known_numbers():
    slow, energy = convert.slow_power(60e-6, 10e-6, 3e-6)
    assert energy == pytest.approx(50e-12)
    assert slow == pytest.approx(6.125e-6)


def test_swapped_quiescent_draws_are_caught():
    # Subtracting the slow quiescent draw counts the fast tail as switching energy.
    right, _ = convert.slow_power(60e-6, 10e-6, 3e-6)
    swapped, _ = convert.slow_power(60e-6, 3e-6, 10e-6)
    assert right == pytest.approx(6.125e-6)
    assert swapped == pytest.approx(13.5625e-6)


def test_run_below_its_quiescent_draw_fails():
    with pytest.raises(ConvertError):
        convert.slow_power(5e-6, 10e-6, 3e-6)


def make_table(time, **columns):
    table = {"time": np.asarray(time, dtype=float)}
    for name in convert.SAVED:
        table[name] = np.zeros_like(table["time"])
    table.update({name: np.asarray(value, dtype=float) for name, value in columns.items()})
    return table


def test_average_power_counts_supply_reference_and_bias():
    time = np.linspace(0, 2e-6, 201)
    supply = np.where(time < 1e-6, -10e-6, -30e-6)     # source current is negative when it delivers
    reference = np.full_like(time, -2e-6)
    table = make_table(time, **{"i(vvdd)": supply, "i(vrefp)": reference})
    low = convert.average_power(table, (0.2e-6, 0.8e-6), VDD)
    high = convert.average_power(table, (1.2e-6, 1.8e-6), VDD)
    assert low == pytest.approx(10e-6 * VDD + 2e-6 * 1.0 + 1e-6 * VDD, rel=1e-6)
    assert high == pytest.approx(30e-6 * VDD + 2e-6 * 1.0 + 1e-6 * VDD, rel=1e-6)


def test_window_outside_the_run_fails():
    table = make_table(np.linspace(0, 1e-6, 101))
    with pytest.raises(ConvertError):
        convert.average_power(table, (0.5e-6, 1.5e-6), VDD)


# EDGES AND CODES
def test_crossings_tell_rising_from_falling():
    time = np.array([0, 1, 2, 3, 4], dtype=float)
    value = np.array([0, 1, 1, 0, 0], dtype=float)
    assert convert.crossings(time, value, 0.5, rising=True) == pytest.approx([0.5])
    assert convert.crossings(time, value, 0.5, rising=False) == pytest.approx([2.5])


def pulse(time, start, stop):
    return np.where((time >= start) & (time < stop), VDD, 0.0)


def coded_table(codes, middle_bit=None):
    time = np.arange(0, 3e-6, 1e-9)
    columns = {"v(done)": np.zeros_like(time), "v(xadc.sample)": np.zeros_like(time)}
    bits = {bit: np.zeros_like(time) for bit in convert.BITS}
    for index, code in enumerate(codes):
        start = index * 1e-6
        columns["v(xadc.sample)"] += pulse(time, start, start + 0.25e-6)
        columns["v(done)"] += pulse(time, start + 0.9e-6, start + 0.95e-6)
        for bit in convert.BITS:
            if code >> bit & 1:
                bits[bit] += pulse(time, start + 0.9e-6, start + 1e-6 + 0.9e-6)
    if middle_bit is not None:
        bits[middle_bit][:] = VDD / 2
    columns.update({f"v(dout{bit})": value for bit, value in bits.items()})
    return make_table(time, **columns)


def test_codes_are_read_after_done():
    results = convert.codes(coded_table([0x2AA, 0x155, 0x3FF]), VDD)
    assert [code for _, code in results] == [0x2AA, 0x155, 0x3FF]
    assert [at for at, _ in results] == pytest.approx([0.25e-6, 1.25e-6, 2.25e-6], abs=2e-9)


def test_undecided_output_fails():
    with pytest.raises(ConvertError):
        convert.codes(coded_table([0x200], middle_bit=4), VDD)


# FILES
def write_table(path, rows, names=None):
    names = names or ["time"] + convert.SAVED
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_table_round_trip(tmp_path):
    rows = np.arange(20 * (len(convert.SAVED) + 1), dtype=float).reshape(20, -1)
    rows[:, 0] = np.arange(20)
    write_table(tmp_path / "run.txt", rows)
    table = convert.read_table(tmp_path / "run.txt", convert.SAVED)
    assert table["i(vrefp)"][3] == rows[3, -1]


def test_missing_table_fails(tmp_path):
    with pytest.raises(ConvertError):
        convert.read_table(tmp_path / "absent.txt", convert.SAVED)


def test_garbled_table_fails(tmp_path):
    rows = np.zeros((20, len(convert.SAVED) + 1))
    rows[:, 0] = np.arange(20)
    write_table(tmp_path / "run.txt", rows)
    text = (tmp_path / "run.txt").read_text().replace("0.000000e+00", "nonsense", 1)
    (tmp_path / "run.txt").write_text(text)
    with pytest.raises(ConvertError):
        convert.read_table(tmp_path / "run.txt", convert.SAVED)


def test_truncated_table_fails(tmp_path):
    rows = np.zeros((20, len(convert.SAVED) + 1))
    rows[:, 0] = np.arange(20)
    write_table(tmp_path / "run.txt", rows)
    lines = (tmp_path / "run.txt").read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:5])
    (tmp_path / "run.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ConvertError):
        convert.read_table(tmp_path / "run.txt", convert.SAVED)


def test_wrong_columns_fail(tmp_path):
    rows = np.zeros((20, len(convert.SAVED) + 1))
    write_table(tmp_path / "run.txt", rows, names=["time"] + convert.SAVED[::-1])
    with pytest.raises(ConvertError):
        convert.read_table(tmp_path / "run.txt", convert.SAVED)


def test_main_fails_on_a_missing_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert convert.main(["--table", str(tmp_path / "absent.txt")]) == 1


# NGSPICE LOG
CASES = Path(__file__).resolve().parent / "cases"


def test_aborted_transient_is_caught():
    problem = convert.log_problem((CASES / "ngspice_aborted.log").read_text())
    assert problem is not None and "Timestep too small" in problem


def test_clean_log_passes():
    assert convert.log_problem((CASES / "ngspice_clean.log").read_text()) is None


# DECKS
def test_eight_conversions_take_two_decks_of_four():
    assert convert.deck_plan(8) == [(0, 4), (4, 4)]
    assert convert.deck_plan(2) == [(0, 2)]
    assert convert.deck_plan(5) == [(0, 4), (4, 1)]


def test_shifted_deck_continues_the_sine():
    start = 2.5e-6
    period = convert.CONVERSION_CYCLES * convert.FAST_PERIOD
    for first in (1, 4, 7):
        for sign in (1, -1):
            long_run = convert.input_voltage(start + first * period, sign)
            shifted = convert.input_voltage(start, sign, convert.phase_shift(first))
            assert shifted == pytest.approx(long_run, abs=1e-9)
    assert convert.input_voltage(start, 1, convert.phase_shift(4)) != pytest.approx(
        convert.input_voltage(start + 2 * period, 1), abs=1e-3)


def test_deck_writes_the_shifted_phase():
    text = convert.deck("h", "n", "t", 1.2, 4, "x", convert.phase_shift(4))
    degrees = np.degrees(convert.PHASE + convert.phase_shift(4))
    line = next(line for line in text.splitlines() if line.startswith("VINP"))
    assert float(line.rstrip(")").split()[-1]) == pytest.approx(degrees, rel=1e-8)


# NGSPICE RUNS
class FakeNgspice:
    """Stands in for ngspice: writes the next canned log."""

    logs = []

    def __init__(self, command, cwd):
        Path(command[command.index("-o") + 1]).write_text(FakeNgspice.logs.pop(0))

    def wait(self):
        return 0


def fake_runs(monkeypatch, names):
    FakeNgspice.logs = [(CASES / name).read_text() for name in names]
    monkeypatch.setattr(convert.subprocess, "Popen", FakeNgspice)


def test_stalled_deck_fails(tmp_path, monkeypatch):
    fake_runs(monkeypatch, ["ngspice_aborted.log"])
    with pytest.raises(ConvertError):
        convert.simulate(tmp_path / "deck0", "title\ntran 0.07n 5u 0 5n\n")


def test_one_stalled_deck_fails_the_run(tmp_path, monkeypatch):
    fake_runs(monkeypatch, ["ngspice_clean.log", "ngspice_aborted.log"])
    jobs = [(tmp_path / "deck0", "a\n"), (tmp_path / "deck1", "b\n")]
    with pytest.raises(ConvertError):
        convert.simulate_all(jobs, 2)


def test_clean_decks_pass(tmp_path, monkeypatch):
    fake_runs(monkeypatch, ["ngspice_clean.log", "ngspice_clean.log"])
    convert.simulate_all([(tmp_path / "deck0", "a\n"), (tmp_path / "deck1", "b\n")], 1)


# SLOW IDLE WINDOW
def test_slow_idle_follows_three_clock_cycles_after_the_slow_release():
    times = convert.timeline(4)
    text = convert.deck("h", "n", "t", VDD, 4, "x")
    line = next(line for line in text.splitlines() if line.startswith("VCLK"))
    values = [float(field) for field in line[line.index("(") + 1:-1].split()]
    points = list(zip(values[0::2], values[1::2]))
    assert all(later[0] >= earlier[0] for earlier, later in zip(points, points[1:]))
    rises = [time for (time, level), (_, before) in zip(points[1:], points) if level > VDD / 2 > before]
    after_release = [time for time in rises if time > times["slow_release"]]
    assert len(after_release) == convert.SYNC_CYCLES + 1
    assert after_release[-1] < times["slow_idle"][0] - 1e-6
