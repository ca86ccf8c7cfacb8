import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from trim import (WaveformError, choose_code, choose_in_phase, choose_matched, choose_quadrature, demodulate,
                  read_wrdata, search_in_phase, supply_gain)
from trim.__main__ import main

CASES = Path(__file__).parent / "cases"
FREQUENCY = 10e3


def spice_time(stop=400e-6, seed=1):
    steps = np.random.default_rng(seed).uniform(0.1e-6, 1e-6, 2000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def tone(time, amplitude, phase_deg, frequency=FREQUENCY):
    return amplitude * np.cos(2 * np.pi * frequency * time + np.radians(phase_deg))


@pytest.fixture(scope="module")
def rc_record(tmp_path_factory):
    # The record is simulated here rather than committed, because waveforms stay out of git
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc_ripple.cir", folder)
    subprocess.run(["ngspice", "-b", "rc_ripple.cir"], cwd=folder, check=True, capture_output=True)
    return folder / "rc_ripple.txt"


def rc_answer():
    ratio = 1 / (1 + 2j * np.pi * FREQUENCY * 1e3 * 10e-9)
    return 20 * np.log10(abs(ratio)), np.degrees(np.angle(ratio))


# LOCK-IN
def test_tone_with_noise_offset_and_drift():
    time = spice_time()
    noise = np.random.default_rng(2).normal(0, 1e-3, len(time))
    signal = 1.4 + 2e-3 * time / time[-1] + tone(time, 20e-3, 40) + noise
    result = demodulate(time, signal, FREQUENCY, periods=3)
    assert result.amplitude == pytest.approx(20e-3, rel=0.005)
    assert result.phase_deg == pytest.approx(40, abs=0.5)


def test_microvolt_tone_on_drifting_level():
    time = spice_time()
    window = time >= time[-1] - 300e-6
    signal = 1.4 + 1e-3 * (time - time[window][0]) / 300e-6 + tone(time, 1e-6, -70)
    result = demodulate(time, signal, FREQUENCY, periods=3)
    assert result.amplitude == pytest.approx(1e-6, rel=0.01)
    assert result.phase_deg == pytest.approx(-70, abs=0.5)


def test_settling_time_sets_default_window():
    time = spice_time()
    signal = 0.2 * np.exp(-time / 10e-6) + tone(time, 5e-3, 0)
    result = demodulate(time, signal, FREQUENCY, settle=100e-6)
    assert result == demodulate(time, signal, FREQUENCY, periods=3)
    assert result.amplitude == pytest.approx(5e-3, rel=0.005)
    assert demodulate(time, signal, FREQUENCY).amplitude > 5.5e-3


def test_second_harmonic_is_rejected():
    time = spice_time()
    result = demodulate(time, tone(time, 10e-3, 25, 2 * FREQUENCY), FREQUENCY, periods=3)
    assert result.amplitude < 1e-3 * 10e-3


def test_uniform_tester_record():
    time = np.arange(0, 300e-6 + 1e-12, 2e-6)
    result = demodulate(time, 0.9 + tone(time, 3e-3, 120), FREQUENCY)
    assert result.amplitude == pytest.approx(3e-3, rel=1e-4)
    assert result.phase_deg == pytest.approx(120, abs=0.01)


# SUPPLY GAIN
def test_inverted_output_reads_180_degrees():
    time = spice_time()
    supply = 1.8 + tone(time, 50e-3, 10)
    output = 1.4 - tone(time, 50e-6, 10)
    ratio, gain_db = supply_gain(time, supply, output, FREQUENCY, periods=3)
    assert gain_db == pytest.approx(-60, abs=0.01)
    assert abs(np.degrees(np.angle(ratio))) == pytest.approx(180, abs=0.1)


def test_supply_gain_with_phase_lag():
    time = spice_time()
    supply = 1.8 + tone(time, 50e-3, 0)
    output = 1.4 + tone(time, 50e-3 * 10 ** (-45 / 20), -30)
    ratio, gain_db = supply_gain(time, supply, output, FREQUENCY, periods=3)
    assert gain_db == pytest.approx(-45, abs=0.01)
    assert np.degrees(np.angle(ratio)) == pytest.approx(-30, abs=0.1)


def test_ngspice_rc_record(rc_record):
    time, (supply, output) = read_wrdata(rc_record, ("v(vdd)", "v(out)"))
    assert demodulate(time, supply, FREQUENCY, periods=3).amplitude == pytest.approx(50e-3, rel=1e-3)
    ratio, gain_db = supply_gain(time, supply, output, FREQUENCY, periods=3)
    gain, phase = rc_answer()
    assert gain_db == pytest.approx(gain, abs=0.01)
    assert np.degrees(np.angle(ratio)) == pytest.approx(phase, abs=0.1)


def test_command_line(capsys, rc_record):
    assert main([str(rc_record), "--frequency", "10e3", "--periods", "3"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["supply_gain_db"]) == pytest.approx(rc_answer()[0], abs=0.01)


# CODE CHOICE
def gains(best_code, best=-62.0, others=-55.0):
    return [best if code == best_code else others - code * 0.1 for code in range(16)]


@pytest.mark.parametrize("best_code", [2, 13])
def test_least_ripple_wins(best_code):
    choice = choose_code(gains(best_code))
    assert (choice.code, choice.gain_db, choice.rejected) == (best_code, -62.0, False)
    linear = {code: 10 ** (value / 20) for code, value in enumerate(gains(best_code))}
    assert choose_code(linear, linear=True).code == best_code


def test_tie_goes_to_lower_code():
    ripple = [-50.0] * 16
    ripple[9] = ripple[5] = -60.0
    assert choose_code(ripple).code == 5
    assert choose_code([-50.0] * 16).code == 0


def test_reject_limit():
    assert not choose_code(gains(4), limit_db=-61.9).rejected
    assert not choose_code(gains(4), limit_db=-62.0).rejected
    choice = choose_code(gains(4), limit_db=-62.1)
    assert (choice.code, choice.rejected) == (4, True)


@pytest.mark.parametrize("ripple", [
    {code: -50.0 for code in range(15)},
    {code: -50.0 for code in range(1, 17)},
    dict({code: -50.0 for code in range(16)}, **{"x": -50.0}),
    [-50.0] * 15 + [math.nan],
    [-50.0] * 15 + [math.inf],
    [-50.0] * 17,
])
def test_bad_ripple_table(ripple):
    with pytest.raises(ValueError):
        choose_code(ripple)


def test_bad_linear_ripple():
    with pytest.raises(ValueError):
        choose_code([1e-3] * 15 + [0.0], linear=True)


def matched_gains(best, other):
    # every code has a large in-phase part; two codes have less in quadrature
    gains = {code: 3e-4 + 2e-4j for code in range(16)}
    gains[best] = 4e-4 + 1e-5j
    gains[other] = 1e-5 + 1e-4j  # least whole ripple, more in quadrature
    return gains


@pytest.mark.parametrize("best, other", [(3, 11), (11, 3)])
def test_matched_choice_takes_least_quadrature(best, other):
    choice = choose_matched(matched_gains(best, other), -60.0)
    assert choice.code == best and not choice.rejected
    assert choice.gain_db == pytest.approx(20 * np.log10(abs(4e-4 + 1e-5j)))
    # the whole ripple alone picks the other code
    ripple = {code: abs(gain) for code, gain in matched_gains(best, other).items()}
    assert choose_code(ripple, linear=True).code == other


def test_matched_choice_keeps_reject_limit():
    gains = matched_gains(3, 11)
    # at -69 dB only code 11 passes (code 3 is at -68.0 dB, the rest at -68.9 dB)
    assert choose_matched(gains, -69.0).code == 11
    assert choose_matched(gains, -67.0).code == 3
    choice = choose_matched(gains, -90.0)
    assert choice.rejected and choice.code == 11


def test_matched_choice_sign_of_quadrature():
    gains = {code: 1e-4 - 5e-5j for code in range(16)}
    gains[9] = 1e-4 - 1e-6j
    gains[2] = 1e-4 + 2e-6j
    assert choose_matched(gains, -60.0).code == 9


@pytest.mark.parametrize("gains", [{code: 1e-4 for code in range(15)}, {**{code: 1e-4 for code in range(16)}, 4: "x"},
                                   {**{code: 1e-4 for code in range(16)}, 4: 0}, {**{code: 1e-4 for code in range(16)}, 4: complex("nan")}])
def test_bad_matched_table(gains):
    with pytest.raises(ValueError):
        choose_matched(gains, -60.0)


# WAVEFORM FILES
@pytest.mark.parametrize("name, message", [
    ("missing.txt", "cannot read"),
    ("wrdata_empty.txt", "empty"),
    ("wrdata_cut.txt", "3 fields, expected 4"),
    ("wrdata_garbled.txt", "non-numeric"),
    ("wrdata_nan.txt", "NaN"),
    ("wrdata_backstep.txt", "does not increase"),
])
def test_bad_file(name, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / name, (0, 1))


def test_record_shorter_than_asked(rc_record):
    time, (output,) = read_wrdata(rc_record, (1,))
    with pytest.raises(WaveformError, match="periods"):
        demodulate(time, output, FREQUENCY, periods=3, settle=150e-6)
    assert main([str(rc_record), "--periods", "5"]) == 1


# PRODUCTION TRIM, TWO ARRAYS
@pytest.mark.parametrize("best, other", [(5, 12), (12, 5)])
def test_quadrature_choice_ignores_in_phase(best, other):
    gains = {code: 1e-4 + 3e-5j for code in range(16)}
    gains[best] = 9e-4 - 2e-6j
    gains[other] = 1e-6 + 8e-6j  # least whole ripple, more in quadrature
    choice = choose_quadrature(gains)
    assert choice.code == best and not choice.rejected
    assert choice.gain_db == pytest.approx(20 * np.log10(abs(9e-4 - 2e-6j)))


@pytest.mark.parametrize("best, other", [(2, 27), (27, 2)])
def test_in_phase_choice_ignores_quadrature(best, other):
    gains = {code: 4e-4 + 1e-5j for code in range(32)}
    gains[best] = -3e-6 + 2e-4j
    gains[other] = 1e-5 + 1e-6j  # least whole ripple, more in phase
    choice = choose_in_phase(gains, -60.0)
    assert choice.code == best and not choice.rejected
    assert choice.gain_db == pytest.approx(20 * np.log10(abs(-3e-6 + 2e-4j)))


def test_in_phase_choice_rejects_on_whole_ripple():
    gains = {code: 4e-4 + 1e-5j for code in range(32)}
    gains[7] = 1e-6 + 4e-4j  # -68.0 dB whole
    assert not choose_in_phase(gains, -67.0).rejected
    choice = choose_in_phase(gains, -69.0)
    assert choice.rejected and choice.code == 7


def test_in_phase_choice_takes_all_dc_codes():
    gains = {code: 1e-4 for code in range(32)}
    gains[31] = 1e-6
    assert choose_in_phase(gains, -60.0).code == 31
    with pytest.raises(ValueError, match="missing"):
        choose_in_phase({code: 1e-4 for code in range(16)}, -60.0)


def table(codes, value=1e-4):
    return {code: value for code in codes}


@pytest.mark.parametrize("gains", [table(range(15)), {**table(range(16)), 4: "x"}, {**table(range(16)), 4: "1e-4"},
                                   {**table(range(16)), 4: 0}, {**table(range(16)), 4: complex("nan")},
                                   {**table(range(16)), 4: True}])
def test_bad_two_array_tables(gains):
    with pytest.raises(ValueError):
        choose_quadrature(gains)
    dc_gains = {**table(range(32)), **{code: gains.get(code, 1e-4) for code in range(16)}}
    if len(gains) == 16:
        with pytest.raises(ValueError):
            choose_in_phase(dc_gains, -60.0)
    with pytest.raises(ValueError):
        choose_in_phase(table(range(32)), float("nan"))


# DC SEARCH
def falling(null, step=50e-6, quadrature=3e-5):
    """In-phase gains that fall by one step a code and cross zero at the code `null` (fractional)."""
    return {code: complex(step * (null - code), quadrature) for code in range(32)}


@pytest.mark.parametrize("null", [-3.0, 0.0, 0.2, 0.7, 5.45, 15.6, 16.0, 16.3, 23.9, 30.5, 31.0, 34.0])
def test_search_finds_the_least_in_phase_code(null):
    gains = falling(null)
    search = search_in_phase(gains, -40.0)
    assert search.choice.code == choose_in_phase(gains, -40.0).code == min(max(round(null), 0), 31)
    assert search.recorded[0] == 16
    assert len(search.recorded) <= 6


def test_search_records_few_codes():
    recorded = []

    def record(code):
        recorded.append(code)
        return falling(9.2)[code]

    search = search_in_phase(record, -40.0)
    assert search.choice.code == 9
    assert recorded == [16, 8, 12, 10, 9] == list(search.recorded)
    # code 0 is the only neighbour the bits never visit
    assert search_in_phase(falling(0.3), -40.0).recorded == (16, 8, 4, 2, 1, 0)


def test_search_rising_array():
    gains = {code: -gain.real + 3e-5j for code, gain in falling(12.2).items()}
    assert search_in_phase(gains, -40.0, falling=False).choice.code == 12
    # read as falling, the same table sends the search to the wrong end
    assert search_in_phase(gains, -40.0).choice.code == 31


def test_search_judges_the_whole_ripple():
    gains = falling(20.0, quadrature=4e-4)  # -68.0 dB whole at code 20
    assert not search_in_phase(gains, -67.0).choice.rejected
    choice = search_in_phase(gains, -69.0).choice
    assert choice.rejected and choice.code == 20
    assert choice.gain_db == pytest.approx(20 * np.log10(4e-4))


def test_search_on_a_reversed_step():
    # Code 16 reads below zero, so the table changes sign on both sides of it as well as at
    # code 20. The first bit sends the search down, and it ends beside code 16.
    gains = falling(20.0)
    gains[16] = complex(-1e-4, 3e-5)
    search = search_in_phase(gains, -40.0)
    assert choose_in_phase(gains, -40.0).code == 20
    assert search.choice.code == 16
    assert search.recorded == (16, 8, 12, 14, 15)


@pytest.mark.parametrize("change, message", [
    ({16: complex("nan")}, "code 16"),
    ({8: 0}, "code 8"),
    ({8: "1e-4"}, "code 8"),
    ({8: None}, "code 8"),
])
def test_search_garbled_record(change, message):
    with pytest.raises(ValueError, match=message):
        search_in_phase({**falling(5.2), **change}, -40.0)


def test_search_missing_record():
    gains = falling(5.2)
    del gains[12]
    assert search_in_phase(gains, -40.0).choice.code == 5
    del gains[4]
    with pytest.raises(ValueError, match="DC code 4 was not recorded"):
        search_in_phase(gains, -40.0)


def test_search_bad_limit():
    with pytest.raises(ValueError, match="limit"):
        search_in_phase(falling(5.2), math.nan)
