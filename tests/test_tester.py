import math

import numpy as np
import pytest
from scipy.signal import welch

from trim import WaveformError, choose_code, choose_in_phase, demodulate, search_in_phase, supply_gain
from trim.tester import (DC_PERIODS, DC_STEP_GAIN, PERIODS, REJECT_DB, RIPPLE_V, demodulated_noise, noise_density,
                         noise_record, record_periods, repeat_record, ripple_difference)

FREQUENCY = 10e3
FLAT = [(1.0, 100e-9), (1e6, 100e-9)]


def spice_time(stop=400e-6, seed=1):
    steps = np.random.default_rng(seed).uniform(0.1e-6, 1e-6, 4000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def tone(time, amplitude, phase_deg, frequency=FREQUENCY):
    return amplitude * np.cos(2 * np.pi * frequency * time + np.radians(phase_deg))


def phasor(result):
    return result.amplitude * np.exp(1j * np.radians(result.phase_deg))


# NOISE DENSITY
def test_flat_density():
    record = noise_record(FLAT, 4, 1e6, samples=2 ** 18)
    frequency, power = welch(record, 1e6, nperseg=4096)
    band = (frequency > 1e3) & (frequency < 400e3)
    assert math.sqrt(power[band].mean()) == pytest.approx(100e-9, rel=0.03)
    assert record.std() == pytest.approx(100e-9 * math.sqrt(0.5e6), rel=0.03)


def test_shaped_density():
    spectrum = [(1.0, 10e-6), (1e3, 400e-9), (1e4, 240e-9), (1e6, 120e-9)]
    record = noise_record(spectrum, 5, 1e6, samples=2 ** 19)
    frequency, power = welch(record, 1e6, nperseg=8192)
    for low, high in ((300, 600), (8e3, 12e3), (200e3, 300e3)):
        band = (frequency > low) & (frequency < high)
        expected = np.mean(noise_density(spectrum, frequency[band]) ** 2)
        assert power[band].mean() == pytest.approx(expected, rel=0.1)


def test_density_is_interpolated_log_log():
    spectrum = [(100.0, 1e-6), (1e4, 1e-7)]
    assert noise_density(spectrum, 1e3) == pytest.approx(math.sqrt(1e-6 * 1e-7), rel=1e-12)
    assert noise_density(spectrum, 1e4) == pytest.approx(1e-7, rel=1e-12)
    with pytest.raises(ValueError, match="outside"):
        noise_density(spectrum, 2e4)


# SEED
def test_seed_known_answer():
    # A flat density leaves the seed's white noise as it is, less its mean
    white = np.random.default_rng([3, 5]).standard_normal(1000)
    expected = 100e-9 * math.sqrt(0.5e6) * (white - white.mean())
    record = noise_record(FLAT, [3, 5], 1e6, samples=1000)
    np.testing.assert_allclose(record, expected, rtol=0, atol=1e-12 * np.abs(expected).max())
    assert np.array_equal(record, noise_record(FLAT, [3, 5], 1e6, samples=1000))
    assert not np.allclose(record, noise_record(FLAT, [5, 3], 1e6, samples=1000))
    assert not np.allclose(record, noise_record(FLAT, [3, 6], 1e6, samples=1000))


def test_record_at_sample_times():
    time = spice_time()
    uniform = noise_record(FLAT, 7, 1e6, samples=401)
    record = noise_record(FLAT, 7, 1e6, times=time)
    np.testing.assert_allclose(record, np.interp(time, np.arange(401) / 1e6, uniform), rtol=1e-12, atol=0)


def test_demodulated_noise():
    # 300 records of 20 periods on simulator time steps, each quadrature against
    # density * sqrt(f / periods)
    time = spice_time(stop=2e-3)
    spectrum = [(100.0, 240e-9), (1e6, 240e-9)]
    quadratures = np.array([phasor(demodulate(time, noise_record(spectrum, seed, 1e6, times=time), FREQUENCY))
                            for seed in range(300)])
    expected = demodulated_noise(240e-9, 20)
    assert expected == pytest.approx(240e-9 * math.sqrt(500), rel=1e-12)
    assert quadratures.real.std() == pytest.approx(expected, rel=0.12)
    assert quadratures.imag.std() == pytest.approx(expected, rel=0.12)


@pytest.mark.parametrize("spectrum", [
    [(1.0, 1e-7)],
    [(1.0, 1e-7, 0.0), (1e6, 1e-7, 0.0)],
    [(1.0, math.nan), (1e6, 1e-7)],
    [(1.0, 0.0), (1e6, 1e-7)],
    [(1e6, 1e-7), (1.0, 1e-7)],
    [("a", 1e-7), (1e6, 1e-7)],
    [(2e3, 1e-7), (1e6, 1e-7)],
    [(1.0, 1e-7), (1e5, 1e-7)],
])
def test_bad_spectrum(spectrum):
    with pytest.raises(ValueError):
        noise_record(spectrum, 1, 1e6, samples=1000)


@pytest.mark.parametrize("seed", [None, -1, 1.5, True, [], [1, -2], np.random.default_rng(1)])
def test_bad_seed(seed):
    with pytest.raises(ValueError, match="seed"):
        noise_record(FLAT, seed, 1e6, samples=1000)


@pytest.mark.parametrize("arguments", [
    {"rate": 0.0, "samples": 1000},
    {"rate": math.inf, "samples": 1000},
    {"rate": 1e6},
    {"rate": 1e6, "samples": 1000, "times": np.arange(10) * 1e-6},
    {"rate": 1e6, "samples": 1},
    {"rate": 1e6, "samples": 10.0},
    {"rate": 1e6, "times": [0.0, 2e-6, 1e-6]},
    {"rate": 1e6, "times": [0.0, math.nan]},
])
def test_bad_record_length(arguments):
    with pytest.raises(ValueError):
        noise_record(FLAT, 1, **arguments)


# RECORD SIZING
def test_record_length_known_answer():
    assert record_periods(100e-9, 0.1, difference_v=1e-6) == 10000
    assert record_periods(100e-9, 0.1, difference_v=1e-6, factor=5) == 2500
    assert record_periods(100e-9, 0.1, difference_v=1e-6, frequency=20e3) == 20000
    assert record_periods(240e-9, 0.1, difference_v=6.4e-6) == 1407
    assert record_periods(1e-12, 0.1, difference_v=1e-3) == 2


def test_record_length_from_decibels():
    assert ripple_difference(0.1, -80, 1) == pytest.approx(1.22018e-6, rel=1e-5)
    assert record_periods(240e-9, 0.1, difference_db=1, gain_db=-80) == 38688
    assert record_periods(240e-9, 0.05, difference_db=1, gain_db=-80) == 154751


def test_dc_record_length():
    # the part's 240 nV/sqrt(Hz) and a tenth of a 50 uV/V step at 100 mV of ripple
    needed = record_periods(240e-9, 0.1, difference_v=0.1 * DC_STEP_GAIN)
    assert needed == DC_PERIODS == 2304
    assert demodulated_noise(240e-9, DC_PERIODS) == pytest.approx(0.5e-6, rel=1e-9)
    assert DC_PERIODS < PERIODS


def test_sized_noise_sits_a_factor_below():
    periods = record_periods(240e-9, 0.1, difference_v=3e-6)
    assert demodulated_noise(240e-9, periods) <= 3e-7
    assert demodulated_noise(240e-9, periods - 1) > 3e-7


@pytest.mark.parametrize("arguments", [
    {"amplitude": 0.15, "difference_v": 1e-6},
    {"amplitude": 0.0, "difference_v": 1e-6},
    {"amplitude": 0.1},
    {"amplitude": 0.1, "difference_v": 1e-6, "difference_db": 1},
    {"amplitude": 0.1, "difference_db": 1},
    {"amplitude": 0.1, "difference_v": 1e-6, "gain_db": -80},
    {"amplitude": 0.1, "difference_v": -1e-6},
    {"amplitude": 0.1, "difference_db": 0, "gain_db": -80},
    {"amplitude": 0.1, "difference_db": 1, "gain_db": math.nan},
    {"amplitude": 0.1, "difference_v": 1e-6, "factor": 0},
    {"amplitude": "0.1", "difference_v": 1e-6},
])
def test_bad_sizing(arguments):
    with pytest.raises(ValueError):
        record_periods(240e-9, **arguments)


def test_bad_density_for_sizing():
    with pytest.raises(ValueError, match="density"):
        record_periods(math.nan, 0.1, difference_v=1e-6)
    with pytest.raises(ValueError, match="periods"):
        demodulated_noise(240e-9, 0)


# REPETITION
def test_repeated_tone_keeps_amplitude_and_phase():
    time = spice_time()
    signal = 1.4 + tone(time, 20e-6, 35)
    repeated_time, repeated = repeat_record(time, signal, FREQUENCY, 3, 10)
    assert repeated_time[0] == pytest.approx(time[-1] - 3e-4, abs=1e-15)
    assert (repeated_time[-1] - repeated_time[0]) * FREQUENCY == pytest.approx(10, abs=1e-9)
    assert (np.diff(repeated_time) > 0).all()
    result = demodulate(repeated_time, repeated, FREQUENCY)
    assert result.amplitude == pytest.approx(20e-6, rel=1e-4)
    assert result.phase_deg == pytest.approx(35, abs=0.01)


@pytest.mark.parametrize("count", [2, 7, 1407])
def test_drift_leaves_no_sawtooth(count):
    # A 1 mV ramp repeated every three periods unchanged would add about 70 uV at the tone
    time = spice_time()
    signal = 1.4 + 1e-3 * time / time[-1] + tone(time, 1e-6, -60)
    repeated_time, repeated = repeat_record(time, signal, FREQUENCY, 3, count)
    assert (repeated_time[-1] - repeated_time[0]) * FREQUENCY == pytest.approx(count, abs=1e-9)
    result = demodulate(repeated_time, repeated, FREQUENCY)
    assert result.amplitude == pytest.approx(1e-6, rel=0.01)
    assert result.phase_deg == pytest.approx(-60, abs=0.5)


def test_repeated_supply_and_output():
    time = spice_time()
    supply = 1.8 + tone(time, 0.1, 0)
    output = 1.4 + tone(time, 0.1 * 10 ** (-80 / 20), 120)
    repeated_time, (repeated_supply, repeated_output) = repeat_record(time, (supply, output), FREQUENCY, 3, 50)
    ratio, gain_db = supply_gain(repeated_time, repeated_supply, repeated_output, FREQUENCY)
    assert gain_db == pytest.approx(-80, abs=0.001)
    assert np.degrees(np.angle(ratio)) == pytest.approx(120, abs=0.01)


@pytest.mark.parametrize("periods, count, error", [
    (3, 1, ValueError), (3, 2.5, ValueError), (3, True, ValueError), (1, 10, ValueError), (None, 10, ValueError),
    (5, 10, WaveformError),
])
def test_bad_repetition(periods, count, error):
    time = spice_time()
    with pytest.raises(error):
        repeat_record(time, tone(time, 1e-3, 0), FREQUENCY, periods, count)


# CODE CHOICE UNDER NOISE
# Sixteen codes at 100 mV with 240 nV/sqrt(Hz), code 6 the best by 5 uV. Three periods leave
# about 14 uV of noise a quadrature, and the sized record 0.5 uV.
RIPPLE_UV = [9.0 + 2.5 * abs(code - 6) for code in range(16)]
RIPPLE_UV[6] = 4.0
SPECTRUM = [(1.0, 240e-9), (1e6, 240e-9)]
RATE = 160e3


def noisy_choice(seed, count):
    time = np.arange(0, 4e-4 + 1e-12, 1 / RATE)
    supply = 1.8 + tone(time, 0.1, 0)
    gains = {}
    for code, ripple in enumerate(RIPPLE_UV):
        output = 1.4 + tone(time, ripple * 1e-6, 17 * code)
        record_time, (record_supply, record_output) = repeat_record(time, (supply, output), FREQUENCY, 3, count)
        noise = noise_record(SPECTRUM, [seed, code], RATE, times=record_time)
        gains[code] = supply_gain(record_time, record_supply, record_output + noise, FREQUENCY)[1]
    return choose_code(gains, limit_db=-65.0).code


def test_sized_record_finds_the_best_code():
    count = record_periods(240e-9, 0.1, difference_v=5e-6)
    assert count == 2304
    assert [noisy_choice(seed, count) for seed in range(8)] == [6] * 8


def test_three_periods_leave_the_choice_to_chance():
    choices = [noisy_choice(seed, 3) for seed in range(8)]
    assert choices.count(6) <= 3


# DC SEARCH UNDER NOISE
# 32 codes 50 uV/V apart about a null drawn anywhere in the range, read with each quadrature's
# demodulated noise at the record length. Where the null lies near the middle of a step, noise
# can swap the two codes beside it. With the sized record that costs at most a third of a step
# against the best code's in-phase part, and with 20 periods more than a whole step.
def noisy_search(null, periods, rng):
    sigma = demodulated_noise(240e-9, periods) / RIPPLE_V
    gains = {code: complex(DC_STEP_GAIN * (null - code), 2e-4) for code in range(32)}

    def record(code):
        return gains[code] + sigma * complex(*rng.normal(size=2))

    search = search_in_phase(record, REJECT_DB)
    best = choose_in_phase(gains, REJECT_DB).code
    return (abs(gains[search.choice.code].real) - abs(gains[best].real)) / DC_STEP_GAIN, len(search.recorded)


def test_sized_dc_record_finds_the_null():
    rng = np.random.default_rng(11)
    results = [noisy_search(null, DC_PERIODS, rng) for null in rng.uniform(-0.4, 31.4, 400)]
    assert max(loss for loss, _ in results) < 0.35
    assert max(count for _, count in results) <= 6


def test_short_dc_record_misses():
    rng = np.random.default_rng(11)
    losses = [noisy_search(null, 20, rng)[0] for null in rng.uniform(-0.4, 31.4, 400)]
    assert max(losses) > 1.0
