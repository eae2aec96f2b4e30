import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import convert  # noqa: E402
from convert import LSB, ConvertError  # noqa: E402

VDD = 1.2


# FITTED ERROR
PERIOD = convert.CONVERSION_CYCLES * convert.FAST_PERIOD
INPUT_PERIOD = PERIOD / convert.SIGNAL_RATIO
# The eight phases of the sine sit symmetrically about zero from here, so quantization pulls
# the fitted delay neither way.
SYMMETRIC_START = 2.5e-6


def bench_record(delay=0.0, gain=1.0, offset=512, lsb=LSB):
    """Instants, codes and source of eight conversions in the bench's decks, with the codes taken
    `delay` after the instants."""
    instants, shifts = [], []
    for first, count, idle in convert.deck_plan(8):
        instants += [SYMMETRIC_START - delay + conversion * PERIOD for conversion in range(count)]
        shifts += [convert.phase_shift(first)] * count
    instants = np.array(instants)

    def source(times):
        return convert.differential_input(times, shifts)

    codes = [int(np.floor(gain * vin / lsb + offset)) for vin in source(instants + delay)]
    return codes, instants, source


def test_undelayed_record_stays_within_half_an_lsb():
    error, gain, offset, delay = convert.fitted_error(*bench_record())
    assert error < 0.5
    assert gain == pytest.approx(1.0, abs=0.01)
    assert offset == pytest.approx(511.5, abs=0.1)
    assert abs(delay) < 0.01e-9


@pytest.mark.parametrize("given", [1e-9, -1e-9, 4e-9])
def test_delay_is_given_back_with_the_undelayed_error(given):
    undelayed, _, _, _ = convert.fitted_error(*bench_record())
    error, gain, _, delay = convert.fitted_error(*bench_record(delay=given))
    assert delay == pytest.approx(given, abs=0.05e-9)
    assert error == pytest.approx(undelayed, abs=1e-6)
    assert gain == pytest.approx(1.0, abs=0.01)


def test_delay_is_taken_out_of_the_error():
    codes, instants, source = bench_record(delay=1e-9)
    residual = codes - np.polyval(np.polyfit(source(instants) / LSB, codes, 1), source(instants) / LSB)
    error, _, _, _ = convert.fitted_error(codes, instants, source)
    assert np.max(np.abs(residual)) > 0.9
    assert error < 0.5


def test_one_code_three_off_is_caught():
    codes, instants, source = bench_record()
    codes[3] += 3
    error, _, _, _ = convert.fitted_error(codes, instants, source)
    assert 1.5 < error < 3.0


def test_two_swapped_codes_are_caught():
    codes, instants, source = bench_record()
    codes[0], codes[3] = codes[3], codes[0]
    error, _, _, _ = convert.fitted_error(codes, instants, source)
    assert error > 1.5


def test_gain_and_offset_are_removed():
    error, gain, offset, _ = convert.fitted_error(*bench_record(gain=0.93, offset=500))
    assert error <= 0.5
    assert gain == pytest.approx(0.93, abs=0.005)
    assert offset == pytest.approx(499.5, abs=0.5)


def test_record_without_its_deck_shifts_fails():
    # Two decks of four over the same instants, the second with its sine advanced by four
    # conversions, read back as if neither were shifted.
    instants = np.array([SYMMETRIC_START + conversion * PERIOD for conversion in range(4)] * 2)
    shifts = [0.0] * 4 + [convert.phase_shift(4)] * 4
    codes = [int(np.floor(vin / LSB + 512)) for vin in convert.differential_input(instants, shifts)]
    error, _, _, _ = convert.fitted_error(codes, instants, lambda times: convert.differential_input(times, shifts))
    assert error < 0.5

    def unshifted(times):
        return convert.differential_input(times, [0.0] * len(times))

    with pytest.raises(ConvertError):
        convert.fitted_error(codes, instants, unshifted)


def test_quarter_period_off_fails():
    with pytest.raises(ConvertError):
        convert.fitted_error(*bench_record(delay=INPUT_PERIOD / 4))


def test_delay_beyond_the_bound_fails():
    with pytest.raises(ConvertError):
        convert.fitted_error(*bench_record(delay=8e-9))


def test_halved_lsb_fails():
    with pytest.raises(ConvertError):
        convert.fitted_error(*bench_record(lsb=LSB / 2))


def test_swapped_polarity_fails():
    codes, instants, source = bench_record()
    with pytest.raises(ConvertError):
        convert.fitted_error([1023 - code for code in codes], instants, source)


def test_too_few_codes_fail():
    codes, instants, source = bench_record()
    with pytest.raises(ConvertError):
        convert.fitted_error(codes[:2], instants[:2], source)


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


def pulse_table(start, stop, period, width, height, phase):
    """A supply current of 5 uA with pulses of `height` A, `width` s wide, every `period` s from
    `phase`, on time points at every pulse edge and a few between, as a simulator leaves them."""
    edges = np.arange(start + phase, stop, period)
    quiet = np.linspace(0, stop + 1e-6, 41)
    time = np.unique(np.concatenate([quiet, edges, edges + 1e-12, edges + width, edges + width + 1e-12]))
    current = np.full_like(time, 5e-6)
    for edge in edges:
        current[(time >= edge + 1e-12) & (time <= edge + width)] += height
    return make_table(time, **{"i(vvdd)": -current, "i(vrefp)": np.zeros_like(time)})


@pytest.mark.parametrize("phase", [0.2e-9, 0.45e-9, 1.3e-9])
def test_average_power_integrates_pulses_narrower_than_any_grid(phase):
    # 0.2 ns pulses of 200 uA every 62.5 ns add 0.64 uA to the 5 uA floor. An even grid of 4 ns
    # on this 8 us window meets the pulses at eight phases 0.5 ns apart, so from 0.2 ns it misses
    # every pulse (5 uA) and from 0.45 ns it samples one pulse in eight for 4 ns (6.6 uA).
    window = (1e-6, 9e-6)
    table = pulse_table(*window, 62.5e-9, 0.2e-9, 200e-6, phase)
    power = convert.average_power(table, window, VDD, bias_on=False)
    assert power == pytest.approx((5e-6 + 200e-6 * 0.2e-9 / 62.5e-9) * VDD, rel=1e-3)


def test_average_power_takes_the_window_ends_between_points():
    # A step from 10 to 30 uA at 1.5 us, points only every 0.4 us: the window from 1.1 to 1.7 us
    # averages (0.4 us x 10 + 0.2 us x 30) / 0.6 us = 16.67 uA.
    time = np.array([0, 0.3, 0.7, 1.5, 1.5 + 1e-9, 1.9, 2.3, 2.7, 3.1, 3.5, 4.0]) * 1e-6
    supply = -np.where(time <= 1.5e-6, 10e-6, 30e-6)
    table = make_table(time, **{"i(vvdd)": supply, "i(vrefp)": np.zeros_like(time)})
    power = convert.average_power(table, (1.1e-6, 1.7e-6), VDD, bias_on=False)
    assert power == pytest.approx((0.4 * 10e-6 + 0.2 * 30e-6) / 0.6 * VDD, rel=1e-3)


@pytest.mark.parametrize("column", ["i(vvdd)", "i(vrefp)"])
def test_average_power_fails_without_a_current(column):
    table = make_table(np.linspace(0, 1e-6, 101))
    del table[column]
    with pytest.raises(ConvertError, match="no column"):
        convert.average_power(table, (0.2e-6, 0.8e-6), VDD)


@pytest.mark.parametrize("column", ["i(vvdd)", "i(vrefp)"])
def test_average_power_fails_on_a_garbled_current(column):
    table = make_table(np.linspace(0, 1e-6, 101))
    table[column][50] = np.nan
    with pytest.raises(ConvertError, match="not finite"):
        convert.average_power(table, (0.2e-6, 0.8e-6), VDD)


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


WHOLE = (0.0, 2e-6)


def short_table(glitch=None, opens=True):
    """Two sampling instants, each with the LSB short opening half a clock cycle before it."""
    time = np.arange(0, 2e-6, 0.1e-9)
    sample = pulse(time, 0.0, 0.3e-6) + pulse(time, 1e-6, 1.3e-6)
    short = np.zeros_like(time)
    if opens:
        short = pulse(time, 0.1e-6, 0.3e-6 - 31.25e-9) + pulse(time, 1.1e-6, 1.3e-6 - 31.25e-9)
    if glitch is not None:
        short += pulse(time, glitch, glitch + 0.3e-9)
    return {"time": time, "v(xadc.sample)": sample, "v(xadc.lshort)": short}


def test_short_open_through_the_instant_reads_low():
    assert convert.short_after_opening(short_table(), VDD, WHOLE) == pytest.approx(0.0)


def test_short_glitch_at_the_instant_is_caught():
    assert convert.short_after_opening(short_table(glitch=1.3e-6 - 0.1e-9), VDD, WHOLE) == pytest.approx(VDD)
    assert convert.short_after_opening(short_table(glitch=0.3e-6 + 1e-9), VDD, WHOLE) == pytest.approx(VDD)


def test_sample_falling_outside_the_conversions_is_not_judged():
    table = short_table()
    table["v(xadc.sample)"] = table["v(xadc.sample)"] + pulse(table["time"], 1.6e-6, 1.7e-6)
    assert convert.short_after_opening(table, VDD, (0.0, 1.5e-6)) == pytest.approx(0.0)
    with pytest.raises(ConvertError):
        convert.short_after_opening(table, VDD, WHOLE)


def test_short_that_never_opens_fails():
    with pytest.raises(ConvertError):
        convert.short_after_opening(short_table(opens=False), VDD, WHOLE)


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
    assert table["i(vrefp)"][3] == rows[3, 1 + convert.SAVED.index("i(vrefp)")]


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
def test_eight_conversions_take_one_deck():
    assert convert.deck_plan(8) == [(0, 8, True)]
    assert convert.deck_plan(8, idle=False) == [(0, 8, False)]
    assert convert.deck_plan(2) == [(0, 2, True)]
    assert convert.deck_plan(10) == [(0, 8, True), (8, 2, False)]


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


def test_clock_runs_from_pd_release_and_the_idle_windows_follow():
    with_idle = convert.timeline(8)
    without = convert.timeline(8, idle=False)
    assert "fast_idle" not in without and "slow_idle" not in without
    assert without["stop"] == with_idle["clock_stop"]
    assert with_idle["fast_idle"][0] >= with_idle["clock_stop"] + convert.IDLE_SETTLE - 1e-12
    assert with_idle["converting"][0] == pytest.approx(
        convert.PD_RELEASE + (convert.SYNC_CYCLES + convert.WAKE_CYCLES) * convert.FAST_PERIOD)
    points = clock_of(convert.deck("h", "n", "t", VDD, 8, "x", idle=False))
    first_rise = next(time for time, level in points if level > 0)
    assert first_rise == pytest.approx(convert.PD_RELEASE + 1e-9 / convert.EDGE_SEGMENTS[0])
    assert "VRANGE range_source 0 pwl(0 0)" in convert.deck("h", "n", "t", VDD, 8, "x", idle=False)


def clock_of(text):
    line = next(line for line in text.splitlines() if line.startswith("VCLK"))
    values = [float(field) for field in line[line.index("(") + 1:-1].split()]
    return list(zip(values[0::2], values[1::2]))


def test_clock_edges_are_runs_of_breakpoints():
    points = clock_of(convert.deck("h", "n", "t", VDD, 4, "x"))
    moving = [(later[0] - earlier[0], later[1] - earlier[1])
              for earlier, later in zip(points, points[1:]) if later[1] != earlier[1]]
    assert len(moving) == 2 * convert.EDGE_SEGMENTS[0] * (convert.timeline(4)["cycles"] + convert.SYNC_CYCLES + 1)
    assert max(span for span, _ in moving) == pytest.approx(1e-9 / convert.EDGE_SEGMENTS[0], rel=1e-3)
    assert max(abs(step) for _, step in moving) == pytest.approx(VDD / convert.EDGE_SEGMENTS[0])


def test_late_edges_keep_their_times():
    points = clock_of(convert.deck("h", "n", "t", VDD, 8, "x"))
    assert points[-1][0] > 10e-6
    spans = [later[0] - earlier[0] for earlier, later in zip(points, points[1:]) if later[1] != earlier[1]]
    assert min(spans) == pytest.approx(1e-9 / convert.EDGE_SEGMENTS[0], rel=1e-6)
    assert max(spans) == pytest.approx(1e-9 / convert.EDGE_SEGMENTS[0], rel=1e-6)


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


def test_deck_that_stalls_twice_fails(tmp_path, monkeypatch):
    fake_runs(monkeypatch, ["ngspice_aborted.log", "ngspice_aborted.log"])
    with pytest.raises(ConvertError):
        convert.simulate(tmp_path / "deck0", ["first\n", "retry\n"])


def test_stall_is_run_again_with_the_next_deck(tmp_path, monkeypatch):
    fake_runs(monkeypatch, ["ngspice_aborted.log", "ngspice_clean.log"])
    logs, stalls = convert.simulate(tmp_path / "deck0", ["first\n", "retry\n"])
    assert stalls == 1
    assert logs == [tmp_path / "deck0" / "convert_ngspice_retry1.log"]
    assert (tmp_path / "deck0" / "convert_retry1.sp").read_text() == "retry\n"


def test_error_is_not_run_again(tmp_path, monkeypatch):
    fake_runs(monkeypatch, ["ngspice_error.log", "ngspice_clean.log"])
    with pytest.raises(ConvertError):
        convert.simulate(tmp_path / "deck0", ["first\n", "retry\n"])


def test_one_stalled_deck_fails_the_run(tmp_path, monkeypatch):
    fake_runs(monkeypatch, ["ngspice_clean.log", "ngspice_aborted.log"])
    jobs = [(tmp_path / "deck0", ["a\n"]), (tmp_path / "deck1", ["b\n"])]
    with pytest.raises(ConvertError):
        convert.simulate_all(jobs, 2)


def test_clean_decks_pass(tmp_path, monkeypatch):
    fake_runs(monkeypatch, ["ngspice_clean.log", "ngspice_clean.log"])
    logs, stalls = convert.simulate_all([(tmp_path / "deck0", ["a\n"]), (tmp_path / "deck1", ["b\n"])], 1)
    assert stalls == 0
    assert logs == [tmp_path / "deck0" / "convert_ngspice.log", tmp_path / "deck1" / "convert_ngspice.log"]


def test_retry_moves_only_the_clock_edges():
    first, retry = (convert.deck("h", "n", "t", VDD, 8, "x", segments=segments)
                    for segments in convert.EDGE_SEGMENTS)
    changed = [(a, b) for a, b in zip(first.splitlines(), retry.splitlines()) if a != b]
    assert len(changed) == 1 and changed[0][0].startswith("VCLK")
    assert clock_of(first)[-1] == clock_of(retry)[-1]
    assert len(clock_of(first)) > len(clock_of(retry))


# STROBES AND STATISTICS
def test_strobes_read_the_input_difference_at_each_rising_edge():
    time = np.arange(0, 100e-9, 1e-10)
    strobe = VDD * (np.clip((time - 30e-9) / 1e-9, 0, 1) * (time < 40e-9)
                    + np.clip((time - 70e-9) / 1e-9, 0, 1) * (time < 80e-9))
    table = make_table(time, **{"v(xadc.strobe)": strobe, "v(xadc.topp)": 0.55 + time * 1e5,
                                "v(xadc.topn)": np.full_like(time, 0.55)})
    found = convert.strobes(table, VDD)
    assert [at for at, _ in found] == pytest.approx([30.5e-9, 70.5e-9], abs=1e-12)
    assert [value for _, value in found] == pytest.approx([30.5e-4, 70.5e-4], rel=1e-6)


def test_statistics_are_read_from_rusage():
    text = (CASES / "ngspice_clean.log").read_text()
    assert convert.statistics(text) == {"accepted": 4628, "rejected": 1002, "iterations": 25763}


def test_missing_statistics_fail():
    text = (CASES / "ngspice_clean.log").read_text().replace("Rejected timepoints", "Rejected")
    with pytest.raises(ConvertError):
        convert.statistics(text)


def test_garbled_statistics_fail():
    text = (CASES / "ngspice_clean.log").read_text().replace("= 4628", "= lots")
    with pytest.raises(ConvertError):
        convert.statistics(text)


# SLOW IDLE WINDOW
def test_slow_idle_follows_three_clock_cycles_after_the_slow_release():
    times = convert.timeline(4)
    text = convert.deck("h", "n", "t", VDD, 4, "x")
    line = next(line for line in text.splitlines() if line.startswith("VCLK"))
    values = [float(field) for field in line[line.index("(") + 1:-1].split()]
    points = list(zip(values[0::2], values[1::2]))
    assert all(later[0] >= earlier[0] for earlier, later in zip(points, points[1:]))
    rises = [time for (time, level), (_, before) in zip(points[1:], points) if level > VDD / 2 >= before]
    after_release = [time for time in rises if time > times["slow_release"]]
    assert len(after_release) == convert.SYNC_CYCLES + 1
    assert after_release[-1] < times["slow_idle"][0] - 1e-6


# SAMPLING INSTANT
# The first sampling instant of the convert deck, so the eight phases are those of the bench.
FIRST_INSTANT = 1.5765e-6


def pull(value):
    """A preamp pull on the held plates, in V, much steeper near full scale, as the runs show."""
    scale = value / convert.AMPLITUDE
    return -0.8e-3 * np.tanh(value / 0.05) - 3.5e-3 * scale ** 7


def hold_record(delay=-1.0e-9, gain=0.995, offset=0.2e-3, settle=5e-9, pulled=True, stop=40e-9):
    """Top plates of eight conversions that hold the source `delay` after SAMPLE's crossings, then
    take a first-order preamp pull. Returns the table, the crossings and the source."""
    instants = FIRST_INSTANT + PERIOD * np.arange(8)

    def source(times):
        return convert.differential_input(times, [0.0] * len(times))

    time, difference = [], []
    for at, held in zip(instants, gain * source(instants + delay) + offset):
        local = np.arange(at - 5e-9, at + stop, 0.05e-9)
        track = gain * source(local + delay) + offset
        after = held + (pull(held) if pulled else 0.0) * (1 - np.exp(-np.clip(local - at, 0, None) / settle))
        time.append(local)
        difference.append(np.where(local < at, track, after))
    time, difference = np.concatenate(time), np.concatenate(difference)
    table = {"time": time, "v(xadc.topp)": 0.55 + difference / 2, "v(xadc.topn)": 0.55 - difference / 2}
    return table, instants, source


@pytest.mark.parametrize("delay", [-1.0e-9, -2.3e-9, 0.6e-9])
def test_sampling_instant_is_given_back_with_the_pull_removed(delay):
    table, instants, source = hold_record(delay=delay)
    held, constant, misfit = convert.held_tops(table, instants)
    found, gain, _ = convert.sampling_instant(held, instants, source)
    assert found == pytest.approx(delay, abs=2e-12)
    assert gain == pytest.approx(0.995, abs=1e-4)
    assert constant == pytest.approx(5e-9, rel=0.03)
    assert misfit < 10e-6


def test_pull_left_in_moves_the_instant():
    # Read without the removal, the pull's steep part aliases onto the phase of eight samples.
    table, instants, source = hold_record()
    raw = np.interp(instants + convert.HOLD_READ, table["time"], table["v(xadc.topp)"] - table["v(xadc.topn)"])
    found, _, _ = convert.sampling_instant(raw, instants, source)
    assert abs(found + 1.0e-9) > 30e-12


def test_record_without_a_pull_keeps_its_held_values():
    table, instants, source = hold_record(pulled=False)
    held, _, _ = convert.held_tops(table, instants)
    assert held == pytest.approx(0.995 * source(instants - 1.0e-9) + 0.2e-3, abs=1e-7)


def test_swapped_top_plates_fail():
    table, instants, source = hold_record()
    table["v(xadc.topp)"], table["v(xadc.topn)"] = table["v(xadc.topn)"], table["v(xadc.topp)"]
    held, _, _ = convert.held_tops(table, instants)
    with pytest.raises(ConvertError):
        convert.sampling_instant(held, instants, source)


def test_halved_held_values_fail():
    table, instants, source = hold_record()
    held, _, _ = convert.held_tops(table, instants)
    with pytest.raises(ConvertError):
        convert.sampling_instant(held / 2, instants, source)


def test_held_values_a_quarter_period_off_fail():
    table, instants, source = hold_record()
    held, _, _ = convert.held_tops(table, instants)
    with pytest.raises(ConvertError):
        convert.sampling_instant(held, instants + INPUT_PERIOD / 4, source)


def test_two_swapped_held_values_fail():
    table, instants, source = hold_record()
    held, _, _ = convert.held_tops(table, instants)
    held[[1, 4]] = held[[4, 1]]
    with pytest.raises(ConvertError):
        convert.sampling_instant(held, instants, source)


def test_step_inside_the_hold_window_fails():
    table, instants, source = hold_record()
    late = (table["time"] > instants[2] + 8e-9) & (table["time"] < instants[2] + 30e-9)
    table["v(xadc.topp)"] = table["v(xadc.topp)"] + np.where(late, 1e-3, 0.0)
    with pytest.raises(ConvertError):
        convert.held_tops(table, instants)


def test_run_ending_inside_the_hold_window_fails():
    table, instants, _ = hold_record(stop=12e-9)
    with pytest.raises(ConvertError):
        convert.held_tops(table, instants)


def test_top_plates_that_are_not_numbers_fail():
    table, instants, _ = hold_record()
    table["v(xadc.topn)"] = np.where(np.abs(table["time"] - instants[6] - 5e-9) < 0.1e-9, np.nan,
                                     table["v(xadc.topn)"])
    with pytest.raises(ConvertError):
        convert.held_tops(table, instants)


def test_too_few_held_values_fail():
    table, instants, source = hold_record()
    held, _, _ = convert.held_tops(table, instants)
    with pytest.raises(ConvertError):
        convert.sampling_instant(held[:3], instants[:3], source)


def test_differential_slope_is_the_derivative_of_the_input():
    times = np.array([1.3e-6, 2.7e-6, 4.05e-6])
    shifts = [0.0, 0.4, -1.1]
    step = 1e-12
    numeric = (convert.differential_input(times + step, shifts)
               - convert.differential_input(times - step, shifts)) / (2 * step)
    assert np.allclose(convert.differential_slope(times, shifts), numeric, rtol=1e-6, atol=1.0)
    assert np.max(np.abs(convert.differential_slope(times, shifts))) > 1e5
