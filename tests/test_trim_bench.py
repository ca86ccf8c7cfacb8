import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

sys.path.insert(0, str(ROOT / "benches"))
_spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim_bench.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


# NOISE SPECTRUM
def test_spectrum_file():
    spectrum = bench.read_spectrum(CASES / "noise_spectrum.txt")
    assert len(spectrum) == 7
    assert spectrum[4] == pytest.approx((1e4, 237e-9), rel=1e-9)
    assert bench.tester.noise_density(spectrum, 1e4) == pytest.approx(237e-9, rel=1e-9)


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "cannot read"),
    ("wrdata_empty.txt", "empty"),
    ("wrdata_garbled.txt", "non-numeric"),
    ("noise_zero.txt", "not positive"),
    ("noise_two_vectors.txt", "more than"),
])
def test_bad_spectrum_file(name, message):
    with pytest.raises((ValueError, bench.BenchError), match=message):
        bench.read_spectrum(CASES / name)


# SEED
@pytest.mark.parametrize("text, seed", [("", 0), ("3", 3), (" 12 ", 12)])
def test_seed(monkeypatch, text, seed):
    monkeypatch.setenv("SIGNOFF_SEED", text)
    assert bench.seed_number() == seed


@pytest.mark.parametrize("text", ["x", "-1", "1.5"])
def test_bad_seed(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_SEED", text)
    with pytest.raises(bench.BenchError, match="SIGNOFF_SEED"):
        bench.seed_number()


def test_missing_seed(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    with pytest.raises(bench.BenchError, match="not set"):
        bench.seed_number()


# PROBE NAMES
HIERARCHICAL = """* cells
.subckt ota VDD VSS INP INN OUT
xinp dp INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1
.ends ota
.subckt core VDD VSS VREF X FBA GM GA
xotam VDD VSS X VREF GM
+ ota
xotaa VDD VSS FBA X GA ota
.ends core
"""

FLAT = """* extracted core
.subckt core VDD VSS VREF X FBA GM GA
xotaa_t10 xotaa_t10 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2
xotaa_switch10 xotaa_tail SEL10 xotaa_t10 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends core
"""


def test_hierarchical_core():
    assert bench.hierarchical_core(HIERARCHICAL)
    assert bench.probe(True, "xotaa", "t10") == "xdut.xcore.xotaa.t10"


def test_flat_core():
    assert not bench.hierarchical_core(FLAT)
    assert bench.probe(False, "xotaa", "t10") == "xdut.xcore.xotaa_t10"
    assert bench.state_probes(False)["md"] == "xdut.xcore.xotaa_md"
    assert bench.state_probes(False)["u30"] == "xdut.xcore.xotaa_u30"


def test_ota_outside_the_core_is_flat():
    text = FLAT + ".subckt wrapper VDD VSS\nxotaa VDD VSS a b c ota\n.ends wrapper\n"
    assert not bench.hierarchical_core(text)


@pytest.mark.parametrize("text", ["", "* nothing\n.subckt ota a b\n.ends ota\n", FLAT + FLAT])
def test_no_single_core(text):
    with pytest.raises(bench.BenchError, match="subckt core"):
        bench.hierarchical_core(text)


# CODES
def test_code_levels():
    assert bench.trim_levels(5, 1.8) == {"vtrim0": 1.8, "vtrim1": 0, "vtrim2": 1.8, "vtrim3": 0}
    assert bench.dc_levels(16, 1.8, 1.8) == {"vdctrim0": 0, "vdctrim1": 0, "vdctrim2": 0, "vdctrim3": 0,
                                             "vdctrim4": 0}
    assert bench.dc_levels(11, 1.8, 1.95) == {"vdctrim0": 1.8, "vdctrim1": 1.8, "vdctrim2": 0, "vdctrim3": 1.8,
                                              "vdctrim4": -1.95}
    assert bench.set_dc_code(31, 1.8, 1.8) == ["alter vdctrim0 dc = 1.8", "alter vdctrim1 dc = 1.8",
                                              "alter vdctrim2 dc = 1.8", "alter vdctrim3 dc = 1.8",
                                              "alter vdctrim4 dc = 0"]


@pytest.mark.parametrize("code", [-1, 16, 2.0, True, "3", None])
def test_bad_code(code):
    with pytest.raises(ValueError, match="code"):
        bench.trim_levels(code, 1.8)


@pytest.mark.parametrize("code", [-1, 32, 2.0, True])
def test_bad_dc_code(code):
    with pytest.raises(ValueError, match="from 0 to 31"):
        bench.dc_levels(code, 1.8, 1.8)


# CHOICE FILES
def test_held_choice_file(tmp_path):
    path = tmp_path / "held.raw"
    bench.write_choice(path, bench.held_values((6, 19), 1.95, 1.95))
    assert bench.read_choice(path) == {"code": 6, "dccode": 19, "trimlevel0": 0, "trimlevel1": 1.95,
                                       "trimlevel2": 1.95, "trimlevel3": 0, "dclevel0": 1.95, "dclevel1": 1.95,
                                       "dclevel2": 0, "dclevel3": 0, "dclevel4": 0}


def test_next_record_file(tmp_path):
    path = tmp_path / "next.raw"
    bench.write_choice(path, bench.next_record_values(8, 1.8, 1.8))
    assert bench.read_choice(path) == {"searching": 1, "code": 8, "dclevel0": 0, "dclevel1": 0, "dclevel2": 0,
                                       "dclevel3": 1.8, "dclevel4": -1.8}


def test_trim_choice_file(tmp_path):
    path = tmp_path / "trim_choice.raw"
    bench.write_choice(path, bench.trim_choice_values(9, 1.8))
    assert bench.read_choice(path) == {"code": 9, "trimlevel0": 1.8, "trimlevel1": 0, "trimlevel2": 0, "trimlevel3": 1.8}


@pytest.mark.parametrize("text", ["", "No. Variables: 2\nVariables:\n\t0\tcode\tvoltage\n\t1\tdccode\tvoltage\nValues:\n 0\t3.0\n",
                                  "No. Variables: 1\nVariables:\n\t0\tcode\tvoltage\nValues:\n 0\tthree\n"])
def test_garbled_choice_file(tmp_path, text):
    path = tmp_path / "held.raw"
    path.write_text(text)
    with pytest.raises(bench.BenchError, match="choice file|fewer values"):
        bench.read_choice(path)
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.read_choice(tmp_path / "missing.raw")


@pytest.mark.parametrize("path", ["/tmp/with space/held.raw", "/tmp/it's/held.raw"])
def test_path_ngspice_cannot_pass(path):
    with pytest.raises(bench.BenchError, match="space or a quote"):
        bench.shell_word(path)


# LOG
def point_lines(skip=None, twice=None, extra=None):
    lines = []
    for place, step, code, where in [*bench.expected_points(), *([extra] if extra else [])]:
        hz = {"dc": "1", "10k": "10000", "100k": "100000"}[where]
        line = f"{place} {step} {code} {where} {hz} {1e-6 * (code + 1):g} {-2e-6:g} 3.5e-05"
        if (place, step, code, where) != skip:
            lines.append(line)
        if (place, step, code, where) == twice:
            lines.append(line)
    return "\n".join(lines) + "\n"


def test_points_from_log():
    points = bench.read_points("Note: start\n" + point_lines())
    assert len(points) == (16 + 31 + 32 + 16) * 3
    assert points[("corner", "dc", 27, "100k")] == (complex(28e-6, -2e-6), 3.5e-5)
    assert ("tester", "dc", 16, "dc") not in points


def test_missing_point():
    with pytest.raises(bench.BenchError, match="missing"):
        bench.read_points(point_lines(skip=("corner", "trim", 15, "100k")))
    with pytest.raises(bench.BenchError, match="missing"):
        bench.read_points(point_lines(skip=("tester", "dc", 31, "10k")))


def test_point_printed_twice():
    with pytest.raises(bench.BenchError, match="twice"):
        bench.read_points(point_lines(twice=("tester", "dc", 3, "10k")))


def test_point_the_deck_does_not_ask_for():
    for extra in (("tester", "dc", 16, "10k"), ("corner", "trim", 16, "dc")):
        with pytest.raises(bench.BenchError, match="not one the deck asks for"):
            bench.read_points(point_lines(extra=extra))


@pytest.mark.parametrize("old, new, message", [
    ("tester trim 2 10k 10000 ", "tester trim 2 10k 1000 ", "sits at"),
    ("tester trim 2 10k 10000 3e-06", "tester trim 2 10k 10000 nan", "not a finite"),
    ("tester trim 2 10k 10000 3e-06 -2e-06", "tester trim 2 10k 10000 0 0", "not a finite"),
    ("tester trim 2 10k 10000 3e-06", "tester trim 2 10k 10000 3e-0x6", "not a number"),
])
def test_bad_point(old, new, message):
    log = point_lines()
    assert old in log
    with pytest.raises(bench.BenchError, match=message):
        bench.read_points(log.replace(old, new, 1))


def state_line(step, code, tail, dc_code, on=2e-6, off=0.53):
    tails = [0.25 if index == tail else 1e-9 for index in range(16)]
    units = [on if unit < dc_code else off for unit in range(31)]
    return f"state {step} {code} " + " ".join(f"{volts:g}" for volts in (*tails, *units))


def test_states_from_log():
    log = state_line("trim", 5, 5, 16) + "\n" + state_line("dc", 24, 7, 24) + "\n" + state_line("dc", 3, 7, 3) + "\n"
    states = bench.read_states(log)
    assert list(states) == [("trim", 5), ("dc", 24), ("dc", 3)]
    assert states[("dc", 3)]["t7"] == 0.25
    assert states[("dc", 3)]["u2"] == 2e-6
    assert states[("dc", 3)]["u3"] == 0.53


@pytest.mark.parametrize("line", ["state trim 0 0.25 1e-09", "state trim 0 " + "x " * 47,
                                  state_line("trim", 0, 0, 16) + " 0.686"])
def test_garbled_states(line):
    with pytest.raises(bench.BenchError, match="trim code 0"):
        bench.read_states(line)


def test_state_of_no_code_or_twice():
    with pytest.raises(bench.BenchError, match="trim code 16 is not a code"):
        bench.read_states(state_line("trim", 16, 0, 16))
    with pytest.raises(bench.BenchError, match="dc code 8 was recorded twice"):
        bench.read_states(state_line("dc", 8, 0, 8) + "\n" + state_line("dc", 8, 0, 8))


def test_choices_from_log():
    assert bench.read_choices("chosen trim 11\nheld 11 27\n") == (11, (11, 27))
    for log in ("chosen trim 11\n", "held 11 7\n", "chosen trim 11\nchosen trim 11\nheld 11 7\n",
                "chosen trim &code\nheld 11 7\n", "chosen trim 16\nheld 16 7\n", "chosen trim 2.5\nheld 2 7\n",
                "chosen trim 2\nheld 2 32\n"):
        with pytest.raises(bench.BenchError):
            bench.read_choices(log)


# PER-CODE CHECK
def state(tail, dc_code, **changes):
    volts = bench.read_states(state_line("trim", 0, tail, dc_code))[("trim", 0)]
    volts.update(changes)
    return volts


@pytest.mark.parametrize("dc_code", [0, 1, 16, 30, 31])
def test_right_selects_pass(dc_code):
    assert bench.select_problem(state(4, dc_code), 4, dc_code, "code 4") is None


def test_unselected_unit_near_md():
    # floating a few millivolts from md, it still follows the ripple
    assert bench.select_problem(state(4, 16, u30=0.021), 4, 16, "code 4") is None


def test_right_rows_pass():
    rows = {("trim", code): state(code, 16) for code in range(16)}
    rows.update({("dc", code): state(6, code) for code in (8, 12, 14, 15)})
    assert bench.select_problems(rows, 6) == []


@pytest.mark.parametrize("volts, message", [
    (state(4, 16, t4=0.01), "tail 4 alone"),
    (state(4, 16, t9=0.2), "tail 4 alone"),
    (state(4, 16, u15=0.53), "unit 15 strays up to 530.0 mV"),
    (state(4, 16, u0=0.0051), "unit 0 strays up to 5.1 mV"),
    (state(4, 16, u16=1e-5), "unit 16 strays up to 0.0 mV"),
    (state(4, 16, u30=0.019), "unit 30 strays up to 19.0 mV"),
])
def test_wrong_selects_are_named(volts, message):
    assert message in bench.select_problem(volts, 4, 16, "code 4")


def test_dc_code_zero_and_all():
    assert "unit 0 " in bench.select_problem(state(4, 0, u0=1e-6), 4, 0, "DC code 0")
    assert "unit 30 " in bench.select_problem(state(4, 31, u30=0.3), 4, 31, "DC code 31")


def test_trim_row_missing():
    rows = {("trim", code): state(code, 16) for code in range(16) if code != 12}
    with pytest.raises(bench.BenchError, match="trim code 12"):
        bench.select_problems(rows, 6)


def test_every_wrong_row_counts():
    rows = {("trim", code): state(code, 16) for code in range(16)}
    rows[("trim", 3)] = state(3, 16, u12=0.55)
    rows.update({("dc", 8): state(5, 8), ("dc", 12): state(6, 12), ("dc", 14): state(6, 15)})
    problems = bench.select_problems(rows, 6)
    assert len(problems) == 3
    assert problems[0].startswith("code 3 does not switch in DC units 0 to 15 alone (unit 12 ")
    assert problems[1].startswith("DC code 8 does not switch on tail 6")
    assert problems[2].startswith("DC code 14 does not switch in DC units 0 to 13 alone (unit 14 ")


# DC ARRAY
# Steps of 50 uV/V falling from code 0, with a step of 80 uV/V between codes 20 and 21
DC_GAINS = {code: -50e-6 * (code - 16) - (30e-6 if code >= 21 else 0.0) for code in range(32)}


def test_dc_steps_known_answer():
    largest, low, high = bench.dc_steps(DC_GAINS)
    assert largest == pytest.approx(80e-6, rel=1e-9)
    assert low == pytest.approx(-780e-6, rel=1e-9)
    assert high == pytest.approx(800e-6, rel=1e-9)
    assert bench.reversed_steps(DC_GAINS) == 0
    assert bench.median_step(DC_GAINS) == pytest.approx(50e-6, rel=1e-9)


def test_dc_steps_either_direction():
    rising = {code: -gain for code, gain in DC_GAINS.items()}
    largest, low, high = bench.dc_steps(rising)
    assert (largest, low, high) == pytest.approx((80e-6, -800e-6, 780e-6), rel=1e-9)
    assert bench.reversed_steps(rising) == 0
    assert bench.median_step(rising) == pytest.approx(50e-6, rel=1e-9)


def test_largest_step_at_either_end():
    first = {code: 100e-6 * code + (400e-6 if code >= 1 else 0.0) for code in range(32)}
    last = {code: 100e-6 * code + (400e-6 if code == 31 else 0.0) for code in range(32)}
    assert bench.dc_steps(first)[0] == pytest.approx(500e-6, rel=1e-9)
    assert bench.dc_steps(last)[0] == pytest.approx(500e-6, rel=1e-9)


def test_steps_are_read_in_code_order():
    # codes 12 and 13 swapped: sorted, the table would show no reversal and no larger step
    swapped = dict(DC_GAINS)
    swapped[12], swapped[13] = swapped[13], swapped[12]
    assert bench.reversed_steps(swapped) == 1
    assert bench.dc_steps(swapped)[0] == pytest.approx(100e-6, rel=1e-9)
    assert bench.dc_steps(swapped)[1:] == pytest.approx(bench.dc_steps(DC_GAINS)[1:], rel=1e-12)


def test_reversed_steps_count():
    # the unit behind the step from code 12 to 13 pushes the other way, twice as hard
    reversed_unit = {code: -50e-6 * code + (150e-6 if code >= 13 else 0.0) for code in range(32)}
    assert bench.reversed_steps(reversed_unit) == 1
    assert bench.dc_steps(reversed_unit)[0] == pytest.approx(100e-6, rel=1e-9)
    two = dict(reversed_unit)
    two[30] = two[31] - 10e-6
    assert bench.reversed_steps(two) == 2
    flat_step = dict(DC_GAINS)
    flat_step[5] = flat_step[4]
    assert bench.reversed_steps(flat_step) == 0


@pytest.mark.parametrize("change", [
    lambda gains: gains.pop(16),
    lambda gains: gains.update({32: 0.0}),
    lambda gains: gains.update({3: math.nan}),
    lambda gains: gains.update({3: "1e-4"}),
    lambda gains: gains.update({3: 1e-4 + 1e-5j}),
    lambda gains: gains.update({3: None}),
    lambda gains: gains.update({"3": gains.pop(3)}),
])
def test_bad_dc_gains(change):
    gains = dict(DC_GAINS)
    change(gains)
    for figure in (bench.dc_steps, bench.reversed_steps, bench.median_step):
        with pytest.raises(ValueError):
            figure(gains)


def test_array_without_direction_or_step():
    level = {code: 1e-4 for code in range(32)}
    with pytest.raises(ValueError, match="no direction"):
        bench.reversed_steps(level)
    with pytest.raises(ValueError, match="zero"):
        bench.median_step(level)


# AGREEMENT
def test_gap_known_answer():
    assert bench.gap_db(1.1e-3, 1e-3) == pytest.approx(20 * math.log10(1.1), rel=1e-9)
    assert bench.gap_db(1e-3j, 1e-3) == pytest.approx(20 * math.log10(1 + math.sqrt(2)), rel=1e-9)
    # a gain near a null is measured against one DC step, from either side of it
    assert bench.gap_db(2e-5, 1e-5) == pytest.approx(20 * math.log10(1 + 1e-5 / 50e-6), rel=1e-9)
    assert bench.gap_db(0.0, 1e-5) == pytest.approx(20 * math.log10(1 + 1e-5 / 50e-6), rel=1e-9)
    assert bench.gap_db(-1e-5, 1e-5) == pytest.approx(20 * math.log10(1 + 2e-5 / 50e-6), rel=1e-9)


def test_tran_ac_gap_known_answer():
    ac = {("trim", code): complex(-1e-4, -1e-5) for code in range(16)}
    ac.update({("dc", code): complex(50e-6 * (16 - code), -1e-5) for code in range(32)})
    transient = dict(ac)
    assert bench.tran_ac_gap_steps(transient, ac, 50e-6) == 0
    # the quadrature part does not count, and the sign of the gap does not matter
    transient[("trim", 3)] = complex(-1e-4, 4e-5)
    transient[("dc", 9)] = ac[("dc", 9)] + 30e-6
    assert bench.tran_ac_gap_steps(transient, ac, 50e-6) == pytest.approx(0.6, rel=1e-9)
    transient[("dc", 20)] = ac[("dc", 20)] - 45e-6
    assert bench.tran_ac_gap_steps(transient, ac, 50e-6) == pytest.approx(0.9, rel=1e-9)
    assert bench.tran_ac_gap_steps(transient, ac, 25e-6) == pytest.approx(1.8, rel=1e-9)


def test_tran_ac_gap_needs_its_points():
    ac = {("trim", code): complex(-1e-4, -1e-5) for code in range(16)}
    with pytest.raises(bench.BenchError, match="no .ac point"):
        bench.tran_ac_gap_steps({("dc", 4): 1e-4}, ac, 50e-6)
    with pytest.raises(bench.BenchError, match="no .ac point"):
        bench.tran_ac_gap_steps({}, ac, 50e-6)


def test_nodesets_follow_the_naming():
    flat, = bench.nodesets(False)
    hierarchical, = bench.nodesets(True)
    assert flat.startswith(".nodeset v(vout)=1.4 ")
    assert "v(xdut.xcore.xotam_md)=0.686" in flat and "v(xdut.xcore.xotaa_tail)=0.255" in flat
    assert "v(xdut.xcore.xotaa.md)=0.686" in hierarchical and "xotaa_" not in hierarchical


# DECK
def test_trim_sweep_deck():
    lines = bench.trim_sweep(1.8, bench.state_probes(True))
    assert lines.count("tran 5e-06 0.00025 0 5e-06") == 16
    assert sum(line.startswith('echo "state trim ') for line in lines) == 16
    assert sum(line == "ac dec 1 1 100k" for line in lines) == 16
    start, end = lines.index("wrdata trim6.txt v(vdd) v(vout)"), lines.index("wrdata trim7.txt v(vdd) v(vout)")
    assert "alter vtrim0 dc = 1.8" in lines[start:end]
    assert "let at_t3 = v(xdut.xcore.xotaa.t3)[0]" in lines
    assert "let at_u30 = vecmax(abs(v(xdut.xcore.xotaa.u30) - v(xdut.xcore.xotaa.md)))" in lines
    report = next(line for line in lines if line.startswith('echo "state trim 6 '))
    assert report.split()[4:] == [f"$&at_{name}" for name in bench.STATE_NAMES][:-1] + ['$&at_u30"']


def test_dc_sweep_deck():
    lines = bench.dc_sweep("tester", 1.8, 1.8, skip=16)
    assert sum(line == "ac dec 1 1 100k" for line in lines) == 31
    assert not any("tester dc 16 " in line for line in lines)
    assert sum(line == "ac dec 1 1 100k" for line in bench.dc_sweep("corner", 1.95, 1.95)) == 32


def test_search_loop_deck():
    lines = bench.search_loop("shell python3 bench --choose", "/run/next.raw", bench.state_probes(False))
    assert lines[0] == "repeat 6" and lines[-1] == "end"
    assert lines[1:4] == ["shell python3 bench --choose dc", "load /run/next.raw", "if searching = 0"]
    assert "alter vdctrim4 dc = $&dclevel4" in lines
    assert lines.count("tran 5e-06 0.00025 0 5e-06") == 1
    assert "wrdata $recordfile v(vdd) v(vout)" in lines


def test_search_from_records(tmp_path):
    # records written from tones with a known in-phase part: the search asks for each code in
    # turn, then picks the code nearest the null at 9.3
    spectrum = [(1.0, 1e-12), (1e6, 1e-12)]
    time = np.arange(0, 250e-6 + 1e-12, 1e-6)
    supply = 1.8 + 0.1 * np.sin(2 * np.pi * 1e4 * time)

    def write(path, in_phase):
        output = 1.4 + 0.1 * in_phase * np.sin(2 * np.pi * 1e4 * time) + 0.1 * 2e-5 * np.cos(2 * np.pi * 1e4 * time)
        path.write_text("time v(vdd) time v(vout)\n" + "".join(
            f"{a:.9e} {b:.9e} {a:.9e} {c:.12e}\n" for a, b, c in zip(time, supply, output)))

    def gain(code):
        return 50e-6 * (9.3 - code)

    write(tmp_path / "trim4.txt", gain(16))
    matched = bench.trim_record(tmp_path, 1, spectrum, 4)
    asked = []
    while True:
        try:
            search, records = bench.dc_search(tmp_path, 1, spectrum, matched)
            break
        except bench.MissingRecord as missing:
            asked.append(missing.code)
            write(tmp_path / f"dc{missing.code}.txt", gain(missing.code))
    assert asked == [8, 12, 10, 9]
    assert search.choice.code == 9
    assert records[9].noiseless.real == pytest.approx(gain(9), abs=1e-8)
