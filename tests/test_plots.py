import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import adc_metrics  # noqa: E402
import model  # noqa: E402
import plots  # noqa: E402

LSB = 2.0 / 1024


# PRINTED FIGURES
def test_measures_of_a_run_are_read():
    log = CASES / "comparator_overdrive_right.log"
    text = plots.read_log(log)
    assert plots.figure(text, "decide_fast_ns", log) == pytest.approx(0.724684)
    assert plots.figure(text, "wrong_fast", log) == 0
    assert plots.figure(text, "wrong_slow", log) == 0


def test_failed_measure_is_an_error(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("decide_fast_ns      =   failed\nwrong_fast          =  0.00000e+00\n")
    text = plots.read_log(log)
    with pytest.raises(plots.PlotError, match="no number"):
        plots.figure(text, "decide_fast_ns", log)
    with pytest.raises(plots.PlotError, match="0 times"):
        plots.figure(text, "decide_ns", log)


def test_name_printed_twice_is_an_error(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("sfdr_db = 74.76\nsfdr_db = 75.00\n")
    with pytest.raises(plots.PlotError, match="2 times"):
        plots.figure(plots.read_log(log), "sfdr_db", log)


def test_missing_log_is_an_error(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.read_log(tmp_path / "run.log")


def test_figure_differing_from_the_printed_one_is_an_error(tmp_path):
    plots.same_as_printed({"sndr_db": 59.492541}, "sndr_db = 59.4925\n", tmp_path)
    with pytest.raises(plots.PlotError, match="the codes give"):
        plots.same_as_printed({"sndr_db": 59.4926}, "sndr_db = 59.4925\n", tmp_path)


def test_aliased_third_harmonic_of_the_model_sine():
    assert plots.harmonic(1697, model.SINE_CYCLES, model.SINE_CONVERSIONS) == 3
    assert plots.harmonic(1, model.SINE_CYCLES, model.SINE_CONVERSIONS) is None


def test_seed_folders_are_named():
    assert plots.run_label("tt_sample_6") == "tt, mismatch seed 6"
    assert plots.run_label("ff_hot") == "ff_hot"


# SWEEPS
def comparator_sweep(folder, corners=plots.CORNERS, overdrives=("0.05", "512.0"), case="right"):
    for corner in corners:
        for overdrive in overdrives:
            run = folder / f"{corner}_overdrive_{overdrive}"
            run.mkdir(parents=True)
            shutil.copy(CASES / f"comparator_overdrive_{case}.log", run / "run.log")
    return folder


def test_comparator_sweep_is_read(tmp_path):
    sweep = plots.read_comparator(comparator_sweep(tmp_path))
    overdrives, times = sweep["ss_cold"]
    assert list(overdrives) == [0.05, 512]
    assert times["fast"] == pytest.approx([0.724684] * 2)
    assert times["slow"] == pytest.approx([0.769067] * 2)


def test_range_with_a_wrong_decision_has_no_decision_time(tmp_path):
    # The ss_cold run at 0.05 LSB: both fast-range decisions at 0.40 V of common mode went the
    # wrong way, the slow range's four were right.
    overdrives, times = plots.read_comparator(comparator_sweep(tmp_path, case="wrong"))["tt"]
    assert np.isnan(times["fast"]).all()
    assert times["slow"] == pytest.approx([2.2134] * 2)


def test_count_of_wrong_decisions_beyond_four_is_an_error(tmp_path):
    comparator_sweep(tmp_path)
    log = tmp_path / "tt_overdrive_512.0" / "run.log"
    log.write_text(log.read_text().replace("wrong_slow          =  0.00000e+00", "wrong_slow          =  5.00000e+00"))
    with pytest.raises(plots.PlotError, match="no count of four"):
        plots.read_comparator(tmp_path)


def test_missing_corner_is_an_error(tmp_path):
    with pytest.raises(plots.PlotError, match="no runs at ff_hot"):
        plots.read_comparator(comparator_sweep(tmp_path, corners=("tt", "ss_cold")))


def test_corners_with_other_overdrives_are_an_error(tmp_path):
    comparator_sweep(tmp_path)
    shutil.rmtree(tmp_path / "ff_hot_overdrive_512.0")
    with pytest.raises(plots.PlotError, match="other values"):
        plots.read_comparator(tmp_path)


def test_stray_folder_is_an_error(tmp_path):
    comparator_sweep(tmp_path)
    (tmp_path / "tt").mkdir()
    with pytest.raises(plots.PlotError, match="not a run"):
        plots.read_comparator(tmp_path)


def sample_sweep(folder, frequencies=("31250.0", "468750.0")):
    for corner in plots.SAMPLE_CORNERS:
        for frequency in frequencies:
            run = folder / f"{corner}_fin_{frequency}"
            run.mkdir(parents=True)
            (run / "post.log").write_text("sfdr_db = 74.76\nsfdr_signal_v = 0.9973\n")
    return folder


def test_sample_sweep_is_read(tmp_path):
    frequencies, values = plots.read_sample(sample_sweep(tmp_path))["tt"]
    assert list(frequencies) == [31250, 468750]
    assert list(values) == [74.76, 74.76]


def test_incoherent_frequency_is_an_error(tmp_path):
    with pytest.raises(plots.PlotError, match="odd k/32"):
        plots.read_sample(sample_sweep(tmp_path, frequencies=("31250.0", "62500.0")))


# MODEL
def model_folder(folder, corner, sndr_offset=0):
    """A model run folder of ideal codes, with the figures printed as the model bench prints them."""
    run = folder / corner
    values, _ = model.sine_stimulus()
    sine = np.clip(np.floor(values / LSB) + 512, 0, 1023).astype(int)
    if sndr_offset:
        sine[::97] += 1
    values, _ = model.ramp_stimulus()
    ramp = np.clip(np.floor(values / LSB) + 512, 0, 1023).astype(int)
    for name, codes in (("sine", sine), ("ramp", ramp)):
        (run / name).mkdir(parents=True)
        (run / name / "codes.txt").write_text("".join(f"{code}\n" for code in codes))

    sine_figures = adc_metrics.sine(sine, model.SINE_CYCLES, phase=model.SINE_PHASE)
    ramp_figures = adc_metrics.ramp(ramp)
    printed = {name: sine_figures[name] for name in ("sndr_db", "enob_bits", "sfdr_db", "signal_dbfs")}
    printed.update({"dnl_lsb": abs(ramp_figures["dnl_lsb"]), "dnl_code": ramp_figures["dnl_code"],
                    "inl_lsb": abs(ramp_figures["inl_lsb"]), "inl_code": ramp_figures["inl_code"],
                    "missing_codes": ramp_figures["missing_codes"]})
    (run / "command.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in printed.items()))
    return run


def test_model_corner_of_lowest_sndr_is_chosen(tmp_path):
    model_folder(tmp_path, "tt")
    model_folder(tmp_path, "ss_cold", sndr_offset=1)
    model_folder(tmp_path, "ff_hot")
    data = plots.read_model(tmp_path)
    assert data["corner"] == "ss_cold"
    assert data["sndr"]["ss_cold"] < data["sndr"]["tt"]
    assert data["ramp_runs"] == 3


def test_model_run_printing_another_figure_is_an_error(tmp_path):
    for corner in plots.CORNERS:
        model_folder(tmp_path, corner)
    log = tmp_path / "ff_hot" / "command.log"
    log.write_text(log.read_text().replace("sndr_db = ", "sndr_db = 1"))
    with pytest.raises(plots.PlotError, match="the codes give"):
        plots.read_model(tmp_path)


def test_model_corner_missing_is_an_error(tmp_path):
    model_folder(tmp_path, "tt")
    model_folder(tmp_path, "ss_cold")
    with pytest.raises(plots.PlotError, match="ff_hot"):
        plots.read_model(tmp_path)
