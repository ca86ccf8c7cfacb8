import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from trim import WaveformError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

_spec = importlib.util.spec_from_file_location("quiescent_post", ROOT / "benches" / "quiescent_post.py")
post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(post)
from ringing import RingingError, step_response  # noqa: E402

STEP = 2e-6
SETTLE = 9e-6
LEVEL = 1.4


def record_time(stop=10e-6, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5e-9, 2e-9, 8000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def damped_sine(time, amplitude, ratio, hz=3e6, settled=-20e-6):
    # Extrema of exp(-sigma t) sin(omega t) alternate in sign, each ratio times the last
    omega = 2 * np.pi * hz
    sigma = -np.log(ratio) * omega / np.pi
    since = np.clip(time - STEP, 0, None)
    ringing = amplitude * np.exp(-sigma * since) * np.sin(omega * since)
    first = np.arctan(omega / sigma) / omega
    peak = amplitude * np.exp(-sigma * first) * np.sin(omega * first)
    return LEVEL + settled * (time >= STEP) + ringing, peak


def bumps(time, *pulses):
    # Narrow Gaussian excursions (time, height) on a level that steps at STEP
    signal = LEVEL - 10e-6 * (time >= STEP)
    for centre, height in pulses:
        signal = signal + height * np.exp(-(((time - centre) / 20e-9) ** 2))
    return signal


# KNOWN ANSWER
@pytest.mark.parametrize("amplitude", [-4e-3, 4e-3])
def test_damped_sine(amplitude):
    time = record_time()
    signal, peak = damped_sine(time, amplitude, 0.3)
    response = step_response(time, signal, STEP, SETTLE, max_step=2e-9)
    assert response.ring_ratio == pytest.approx(0.3, rel=0.01)
    assert response.peak == pytest.approx(peak - 20e-6, rel=0.01)
    assert np.sign(response.peak) == np.sign(amplitude)
    assert response.settled == pytest.approx(-20e-6, abs=0.1e-6)


def test_no_ringing_gives_zero():
    time = record_time()
    since = np.clip(time - STEP, 0, None)
    signal = LEVEL - 30e-6 * (time >= STEP) - 2e-3 * (since / 100e-9) * np.exp(1 - since / 100e-9)
    response = step_response(time, signal, STEP, SETTLE)
    assert response.ring_ratio < 1e-3
    assert response.peak == pytest.approx(-2e-3, rel=0.01)


@pytest.fixture(scope="module")
def known_loop(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ring")
    shutil.copy(CASES / "ring_known.cir", folder)
    done = subprocess.run(["ngspice", "-b", "ring_known.cir"], cwd=folder, check=True, capture_output=True, text=True)
    margin = float(re.search(r"^pm_deg\s*=\s*(\S+)", done.stdout, re.M)[1])
    time, (vout,) = post.read_wrdata(folder / "ring_known.txt")
    return margin, time, vout


def test_two_pole_loop_at_45_degrees(known_loop):
    margin, time, vout = known_loop
    assert margin == pytest.approx(45, abs=0.01)

    # Closed-loop poles of A0 / ((1 + s/p1)(1 + s/p2)) with the deck's values
    p1, p2 = 2 * np.pi * 1e3, 2 * np.pi * 2e6
    crossover = (p1 + p2 + np.sqrt((p1 + p2) ** 2 + 4 * p1 * p2)) / 2
    gain = np.sqrt((1 + (crossover / p1) ** 2) * (1 + (crossover / p2) ** 2))
    sigma = (p1 + p2) / 2
    omega = np.sqrt(p1 * p2 * (1 + gain) - sigma**2)
    ratio = np.exp(-np.pi * sigma / omega)
    assert ratio == pytest.approx(0.2334, abs=0.0001)

    response = step_response(time, vout, 1e-6, 5e-6, max_step=2e-9)
    assert response.ring_ratio == pytest.approx(ratio, rel=0.005)
    assert response.peak < 0


# WORST IN BOTH ORDERS
@pytest.mark.parametrize("pulses", [((3e-6, -1e-3), (4e-6, 0.2e-3), (5e-6, 0.5e-3)),
                                    ((3e-6, -1e-3), (4e-6, 0.5e-3), (5e-6, 0.2e-3))])
def test_largest_opposite_excursion(pulses):
    time = record_time()
    response = step_response(time, bumps(time, *pulses), STEP, SETTLE)
    assert response.ring_ratio == pytest.approx(0.5, rel=0.01)


@pytest.mark.parametrize("pulses", [((3e-6, 0.3e-3), (4e-6, 1e-3), (5e-6, -0.4e-3)),
                                    ((3e-6, 1e-3), (4e-6, 0.3e-3), (5e-6, -0.4e-3))])
def test_largest_excursion_is_the_peak(pulses):
    time = record_time()
    response = step_response(time, bumps(time, *pulses), STEP, SETTLE)
    assert response.peak == pytest.approx(1e-3, rel=0.01)
    assert response.ring_ratio == pytest.approx(0.4, rel=0.01)


def test_opposite_excursion_before_the_peak_is_ignored():
    time = record_time()
    response = step_response(time, bumps(time, (3e-6, 0.6e-3), (4e-6, -1e-3), (5e-6, 0.2e-3)), STEP, SETTLE)
    assert response.ring_ratio == pytest.approx(0.2, rel=0.01)


# BAD RECORDS
def test_record_must_hold_step_and_settled_part():
    time = record_time()
    signal, _ = damped_sine(time, -4e-3, 0.3)
    with pytest.raises(RingingError, match="does not hold"):
        step_response(time, signal, STEP, 12e-6)
    with pytest.raises(RingingError, match="does not hold"):
        step_response(time, signal, -1e-6, SETTLE)


def test_coarse_record_is_refused():
    time = np.linspace(0, 10e-6, 201)
    signal, _ = damped_sine(time, -4e-3, 0.3)
    with pytest.raises(RingingError, match="coarser"):
        step_response(time, signal, STEP, SETTLE, max_step=10e-9)


def test_flat_and_unsettled_records_are_refused():
    time = record_time()
    with pytest.raises(RingingError, match="does not move"):
        step_response(time, np.full_like(time, LEVEL), STEP, SETTLE)
    growing = LEVEL + 1e-6 * np.exp((time - STEP) / 1e-6) * np.sin(2 * np.pi * 3e6 * time)
    with pytest.raises(RingingError, match="settled part"):
        step_response(time, growing, STEP, SETTLE)


def test_nan_and_mismatched_records_are_refused():
    time = record_time()
    signal, _ = damped_sine(time, -4e-3, 0.3)
    signal[100] = np.nan
    with pytest.raises(RingingError, match="NaN"):
        step_response(time, signal, STEP, SETTLE)
    with pytest.raises(RingingError, match="one record"):
        step_response(time, signal[:-1], STEP, SETTLE)


# POST SCRIPT
def write_record(path, time, signal):
    lines = [" time v(vout)"] + [f" {t:.12e} {v:.12e}" for t, v in zip(time, signal)]
    path.write_text("\n".join(lines) + "\n")


def test_post_prints_figures(tmp_path, monkeypatch, capsys):
    time = np.concatenate((np.linspace(0, 199.9e-6, 100), 200e-6 + record_time(stop=10e-6) ))
    time = np.unique(time[time <= 210e-6])
    omega = 2 * np.pi * 3e6
    sigma = -np.log(0.25) * omega / np.pi
    since = np.clip(time - 200e-6, 0, None)
    signal = LEVEL - 15e-6 * (time >= 200e-6) - 3e-3 * np.exp(-sigma * since) * np.sin(omega * since)
    write_record(tmp_path / "quiescent.txt", time, signal)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert float(figures["zero_ring_ratio"]) == pytest.approx(0.25, rel=0.01)
    assert float(figures["zero_step_settled_uv"]) == pytest.approx(-15, abs=0.1)
    assert -3000 < float(figures["zero_step_peak_uv"]) < -1000


@pytest.mark.parametrize("case, message", [(None, "cannot read"), ("wrdata_empty.txt", "empty"),
                                           ("wrdata_garbled.txt", "non-numeric")])
def test_post_refuses_bad_files(tmp_path, monkeypatch, case, message):
    if case:
        shutil.copy(CASES / case, tmp_path / "quiescent.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveformError, match=message):
        post.main()


def test_post_refuses_short_record(tmp_path, monkeypatch):
    time = np.linspace(0, 205e-6, 1000)
    write_record(tmp_path / "quiescent.txt", time, np.full_like(time, LEVEL))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(RingingError, match="does not hold"):
        post.main()
