import importlib.util
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

_spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop)

# ELEMENTS OF loop_known.cir
GM_AMPLIFIER, R_DRIVE, C_DRIVE = 150e-6, 5e6, 0.1e-12
R_GATE, C_GATE = 2e6, 1e-12
R_MILLER, C_MILLER = 1e3, 3e-12
GM_PASS, R_OUT, C_OUT = 4e-3, 700, 200e-12
R_TOP, R_BOTTOM = 100e3, 100e3


def known_ratio(frequency):
    # Return ratio of g1 by nodal analysis with the probe shorted
    s = 2j * np.pi * np.asarray(frequency)
    gate = 1 / R_DRIVE + s * C_DRIVE + 1 / R_GATE + s * C_GATE
    miller = s * C_MILLER / (1 + s * R_MILLER * C_MILLER)
    output = 1 / R_OUT + s * C_OUT + 1 / (R_TOP + R_BOTTOM)
    feedback = R_BOTTOM / (R_TOP + R_BOTTOM)
    return GM_AMPLIFIER * feedback * (GM_PASS - miller) / (gate * output + miller * (gate + output + GM_PASS))


def known_margins():
    low, high = 1e3, 1e9
    for _ in range(100):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(known_ratio(middle)) > 1 else (low, middle)
    crossover = np.sqrt(low * high)
    return crossover, 180 + np.degrees(np.angle(known_ratio(crossover)))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")
    shutil.copy(CASES / "loop_known.cir", folder)
    subprocess.run(["ngspice", "-b", "loop_known.cir"], cwd=folder, check=True, capture_output=True)
    frequency, voltage = loop.read_ac(folder / "known_voltage.txt", 2)
    current_frequency, current = loop.read_ac(folder / "known_current.txt", 2)
    assert np.array_equal(frequency, current_frequency)
    return frequency, tuple(voltage), tuple(current)


def misread(frequency, ratio):
    assert np.max(np.abs(ratio / known_ratio(frequency) - 1)) > 0.5
    crossover, margin = known_margins()
    try:
        found, found_margin = loop.margins(frequency, ratio)
    except loop.LoopError:
        return True
    return abs(found / crossover - 1) > 0.01 or abs(found_margin - margin) > 0.5


# KNOWN ANSWER
def test_return_ratio_matches_closed_form(runs):
    frequency, voltage, current = runs
    ratio = loop.return_ratio(voltage, current)
    assert np.max(np.abs(ratio / known_ratio(frequency) - 1)) < 1e-4

    crossover, margin = known_margins()
    found, found_margin = loop.margins(frequency, ratio)
    assert found == pytest.approx(crossover, rel=0.01)
    assert found_margin == pytest.approx(margin, abs=0.5)
    assert 1e6 < crossover < 5e6 and 45 < margin < 75


def test_swapped_runs_are_caught(runs):
    frequency, voltage, current = runs
    assert misread(frequency, loop.return_ratio(current, voltage))


def test_wrong_current_sign_is_caught(runs):
    frequency, (v_voltage, i_voltage), (v_current, i_current) = runs
    assert misread(frequency, loop.return_ratio((v_voltage, -i_voltage), (v_current, -i_current)))


# GAIN MARGIN
def test_gain_margin_of_three_equal_poles():
    # A/(1 + s/p)^3 reaches -180 deg at sqrt(3) p, where |T| = A/8
    frequency = np.logspace(0, 9, 901)
    for gain, pole in ((4.0, 1e6), (2.0, 3e5)):
        found, at = loop.gain_margin(frequency, gain / (1 + 1j * frequency / pole) ** 3)
        assert found == pytest.approx(20 * np.log10(8 / gain), abs=0.05)
        assert at == pytest.approx(np.sqrt(3) * pole, rel=0.01)


def test_gain_margin_reads_the_first_dip():
    # A sharp complex pole pair takes the phase below -180 deg, and a zero pair above it brings
    # it back; the first fall counts
    frequency = np.logspace(0, 9, 1801)
    s = 1j * frequency
    pole, zero = 2e7, 4e7
    ratio = 1e5 / (1 + s / 10) * (1 + s / zero * 0.1 + (s / zero) ** 2) / (1 + s / pole * 0.2 + (s / pole) ** 2)
    found, at = loop.gain_margin(frequency, ratio)
    assert 1.9e7 < at < 2.2e7
    index = np.argmin(np.abs(frequency - at))
    assert found == pytest.approx(-20 * np.log10(abs(ratio[index])), abs=0.3)


def test_two_pole_loop_has_no_gain_margin_reading(runs):
    frequency, voltage, current = runs
    with pytest.raises(loop.LoopError, match="never falls"):
        loop.gain_margin(frequency, loop.return_ratio(voltage, current))


def test_gain_margin_needs_a_phase_crossing():
    frequency = np.logspace(0, 9, 451)
    with pytest.raises(loop.LoopError, match="never falls"):
        loop.gain_margin(frequency, 1e3 / (1 + 1j * frequency / 1e2) / (1 + 1j * frequency / 1e8))


# CROSSINGS
def test_no_crossing_and_double_crossing_fail():
    frequency = np.logspace(0, 9, 451)
    with pytest.raises(loop.LoopError, match="never crosses"):
        loop.margins(frequency, 0.5 / (1 + 1j * frequency / 1e3))
    bump = 1e3 / (1 + 1j * frequency / 1e2) * (1 + 1j * frequency / 1e6) ** 2 / (1 + 1j * frequency / 1e8) ** 3
    with pytest.raises(loop.LoopError, match="crosses 1 3 times"):
        loop.margins(frequency, bump)


# PROBED MACRO
def test_probe_replaces_core_ports_by_position():
    core_ports = loop.subckt_ports((ROOT / "circuits" / "core.sp").read_text(), "core")
    text = (ROOT / "circuits" / "lyntrim.sp").read_text()
    probed, names = loop.probed_macro(text, core_ports, loop.LOOPS)

    instance = next(line.split() for line in probed.split("\n") if line.startswith("xcore "))
    assert instance[6:8] == ["GM_OTA", "GA_OTA"] and instance[-1] == "core"
    assert "vprobemain GM_OTA GM dc 0 ac 0" in probed and "iprobeaux 0 GA_OTA dc 0 ac 0" in probed
    assert names["main"] == ("vprobemain", "iprobemain", "GM_OTA")

    with pytest.raises(loop.LoopError, match="xcore"):
        loop.probed_macro(text.replace("xcore ", "xkernel "), core_ports, loop.LOOPS)
    with pytest.raises(loop.LoopError, match="core port 6"):
        loop.probed_macro(text, core_ports, {"main": (6, "GA")})
