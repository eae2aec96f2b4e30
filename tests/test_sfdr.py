import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "sfdr.py"
sys.path.insert(0, str(ROOT / "scripts"))

import sfdr  # noqa: E402

SIZE = 64
CYCLES = 31
THIRD_ALIAS = 3 * CYCLES - SIZE  # 93 cycles fold to bin 29
RATE = 1e6                       # samples a second
FREQUENCY = CYCLES / SIZE * RATE
PHASE = 0.3                      # rad, of the source at the first nominal instant


def record(amplitude=1.0, spurs=(), offset=0.55, delay=0.0):
    """64 samples of a 31-cycle sine taken `delay` after the nominal instants, plus spurs given as
    (bin, level in dB below a 1 V tone, phase)."""
    late = 2 * math.pi * FREQUENCY * delay
    return [offset + amplitude * math.sin(2 * math.pi * CYCLES * n / SIZE + PHASE + late)
            + sum(10 ** (level / 20) * math.sin(2 * math.pi * index * n / SIZE + phase)
                  for index, level, phase in spurs)
            for n in range(SIZE)]


def nominal_instants():
    instants = [n / RATE for n in range(SIZE)]
    return instants, [math.sin(2 * math.pi * FREQUENCY * instant + PHASE) for instant in instants]


def write(path, samples):
    path.write_text("".join(f" {float(n):.10e}  {value:.10e} \n" for n, value in enumerate(samples)))
    return path


def write_instants(path, frequency=FREQUENCY):
    """The table that the sample bench writes with wr_vecnames, at numdgt=10."""
    instants, source = nominal_instants()
    names = "".join(f" {name:<17}" for name in ("number", "instant", "input", "frequency"))
    rows = "".join(f"{float(n): .10e} {instant: .10e} {value: .10e} {frequency: .10e} \n"
                   for n, (instant, value) in enumerate(zip(instants, source)))
    path.write_text(names + "\n" + rows)
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


# KNOWN ANSWERS
def test_third_harmonic_at_70_dbc():
    result, signal_bin, spur_bin = sfdr.sfdr(record(spurs=[(THIRD_ALIAS, -70, 1.1)]))
    assert result == pytest.approx(70.0, abs=0.1)
    assert (signal_bin, spur_bin) == (CYCLES, THIRD_ALIAS)


def test_committed_case_prints_70_db(tmp_path):
    done = run(CASES / "sfdr_third_70dbc.txt", "--instants", write_instants(tmp_path / "instants.txt"))
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["sfdr_db"]) == pytest.approx(70.0, abs=0.1)
    assert int(figures["sfdr_spur_bin"]) == THIRD_ALIAS
    assert float(figures["aperture_ns"]) == pytest.approx(0.0, abs=0.001)


@pytest.mark.parametrize("level", [-55.0, -68.0, -85.0])
def test_spur_level_is_read_back(level):
    result, _, _ = sfdr.sfdr(record(spurs=[(2, level, 0.4)]))
    assert result == pytest.approx(-level, abs=0.1)


def test_dc_offset_is_not_a_spur():
    result, _, _ = sfdr.sfdr(record(offset=0.9, spurs=[(THIRD_ALIAS, -80, 0.0)]))
    assert result == pytest.approx(80.0, abs=0.1)


def test_spectrum_reads_half_the_length_for_a_unit_tone():
    magnitudes = sfdr.spectrum(record(offset=0.55))
    assert len(magnitudes) == SIZE // 2 + 1
    assert magnitudes[0] == pytest.approx(0.55 * SIZE, rel=1e-9)
    assert magnitudes[CYCLES] == pytest.approx(SIZE / 2, rel=1e-9)
    assert max(magnitudes[index] for index in range(1, SIZE // 2 + 1) if index != CYCLES) < 1e-9


# LARGEST SPUR
@pytest.mark.parametrize("third, second", [(-62.0, -75.0), (-75.0, -62.0)])
def test_larger_of_two_spurs_sets_sfdr(third, second):
    samples = record(spurs=[(THIRD_ALIAS, third, 0.7), (2, second, 2.0)])
    result, _, spur_bin = sfdr.sfdr(samples)
    assert result == pytest.approx(62.0, abs=0.1)
    assert spur_bin == (THIRD_ALIAS if third > second else 2)


# AMPLITUDE
def test_halved_signal_costs_6_db():
    result, _, _ = sfdr.sfdr(record(amplitude=0.5, spurs=[(THIRD_ALIAS, -70, 1.1)]))
    assert result == pytest.approx(70.0 - 20 * math.log10(2), abs=0.1)


def test_printed_amplitude_follows_signal(tmp_path):
    write_instants(tmp_path / "instants.txt")
    done = run(write(tmp_path / "half.txt", record(amplitude=0.5)))
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["sfdr_signal_v"]) == pytest.approx(0.5, abs=0.001)


# APERTURE
@pytest.mark.parametrize("delay", [1e-9, -1e-9, 2e-9])
def test_record_taken_late_gives_its_delay(delay):
    instants, source = nominal_instants()
    assert sfdr.aperture(record(delay=delay), instants, source, FREQUENCY) == pytest.approx(delay, abs=1e-12)


def test_spur_leaves_the_delay_alone():
    instants, source = nominal_instants()
    samples = record(delay=1e-9, spurs=[(THIRD_ALIAS, -40, 1.1), (2, -40, 0.4)])
    assert sfdr.aperture(samples, instants, source, FREQUENCY) == pytest.approx(1e-9, abs=1e-12)


def test_printed_aperture_reads_the_instants_beside_the_record(tmp_path):
    write_instants(tmp_path / "instants.txt")
    done = run(write(tmp_path / "samples.txt", record(delay=1e-9)))
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["aperture_ns"]) == pytest.approx(1.0, abs=0.001)


def test_inverted_record_fails():
    instants, source = nominal_instants()
    with pytest.raises(ValueError):
        sfdr.aperture(record(amplitude=-1.0), instants, source, FREQUENCY)


def test_instants_at_twice_the_frequency_fail(tmp_path):
    write_instants(tmp_path / "instants.txt", frequency=2 * FREQUENCY)
    done = run(write(tmp_path / "samples.txt", record()))
    assert done.returncode != 0
    assert "aperture_ns" not in done.stdout


def test_missing_instants_fail(tmp_path):
    done = run(write(tmp_path / "samples.txt", record()))
    assert done.returncode != 0
    assert "sfdr_db" not in done.stdout


def test_garbled_instants_fail(tmp_path):
    path = write_instants(tmp_path / "instants.txt")
    lines = path.read_text().splitlines(keepends=True)
    lines[5] = lines[5].replace("e-06", "nonsense", 1)
    path.write_text("".join(lines))
    done = run(write(tmp_path / "samples.txt", record()))
    assert done.returncode != 0
    assert "sfdr_db" not in done.stdout


def test_truncated_instants_fail(tmp_path):
    path = write_instants(tmp_path / "instants.txt")
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))
    assert run(write(tmp_path / "samples.txt", record())).returncode != 0


# BAD INPUT
def test_missing_file_fails(tmp_path):
    write_instants(tmp_path / "instants.txt")
    done = run(tmp_path / "absent.txt")
    assert done.returncode != 0
    assert "sfdr_db" not in done.stdout


def test_truncated_record_fails(tmp_path):
    done = run(CASES / "sfdr_truncated.txt", "--instants", write_instants(tmp_path / "instants.txt"))
    assert done.returncode != 0
    assert "sfdr_db" not in done.stdout


def test_garbled_line_fails(tmp_path):
    done = run(CASES / "sfdr_garbled.txt", "--instants", write_instants(tmp_path / "instants.txt"))
    assert done.returncode != 0
    assert "sfdr_db" not in done.stdout


def test_indices_out_of_order_fail(tmp_path):
    write_instants(tmp_path / "instants.txt")
    path = write(tmp_path / "swapped.txt", record())
    lines = path.read_text().splitlines(keepends=True)
    lines[3], lines[4] = lines[4], lines[3]
    path.write_text("".join(lines))
    assert run(path).returncode != 0


def test_empty_record_fails(tmp_path):
    write_instants(tmp_path / "instants.txt")
    path = tmp_path / "empty.txt"
    path.write_text("")
    assert run(path).returncode != 0
