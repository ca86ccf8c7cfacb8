import importlib.util
import math
import sys
from pathlib import Path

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
    assert bench.dc_levels(8, 1.8, 1.8) == {"vdctrim0": 0, "vdctrim1": 0, "vdctrim2": 0, "vdctrim3": 0}
    assert bench.dc_levels(3, 1.8, 1.95) == {"vdctrim0": 1.8, "vdctrim1": 1.8, "vdctrim2": 0, "vdctrim3": -1.95}
    assert bench.set_dc_code(15, 1.8, 1.8) == ["alter vdctrim0 dc = 1.8", "alter vdctrim1 dc = 1.8",
                                              "alter vdctrim2 dc = 1.8", "alter vdctrim3 dc = 0"]


@pytest.mark.parametrize("code", [-1, 16, 2.0, True, "3", None])
def test_bad_code(code):
    with pytest.raises(ValueError, match="code"):
        bench.trim_levels(code, 1.8)


def test_dc_step_reuses_the_trim_record():
    sources = bench.dc_sources(11)
    assert sources[8] == ("trim", 11)
    assert [sources[code] for code in (0, 7, 9, 15)] == [("dc", 0), ("dc", 7), ("dc", 9), ("dc", 15)]
    with pytest.raises(ValueError):
        bench.dc_sources(16)


# CHOICE FILES
def test_held_choice_file(tmp_path):
    path = tmp_path / "held.raw"
    bench.write_choice(path, bench.held_values((6, 3), 1.95, 1.95))
    assert bench.read_choice(path) == {"code": 6, "dccode": 3, "trimlevel0": 0, "trimlevel1": 1.95, "trimlevel2": 1.95,
                              "trimlevel3": 0, "dclevel0": 1.95, "dclevel1": 1.95, "dclevel2": 0, "dclevel3": -1.95}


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
def point_lines(skip=None, twice=None):
    lines = []
    for place, step, code, where in bench.expected_points():
        hz = {"dc": "1", "10k": "10000", "100k": "100000"}[where]
        line = f"{place} {step} {code} {where} {hz} {1e-6 * (code + 1):g} {-2e-6:g} 3.5e-05"
        if (place, step, code, where) != skip:
            lines.append(line)
        if (place, step, code, where) == twice:
            lines.append(line)
    return "\n".join(lines) + "\n"


def test_points_from_log():
    points = bench.read_points("Note: start\n" + point_lines())
    assert len(points) == (16 + 15 + 32) * 3
    assert points[("corner", "dc", 4, "100k")] == (complex(5e-6, -2e-6), 3.5e-5)
    assert ("tester", "dc", 8, "dc") not in points


def test_missing_point():
    with pytest.raises(bench.BenchError, match="missing"):
        bench.read_points(point_lines(skip=("corner", "trim", 15, "100k")))


def test_point_printed_twice():
    with pytest.raises(bench.BenchError, match="twice"):
        bench.read_points(point_lines(twice=("tester", "dc", 3, "10k")))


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


def state_line(step, code, tail, candidate, md=0.686, sn=1.52):
    tails = [0.25 if index == tail else 1e-9 for index in range(16)]
    drains = [md + 0.02 if index == candidate else sn for index in range(16)]
    return f"state {step} {code} " + " ".join(f"{volts:g}" for volts in (*tails, *drains, md, sn))


def test_states_from_log():
    states = bench.read_states(state_line("dc", 3, 7, 3) + "\n")
    assert states[("dc", 3)]["t7"] == 0.25
    assert states[("dc", 3)]["dc3"] == pytest.approx(0.706)
    assert states[("dc", 3)]["sn"] == 1.52


@pytest.mark.parametrize("line", ["state trim 0 0.25 1e-09", "state trim 0 " + "x " * 34])
def test_garbled_states(line):
    with pytest.raises(bench.BenchError, match="trim code 0"):
        bench.read_states(line)


def test_choices_from_log():
    assert bench.read_choices("chosen trim 11\nheld 11 7\n") == (11, (11, 7))
    for log in ("chosen trim 11\n", "held 11 7\n", "chosen trim 11\nchosen trim 11\nheld 11 7\n",
                "chosen trim &code\nheld 11 7\n", "chosen trim 16\nheld 16 7\n", "chosen trim 2.5\nheld 2 7\n"):
        with pytest.raises(bench.BenchError):
            bench.read_choices(log)


# PER-CODE CHECK
def state(tail, candidate, **changes):
    volts = bench.read_states(state_line("trim", 0, tail, candidate))[("trim", 0)]
    volts.update(changes)
    return volts


def test_right_selects_pass():
    bench.check_state(state(4, 8), 4, 8, "code 4")
    rows = {("trim", code): state(code, 8) for code in range(16)}
    rows.update({("dc", code): state(6, code) for code in range(16) if code != 8})
    bench.check_states(rows, 6)


@pytest.mark.parametrize("volts, message", [
    (state(4, 8, t4=0.01), "tail 4 alone"),
    (state(4, 8, t9=0.2), "tail 4 alone"),
    (state(4, 8, dc8=1.52), "DC candidate 8 alone"),
    (state(4, 8, dc3=0.7), "DC candidate 8 alone"),
    (state(4, 8, dc15=1.3), "DC candidate 8 alone"),
])
def test_wrong_selects_fail(volts, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.check_state(volts, 4, 8, "code 4")


def test_dc_sweep_row_missing():
    rows = {("trim", code): state(code, 8) for code in range(16)}
    rows.update({("dc", code): state(6, code) for code in range(16) if code not in (8, 12)})
    with pytest.raises(bench.BenchError, match="dc code 12"):
        bench.check_states(rows, 6)


def test_dc_sweep_at_another_tail_fails():
    rows = {("trim", code): state(code, 8) for code in range(16)}
    rows.update({("dc", code): state(5, code) for code in range(16) if code != 8})
    with pytest.raises(bench.BenchError, match="DC code 0 does not switch on tail 6"):
        bench.check_states(rows, 6)


# DC ARRAY
# Steps of 120 uV/V about code 8 with one gap of 150 uV/V, between codes 2 and 3
DC_GAINS = {code: 120e-6 * (code - 8) + (-30e-6 if code <= 2 else 0.0) for code in range(16)}


def test_dc_steps_known_answer():
    largest, low, high = bench.dc_steps(DC_GAINS)
    assert largest == pytest.approx(150e-6, rel=1e-9)
    assert low == pytest.approx(-990e-6, rel=1e-9)
    assert high == pytest.approx(840e-6, rel=1e-9)


def test_dc_steps_either_order():
    # the same gains written in falling order, and shuffled among the codes other than 8
    falling = {code: -gain for code, gain in DC_GAINS.items()}
    largest, low, high = bench.dc_steps(falling)
    assert (largest, low, high) == pytest.approx((150e-6, -840e-6, 990e-6), rel=1e-9)
    shuffled = dict(DC_GAINS)
    shuffled[0], shuffled[15] = shuffled[15], shuffled[0]
    shuffled[3], shuffled[12] = shuffled[12], shuffled[3]
    assert bench.dc_steps(shuffled) == pytest.approx(bench.dc_steps(DC_GAINS), rel=1e-12)


def test_dc_steps_gap_at_either_end():
    top = {code: 100e-6 * code + (400e-6 if code == 15 else 0.0) for code in range(16)}
    bottom = {code: 100e-6 * code - (400e-6 if code == 0 else 0.0) for code in range(16)}
    assert bench.dc_steps(top)[0] == pytest.approx(500e-6, rel=1e-9)
    assert bench.dc_steps(bottom)[0] == pytest.approx(500e-6, rel=1e-9)


@pytest.mark.parametrize("change", [
    lambda gains: gains.pop(8),
    lambda gains: gains.update({16: 0.0}),
    lambda gains: gains.update({3: math.nan}),
    lambda gains: gains.update({3: "1e-4"}),
    lambda gains: gains.update({3: 1e-4 + 1e-5j}),
])
def test_bad_dc_gains(change):
    gains = dict(DC_GAINS)
    change(gains)
    with pytest.raises(ValueError):
        bench.dc_steps(gains)


# AGREEMENT
def test_gap_known_answer():
    assert bench.gap_db(1.1e-3, 1e-3) == pytest.approx(20 * math.log10(1.1), rel=1e-9)
    assert bench.gap_db(1e-3j, 1e-3) == pytest.approx(20 * math.log10(1 + math.sqrt(2)), rel=1e-9)
    # a gain near a null is measured against one DC step, from either side of it
    assert bench.gap_db(2e-5, 1e-5) == pytest.approx(20 * math.log10(1 + 1e-5 / 120e-6), rel=1e-9)
    assert bench.gap_db(0.0, 1e-5) == pytest.approx(20 * math.log10(1 + 1e-5 / 120e-6), rel=1e-9)
    assert bench.gap_db(-1e-5, 1e-5) == pytest.approx(20 * math.log10(1 + 2e-5 / 120e-6), rel=1e-9)


def test_ac_disagreement_names_the_code():
    sources = bench.trim_sources()
    points = {("tester", "trim", code, "10k"): (complex(-1e-3, -1e-5), 3e-5) for code in range(16)}
    gains = {code: complex(-1e-3, -1e-5) for code in range(16)}
    assert bench.ac_disagreement("trim", sources, gains, points) == 0
    gains[13] = complex(-1.1e-3, -1e-5)
    assert bench.ac_disagreement("trim", sources, gains, points) == pytest.approx(20 * math.log10(1.1), rel=1e-3)
    gains[4] = complex(-1.2e-3, -1e-5)
    with pytest.raises(bench.BenchError, match="trim code 4"):
        bench.ac_disagreement("trim", sources, gains, points)


def test_nodesets_follow_the_naming():
    flat, = bench.nodesets(False)
    hierarchical, = bench.nodesets(True)
    assert flat.startswith(".nodeset v(vout)=1.4 ")
    assert "v(xdut.xcore.xotam_md)=0.686" in flat and "v(xdut.xcore.xotaa_tail)=0.255" in flat
    assert "v(xdut.xcore.xotaa.md)=0.686" in hierarchical and "xotaa_" not in hierarchical


# STEP DECK
def test_step_codes():
    assert bench.step_codes("trim") == list(range(16))
    assert bench.step_codes("dc") == [0, 1, 2, 3, 4, 5, 6, 7, 9, 10, 11, 12, 13, 14, 15]


def test_step_deck():
    lines = bench.step_point("dc", lambda code: [f"set code {code}"], bench.state_probes(True))
    assert lines[:2] == ["set code 0", "noise v(vout) vdd dec 5 1 1meg"]
    assert sum(line.startswith("noise ") for line in lines) == 1
    assert lines.count("tran 5e-06 0.00025 0 5e-06") == 15
    assert sum(line.startswith('echo "state dc ') for line in lines) == 15
    assert sum(line == "ac dec 1 1 100k" for line in lines) == 15
    assert "wrdata dc8.txt v(vdd) v(vout)" not in lines
    start, end = lines.index("wrdata dc7.txt v(vdd) v(vout)"), lines.index("wrdata dc9.txt v(vdd) v(vout)")
    assert "set code 9" in lines[start:end] and "set code 8" not in lines
