import importlib.util
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

sys.path.insert(0, str(ROOT / "doc" / "plots"))
_spec = importlib.util.spec_from_file_location("plot_records", ROOT / "doc" / "plots" / "records.py")
records = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(records)

LOADS = ["0", "200u", "2m"]


# NOISE SPECTRUM
def test_spectrum_reads_known_points():
    frequency, density = records.spectrum(CASES / "noise_plot_spectrum.txt")
    assert list(frequency) == [10, 100, 1e3, 10e3, 100e3]
    assert records.at_log(frequency, density, 10e3) == pytest.approx(237e-9)
    assert records.at_log(frequency, density, 100e3) == pytest.approx(139e-9)


@pytest.mark.parametrize("name", ["noise_spectrum_garbled.txt", "noise_spectrum_backstep.txt",
                                  "noise_spectrum_cut.txt", "missing.txt", "wrdata_empty.txt"])
def test_spectrum_refuses_bad_records(name):
    with pytest.raises(records.PlotError):
        records.spectrum(CASES / name)


# MARGINS
def test_margins_sorted_by_load():
    curves = records.margins(CASES / "margins.csv", LOADS)
    load, margin, crossover = curves["main"]
    assert list(load) == [0, 200e-6, 2e-3]
    assert list(margin) == [60.6, 69.8, 81.6]
    assert curves["aux"][1].min() == 73.0
    assert crossover[-1] == 3.23e6


@pytest.mark.parametrize("name", ["margins_short.csv", "margins_nan.csv", "missing.csv"])
def test_margins_refuse_bad_tables(name):
    with pytest.raises(records.PlotError):
        records.margins(CASES / name, LOADS)


def test_margins_refuse_other_loads():
    with pytest.raises(records.PlotError):
        records.margins(CASES / "margins.csv", ["0", "500u", "2m"])


# HELD CODE
def test_held_code():
    assert records.held_code(CASES / "held_code.log") == 8
    with pytest.raises(records.PlotError):
        records.held_code(CASES / "held_code_missing.log")


# RUN FOLDERS
def run_folder(tmp_path, table):
    (tmp_path / "spec" / "step" / "tt").mkdir(parents=True)
    shutil.copy(CASES / table, tmp_path / "spec" / "values.csv")
    return tmp_path


def test_runs_give_values_and_folders(tmp_path):
    runs = records.Runs(run_folder(tmp_path, "values.csv"))
    assert runs.value("step_down", "tt") == 9.961
    assert runs.folder("step", "tt").is_dir()
    with pytest.raises(records.PlotError):
        runs.value("step_down", "ss_cold")
    with pytest.raises(records.PlotError):
        runs.folder("step", "ff_hot")
    with pytest.raises(records.PlotError):
        runs.folder("step", "tt", sample=2)


def test_runs_refuse_garbled_or_missing_table(tmp_path):
    with pytest.raises(records.PlotError):
        records.Runs(tmp_path)
    with pytest.raises(records.PlotError):
        records.Runs(run_folder(tmp_path, "values_garbled.csv"))


# CHECKS
def test_agree_catches_a_factor_of_two():
    records.agree("same", 9.96, 9.961)
    with pytest.raises(records.PlotError):
        records.agree("double", 2 * 9.961, 9.961)
    with pytest.raises(records.PlotError):
        records.agree("sign", -9.961, 9.961)


def test_span_catches_a_short_record():
    records.span("whole", np.array([0, 87e-6]), 1e-12, 87e-6)
    with pytest.raises(records.PlotError):
        records.span("cut", np.array([0, 26e-6]), 1e-12, 87e-6)
    with pytest.raises(records.PlotError):
        records.span("late start", np.array([100, 10e6]), 10, 10e6)
