import importlib.util
import json
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import (BETA, EXCITATIONS, Blocks, ModelError, extract, integrated, output_noise, output_voltages,
                   supply_gain)
from model import dc_array, params, trimmed_yield
from trim import choose_quadrature

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

# ELEMENTS OF model_linear.cir
GAIN_MAIN, R_MAIN, R_LOAD, C_LOAD, C_SUPPLY_MAIN = 1000, 1e3, 700, 100e-12, 5e-12
GAIN_AUX, R_AUX, R_LOAD_AUX, C_LOAD_AUX, C_SUPPLY_AUX = 1000, 10e3, 7e3, 10e-12, 0.5e-12
R_OUT_X, R_VA_X, R_X_GROUND, R_VA_FBA, R_FBA_GROUND = 90e3, 90e3, 60e3, 90e3, 120e3
C_X, C_FBA = 50e-15, 30e-15
C_GATE_X, C_GROUND_X, C_GATE_FBA, C_PAIR = 10e-15, 20e-15, 5e-15, 3e-15


def known_supply_gain(frequency):
    """VOUT over VDD of model_linear.cir with the cuts closed, by nodal analysis."""
    gains = []
    for hz in np.atleast_1d(frequency):
        s = 2j * np.pi * hz
        # unknowns VOUT, VA, X, FBA; the controlled sources as Norton equivalents
        matrix = np.array([
            [1 / R_MAIN + 1 / R_LOAD + s * C_LOAD + s * C_SUPPLY_MAIN + 1 / R_OUT_X, 0,
             GAIN_MAIN / R_MAIN - 1 / R_OUT_X, 0],
            [0, 1 / R_AUX + 1 / R_LOAD_AUX + s * C_LOAD_AUX + s * C_SUPPLY_AUX + 1 / R_VA_X + 1 / R_VA_FBA,
             -GAIN_AUX / R_AUX - 1 / R_VA_X, GAIN_AUX / R_AUX - 1 / R_VA_FBA],
            [-1 / R_OUT_X, -1 / R_VA_X,
             1 / R_OUT_X + 1 / R_VA_X + 1 / R_X_GROUND + s * (C_X + C_GATE_X + C_GROUND_X + C_PAIR), -s * C_PAIR],
            [0, -1 / R_VA_FBA, -s * C_PAIR, 1 / R_VA_FBA + 1 / R_FBA_GROUND + s * (C_FBA + C_GATE_FBA + C_PAIR)],
        ])
        sources = np.array([s * C_SUPPLY_MAIN, s * C_SUPPLY_AUX, s * C_GATE_X, s * C_GATE_FBA])
        gains.append(np.linalg.solve(matrix, sources)[0])
    return np.array(gains)


@pytest.fixture(scope="module")
def linear(tmp_path_factory):
    folder = tmp_path_factory.mktemp("linear")
    shutil.copy(CASES / "model_linear.cir", folder)
    subprocess.run(["ngspice", "-b", "model_linear.cir"], cwd=folder, check=True, capture_output=True)
    runs = bench.read_runs(folder, "linear_0", EXCITATIONS)
    frequency, (closed, _) = bench.read_ac(folder / "closed.txt", 2)
    return runs, frequency, closed


# CLOSED FORM
def test_model_matches_linear_circuit(linear):
    runs, frequency, closed = linear
    blocks = extract(runs)
    model = supply_gain(blocks)
    known = known_supply_gain(frequency)
    assert np.allclose(np.abs(closed), np.abs(known), rtol=1e-3)
    assert np.allclose(model, known, rtol=1e-3)
    for hz in (1, 10e3, 100e3):
        index = blocks.at(hz)
        assert abs(20 * np.log10(abs(model[index] / known[index]))) < 0.01


def test_loop_parameters_of_linear_circuit(linear):
    blocks = extract(linear[0])
    low = blocks.at(1)
    # Each loop drives its own load and the network from a Thevenin source
    load_main = 1 / (1 / R_LOAD + 1 / (R_OUT_X + R_VA_X * R_X_GROUND / (R_VA_X + R_X_GROUND)))
    assert blocks.gain_main[low].real == pytest.approx(GAIN_MAIN * load_main / (load_main + R_MAIN), rel=0.02)
    assert blocks.gain_aux[low].real > 0 and blocks.gain_main[low].real > 0
    assert abs(blocks.network[low, 0, 0].real - 60e3 * 90e3 / (60e3 + 90e3) / (90e3 + 36e3)) < 1e-3
    # the gate capacitance to VDD draws current from X in phase with the supply's derivative
    index = blocks.at(100e3)
    assert blocks.inputs[index, 0, 2] == pytest.approx(-2j * np.pi * 100e3 * C_GATE_X, rel=1e-3)


def test_input_current_matters(linear):
    # Without the gates' capacitance to VDD the closed form misses the circuit at 100 kHz
    blocks = extract(linear[0])
    index = blocks.at(100e3)
    blocks.inputs[:, :, 2] = 0
    assert abs(20 * np.log10(abs(supply_gain(blocks)[index] / known_supply_gain(100e3)[0]))) > 1


def test_missing_excitation_fails(linear):
    runs = dict(linear[0])
    del runs["jx"]
    with pytest.raises(ModelError, match="needed"):
        extract(runs)


def test_code_runs_on_a_coarser_grid(linear):
    # A code's three runs at 1 Hz, 10 kHz and 100 kHz give the full blocks there
    full = extract(linear[0])
    points = [full.at(hz) for hz in (1, 10e3, 100e3)]
    coarse = {name: {key: value[points] for key, value in linear[0][name].items()} for name in EXCITATIONS[:3]}
    blocks = extract(coarse, full)
    assert np.allclose(blocks.regulators, full.regulators[points], rtol=1e-9)
    assert np.allclose(supply_gain(blocks), supply_gain(full)[points], rtol=1e-9)
    assert np.allclose(blocks.loop_aux, BETA * full.gain_aux[points])
    with pytest.raises(ModelError, match="frequencies"):
        extract(coarse, full.select([1, 100e3]))
    with pytest.raises(ModelError, match="no point"):
        full.select([12e3])


def test_integrated_noise_of_white_density():
    frequency = np.logspace(1, 5, 41)
    assert integrated(frequency, np.full(41, 100e-9)) == pytest.approx(100e-9 * np.sqrt(100e3 - 10), rel=1e-3)
    with pytest.raises(ModelError, match="span"):
        integrated(frequency[:-2], np.full(39, 100e-9))


def test_network_noise_of_linear_circuit(linear):
    # A lone resistor divider's thermal noise: at low frequency X sees 4kT times the parallel resistance
    blocks = extract(linear[0])
    silent = np.zeros(len(blocks.frequency))
    total, _, network = output_noise(blocks, silent, silent, 27)
    resistance = 1 / (1 / R_OUT_X + 1 / R_VA_X + 1 / R_X_GROUND)
    low = blocks.at(1)
    assert abs(blocks.network[low, 0, 2].real - resistance) / resistance < 1e-3
    assert np.allclose(total, network)
    assert network[low] > 0
    with pytest.raises(ModelError, match="negative"):
        output_noise(blocks, silent - 1, silent, 27)


def test_output_voltages_from_offsets():
    ratios = np.array([[2 / 7, 2 / 7], [0, 4 / 7]])
    vout, va = output_voltages(ratios, [0.8, 0.8])
    assert vout == pytest.approx(1.4) and va == pytest.approx(1.4)
    # FBA held above X lifts VA, and the main loop moves VOUT down by the same amount
    vout, va = output_voltages(ratios, [0.8, 0.801])
    assert va - 1.4 == pytest.approx(1e-3 * 7 / 4) and vout - 1.4 == pytest.approx(-1e-3 * 7 / 4)
    # X and FBA both up, as a main-loop offset leaves them
    vout, _ = output_voltages(ratios, [0.801, 0.801])
    assert vout - 1.4 == pytest.approx(1e-3 * 7 / 4)


# PARAMETER FILES
DC_MEASURED = (0, 8, 24, 31)


def part_record(blocks, held=(3, 21)):
    point = {"vout": 1.4, "va": 1.4, "x": 0.8, "fba": 0.8, "vref": 0.8}
    codes = {"trim": range(16), "dctrim": DC_MEASURED}
    return {"conditions": {"corner": "tt", "seed": "1", "temp": 27, "vdd": 1.8, "trim_temp": 27, "vdd_nominal": 1.8},
            "held": dict(zip(params.ARRAYS, held)),
            "blocks": {place: {array: {code: blocks for code in codes[array]} for array in params.ARRAYS}
                       for place in params.PLACES},
            "dc": {array: {code: dict(point) for code in codes[array]} for array in params.ARRAYS},
            "noise": {"frequency": [10, 100], "main": [1e-6, 1e-6], "aux": [1e-6, 1e-6], "closed": [1e-7, 1e-7]}}


def test_parameter_file_round_trip(linear, tmp_path):
    blocks = extract(linear[0])
    path = tmp_path / "model_params.json"
    params.save(path, part_record(blocks))
    loaded = params.load(path)
    assert loaded["held"] == {"trim": 3, "dctrim": 21}
    assert sorted(loaded["blocks"]["tester"]["dctrim"]) == list(DC_MEASURED)
    assert np.allclose(loaded["blocks"]["corner"]["dctrim"][24].regulators, blocks.regulators)
    assert loaded["dc"]["dctrim"][31]["vref"] == 0.8


@pytest.mark.parametrize("spoil, message", [
    (lambda record: record["blocks"]["tester"]["dctrim"].pop("0"), "codes 0 and 31"),
    (lambda record: record["blocks"]["tester"]["dctrim"].update({"16": record["blocks"]["tester"]["dctrim"]["8"]}),
     "not the matched code 16"),
    (lambda record: record["blocks"]["corner"]["dctrim"].update({"32": record["blocks"]["corner"]["dctrim"]["8"]}),
     "others of 0 to 31"),
    (lambda record: record["blocks"]["tester"]["trim"].pop("5"), "codes 0 to 15"),
    (lambda record: record["blocks"]["corner"].pop("dctrim"), "trim and dctrim sweeps"),
    (lambda record: record.update(held={"trim": 3}), "held"),
    (lambda record: record["held"].update(dctrim=32), "dctrim code 32"),
    (lambda record: record["held"].update(trim=16), "trim code 16"),
    (lambda record: record["dc"]["dctrim"]["8"].pop("fba"), "DC point of code 8"),
    (lambda record: record["dc"]["dctrim"].update({"x8": record["dc"]["dctrim"]["8"]}), "not a code"),
    (lambda record: record["dc"]["trim"]["2"].update(vout="high"), "not a number"),
    (lambda record: record["blocks"]["tester"]["trim"]["0"]["regulators"].update(re=[1.0]), "differ in shape"),
])
def test_spoiled_parameter_file_fails(linear, tmp_path, spoil, message):
    path = tmp_path / "model_params.json"
    params.save(path, part_record(extract(linear[0])))
    record = json.loads(path.read_text())
    spoil(record)
    path.write_text(json.dumps(record))
    with pytest.raises(ModelError, match=message):
        params.load(path)


def test_missing_or_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        params.load(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"version": 3, "conditions": ')
    with pytest.raises(ModelError, match="not JSON"):
        params.load(garbled)
    wrong = tmp_path / "wrong.json"
    wrong.write_text(json.dumps({"version": 3, "conditions": {"corner": "tt"}}))
    with pytest.raises(ModelError, match="conditions"):
        params.load(wrong)
    old = tmp_path / "old.json"
    old.write_text(json.dumps({"version": 2}))
    with pytest.raises(ModelError, match="version 3"):
        params.load(old)


# BENCH PIECES
def test_spice_numbers_keep_their_sign():
    # SIGNOFF_TEMP is -40 at ss_cold, and the bench once read it as +40
    assert bench.spice_number("-40") == -40
    assert bench.spice_number("125") == 125
    assert bench.spice_number("-2.5m") == pytest.approx(-2.5e-3)
    assert bench.spice_number("10meg") == pytest.approx(1e7)
    assert bench.spice_number("+3e-3") == pytest.approx(3e-3)
    for garbled in ("", "-", "4O", "1.8 V"):
        with pytest.raises(bench.BenchError, match="not a SPICE number"):
            bench.spice_number(garbled)


def test_code_sources():
    assert bench.set_trim(5, 1.8) == [f"alter vtrim{bit} dc = {level}" for bit, level in enumerate((1.8, 0, 1.8, 0))]
    # bit 4 of DCTRIM is driven from the supply node, so 0 V is high
    assert bench.set_dctrim(16, 1.7) == [f"alter vdctrim{bit} dc = 0" for bit in range(5)]
    assert bench.set_dctrim(15, 1.7) == [*(f"alter vdctrim{bit} dc = 1.7" for bit in range(4)), "alter vdctrim4 dc = -1.7"]
    assert bench.set_dctrim(18, 1.95) == ["alter vdctrim0 dc = 0", "alter vdctrim1 dc = 1.95", "alter vdctrim2 dc = 0",
                                          "alter vdctrim3 dc = 0", "alter vdctrim4 dc = 0"]


def test_cut_macro_senses_both_cut_inputs():
    text = bench.cut_macro()
    sensors = text[text.index("* DC SENSORS"):]
    for node in ("VOUT", "VA", "X_CUT", "FBA_CUT", "VREF"):
        assert f" 0 {node} 0 1" in sensors
    assert sensors.rstrip().lower().endswith(".ends lyntrim")


def test_dc_points_and_sensors():
    log = "dc corner trim 3 1.4 1.399 0.8001 0.8002 0.8\ndc corner dctrim 12 1.401 1.398 0.8 0.8003 0.8\n"
    points = bench.read_dc_points(log)
    assert points[("corner", "dctrim", 12)]["fba"] == pytest.approx(0.8003)
    op = {"vout": 1.4, "xdut.va": 1.399, "xdut.x_cut": 0.8001, "xdut.fba_cut": 0.8002, "vref": 0.8}
    assert bench.check_sensors(op, points[("corner", "trim", 3)]) < 1e-9
    with pytest.raises(bench.BenchError, match="sensors"):
        bench.check_sensors({**op, "xdut.fba_cut": 0.80021}, points[("corner", "trim", 3)])
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.read_dc_points("dc corner trim 3 1.4 1.399 0.8\n")
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.read_dc_points("dc corner trim 3 1.4 1.399 0.8 nan 0.8\n")


def test_start_values_and_nodesets():
    tester = bench.read_start(CASES / "start_values.txt")
    assert tester["xdut.ga"] == pytest.approx(0.8765545) and "vdd#branch" not in tester
    assert not any("#" in name for name in tester)
    corner = {**tester, "xdut.ga": 0.7765545, "xdut.xcore.xotaa.md": 0.7}
    cards = bench.nodeset_cards(tester, corner)
    assert cards[0] == ".param nodeset_place = 0"
    assert ".nodeset v(xdut.ga) = {0.8765545 + nodeset_place * (-0.1)}" in cards
    assert ".nodeset v(xdut.xcore.xotaa.md) = {0.6856522 + nodeset_place * (0.0143478)}" in cards
    named = {card.split("(")[1].split(")")[0] for card in cards[1:]}
    assert named == {"vout", "xdut.fba", "xdut.ga", "xdut.gm", "xdut.nb", "xdut.va", "xdut.x", "xdut.xcore.xotaa.md",
                     "xdut.xcore.xotam.sn"}


def test_garbled_or_short_start_values_fail(tmp_path):
    with pytest.raises(bench.BenchError, match="not a printed value"):
        bench.read_start(CASES / "start_values_garbled.txt")
    short = tmp_path / "short.txt"
    short.write_text("".join(line + "\n" for line in (CASES / "start_values.txt").read_text().split("\n")
                             if not line.startswith("xdut.va ")))
    with pytest.raises(bench.BenchError, match="no xdut.va"):
        bench.read_start(short)
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.read_start(tmp_path / "absent.txt")


def test_start_moved_takes_the_worst_place():
    start = {node: 0.8 for node in bench.OP_NODES}
    for tester_shift, corner_shift in ((3e-6, 1e-6), (1e-6, 3e-6)):
        points = {"tester_closed": {**start, "xdut.gm": 0.8 + tester_shift},
                  "corner_start": {**start, "xdut.ga": 0.8 - corner_shift}}
        assert bench.start_moved(points, {"tester": start, "corner": start}) == pytest.approx(3e-6)
    with pytest.raises(bench.BenchError, match="from the start deck"):
        bench.start_moved({"tester_closed": start, "corner_start": {**start, "vout": 0.8 + 2e-3}},
                          {"tester": start, "corner": start})
    with pytest.raises(bench.BenchError, match="no operating point corner_start"):
        bench.start_moved({"tester_closed": start}, {"tester": start, "corner": start})


def test_analysis_temperatures():
    environment = {"trim_temp": 27.0, "temp": -40.0}
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" * 3
    assert bench.check_temperatures(log + "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n",
                                    environment) == [27, 27, 27, -40]
    for wrong in ("40.000000", "27.000000"):
        with pytest.raises(bench.BenchError, match="analyses ran at"):
            bench.check_temperatures(log + f"Doing analysis at TEMP = {wrong} and TNOM = 27.000000\n", environment)
    with pytest.raises(bench.BenchError, match="analyses ran at"):
        bench.check_temperatures("", environment)


def test_largest_step():
    gains = {code: complex(120e-6 * (code - 8), 3e-5) for code in range(16)}
    gains[4] = complex(-300e-6, 0)
    assert bench.largest_step(gains) == pytest.approx(300)


# DC ARRAY
def moved_blocks(blocks, column):
    """The blocks with the auxiliary loop's supply column moved by column, an array over frequency."""
    moved = Blocks(blocks.frequency, blocks.regulators.copy(), blocks.network, blocks.inputs)
    moved.regulators[:, 1, 2] += column
    return moved


def test_dc_array_interpolates_unit_by_unit(linear):
    # Sixteen units below the matched code add 16a and fifteen above add 15b, so code 8 sits at
    # half of a and code 24 at eight fifteenths of b
    blocks = extract(linear[0])
    lower, upper = 1e-3 * (1 + 2j), -3e-3 * (1 - 1j)
    array = dc_array.array({0: moved_blocks(blocks, -lower), 31: moved_blocks(blocks, upper)}, blocks)
    assert sorted(array) == list(range(32))
    column = {code: array[code].regulators[:, 1, 2] - blocks.regulators[:, 1, 2] for code in array}
    assert np.allclose(column[8], -lower / 2, atol=1e-15)
    assert np.allclose(column[24], upper * 8 / 15, atol=1e-15)
    assert np.allclose(column[16], 0) and np.allclose(column[31], upper)
    assert np.allclose(array[24].regulators[:, 0, :], blocks.regulators[:, 0, :])
    with pytest.raises(ModelError, match=r"\[31\] were not measured"):
        dc_array.array({0: blocks}, blocks)


def test_dc_array_keeps_the_coarsest_grid(linear):
    blocks = extract(linear[0])
    coarse = blocks.select([1, 10e3, 100e3])
    array = dc_array.array({0: coarse, 31: blocks}, blocks)
    assert np.array_equal(array[20].frequency, coarse.frequency)
    with pytest.raises(ModelError, match="share too few"):
        dc_array.array({0: blocks.select([1, 10]), 31: coarse}, blocks)


def test_dc_points_are_linear():
    point = {"vout": 1.4, "x": 0.8}
    table = dc_array.points({0: {"vout": 1.3, "x": 0.7}, 31: {"vout": 1.7, "x": 0.8}}, point)
    assert table[4]["vout"] == pytest.approx(1.325) and table[16] == pytest.approx(point)
    assert table[19]["vout"] == pytest.approx(1.46) and table[31]["x"] == pytest.approx(0.8)


def test_dc_choice_is_the_rule_over_32_codes():
    rng = np.random.default_rng(5)
    for _ in range(200):
        gains = {code: complex(*rng.normal(scale=1e-4, size=2)) for code in range(32)}
        best = min(range(32), key=lambda code: (abs(gains[code].real), code))
        choice = dc_array.choose(gains, -60)
        assert choice.code == best
        assert choice.gain_db == pytest.approx(20 * np.log10(abs(gains[best])))
    # equal in-phase parts in both halves, in both orders: the lower code wins
    for low, high in ((3, 20), (20, 3)):
        gains = {code: complex(1e-3 * (code + 1), 1e-5) for code in range(32)}
        gains[low], gains[high] = complex(-2e-6, 1e-3), complex(2e-6, 1e-6)
        assert dc_array.choose(gains, -60).code == 3
    gains = {code: complex(1e-3, 0) for code in range(32)}
    gains[29] = complex(1e-6, 1e-6)
    assert dc_array.choose(gains, -60).code == 29 and not dc_array.choose(gains, -60).rejected
    assert dc_array.choose(gains, -120).rejected


@pytest.mark.parametrize("spoil", [lambda gains: gains.pop(31), lambda gains: gains.update({32: 1e-3}),
                                   lambda gains: gains.update({7: float("nan")}), lambda gains: gains.update({7: "x"})])
def test_dc_choice_of_a_garbled_table_fails(spoil):
    gains = {code: complex(1e-4, 1e-5) for code in range(32)}
    spoil(gains)
    with pytest.raises(ValueError):
        dc_array.choose(gains, -60)


def test_interpolation_error_sign(linear):
    # interpolated less measured, in uV/V of the rail's in-phase gain
    blocks = extract(linear[0])
    measured = {0: moved_blocks(blocks, -1e-3), 31: moved_blocks(blocks, 1e-3)}
    array = dc_array.array(measured, blocks)
    off = moved_blocks(blocks, -0.5e-3 + 2e-5)
    error = bench.interpolation_errors({8: off}, array, [8])[8]
    expected = 1e6 * (supply_gain(array[8])[array[8].at(10e3)] - supply_gain(off)[off.at(10e3)]).real
    assert error == pytest.approx(expected) and abs(error) > 0.05
    assert abs(bench.interpolation_errors({8: array[8]}, array, [8])[8]) < 1e-9


# TRIMMED YIELD
def yield_parts(blocks, count=4, spread=0.0, tails=0.0):
    """Parts with an in-phase error, TRIM codes that move the auxiliary loop's supply column in
    quadrature by tails a code and DC units that move it in phase, with a spread between parts.
    Each part's DC sweep is at the TRIM its tester picks."""
    rng = np.random.default_rng(7)
    scale = np.abs(blocks.regulators[:, 1, 2])

    def entry(step):
        return moved_blocks(blocks, (4 + step) * scale)

    parts = []
    for _ in range(count):
        part = part_record(blocks)
        trim_drift, dc_drift = 1 + spread * rng.normal(size=(2, 2))
        for place, drift in zip(params.PLACES, trim_drift):
            part["blocks"][place]["trim"] = {code: entry(tails * 1j * (code - 5) * drift) for code in range(16)}
        tester = part["blocks"]["tester"]["trim"]
        held = choose_quadrature({code: supply_gain(blocks)[blocks.at(10e3)] for code, blocks in tester.items()}).code
        for place, trim, drift in zip(params.PLACES, trim_drift, dc_drift):
            part["blocks"][place]["dctrim"] = {code: entry(tails * 1j * (held - 5) * trim - 1.23 * (code - 16) * drift)
                                               for code in DC_MEASURED}
        part["held"] = {"trim": held, "dctrim": 16}
        parts.append(part)
    return parts


def test_yield_procedure_known_answer(linear):
    # The tails are alike, so any TRIM is right, and DCTRIM 19 is the DC code nearest the
    # in-phase zero
    blocks = extract(linear[0])
    parts = yield_parts(blocks)
    corner = trimmed_yield.Corner(parts)
    assert corner.reconstruction_error_db() < 1e-6
    assert corner.interpolation_error_uv() < 1e-6
    drawn = corner.draw(5, np.random.default_rng(1))
    held_trim, held_dc, read_db = trimmed_yield.tester_choice(corner, drawn, None, np.random.default_rng(2))
    tester = parts[0]["blocks"]["tester"]
    array = dc_array.array(tester["dctrim"], tester["trim"][parts[0]["held"]["trim"]])
    gains = {code: supply_gain(entry)[entry.at(10e3)] for code, entry in array.items()}
    assert np.all(held_dc == 19)
    assert min(range(32), key=lambda code: abs(gains[code].real)) == 19
    whole_db = 20 * np.log10(abs(gains[19]))
    assert read_db == pytest.approx(np.full(5, whole_db), abs=1e-6)
    accepted = trimmed_yield.judge(corner, drawn, held_trim, held_dc, read_db, whole_db + 0.1)
    rejected = trimmed_yield.judge(corner, drawn, held_trim, held_dc, read_db, whole_db - 0.1)
    assert accepted["rejected"] == 0 and rejected["rejected"] == 1 and rejected["escapes"] == 0


def test_yield_tester_records(linear, monkeypatch):
    # TRIM codes take records of the given length, DC codes the product's own
    corner = trimmed_yield.Corner(yield_parts(extract(linear[0])))
    drawn = corner.draw(5, np.random.default_rng(1))
    sigmas = []
    monkeypatch.setattr(trimmed_yield, "noisy", lambda gains, sigma, rng: sigmas.append(sigma) or gains)
    trimmed_yield.tester_choice(corner, drawn, 3000, np.random.default_rng(2))
    trimmed_yield.tester_choice(corner, drawn, None, np.random.default_rng(2))
    assert sigmas[1] / sigmas[0] == pytest.approx(np.sqrt(3000 / trimmed_yield.DC_PERIODS))
    assert sigmas[0] == pytest.approx(corner.noise_10k * np.sqrt(10e3 / 3000) / 0.1)
    assert sigmas[2:] == [0, 0]


def test_yield_reads_the_check_codes(linear):
    # A check code measured 30 uV/V off the line between its neighbours shows as that error
    blocks = extract(linear[0])
    parts = yield_parts(blocks)
    corner = trimmed_yield.Corner(parts)
    measured = parts[2]["blocks"]["corner"]["dctrim"]
    array = dc_array.array(measured, parts[2]["blocks"]["corner"]["trim"][parts[2]["held"]["trim"]])
    point = blocks.at(10e3)
    # the rail's in-phase gain is linear in the column, so one probe gives its slope
    unit = (supply_gain(moved_blocks(array[8], 1e-6))[point] - supply_gain(array[8])[point]).real / 1e-6
    for shift in (30e-6, -30e-6):
        measured[8] = moved_blocks(array[8], shift / unit)
        assert corner.interpolation_error_uv() == pytest.approx(30, rel=1e-3)


def test_yield_draws_follow_the_samples(linear):
    corner = trimmed_yield.Corner(yield_parts(extract(linear[0]), count=6, spread=0.2, tails=-17))
    drawn = corner.draw(4000, np.random.default_rng(3))
    sampled = corner.samples["dctrim"][:, 24, :] - corner.samples["dctrim"][:, 16, :]
    synthetic = drawn["dctrim"][:, 24, :] - drawn["dctrim"][:, 16, :]
    index = np.argmax(np.abs(sampled).std(axis=0))
    assert synthetic[:, index].mean() == pytest.approx(sampled[:, index].mean(), rel=0.05)
    assert synthetic[:, index].std() == pytest.approx(sampled[:, index].std(), rel=0.2)
    assert np.all(drawn["dctrim"][:, 16, :] == 0)
    # a unit below the matched code is a step of its own, drawn with the part
    below = drawn["dctrim"][:, 15, :]
    assert np.allclose(drawn["dctrim"][:, 4, :], 12 * below)


def test_yield_of_missing_or_garbled_files_fails(tmp_path, linear, capsys):
    assert trimmed_yield.main([str(tmp_path / "absent.json"), "--netlist", "schematic core",
                               "--out", str(tmp_path / "out")]) == 1
    assert "cannot read" in capsys.readouterr().err
    paths = []
    for number, part in enumerate(yield_parts(extract(linear[0]), count=2)):
        paths.append(tmp_path / f"part{number}.json")
        params.save(paths[-1], part)
    with pytest.raises(ModelError, match="at least 3"):
        trimmed_yield.run(paths, 100, 1)


# TRANSISTORS
KIT_MODELS = ["parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet",
              "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]
KIT_CORNER = ["corners/tt.spice", "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
              "rescap/res_typical__cap_typical__lin.spice"]
TAIL = 5


def kit_header(folder):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             *(f".include {kit / 'continuous' / name}.spice" for name in KIT_MODELS),
             *(f".include {kit / name}" for name in KIT_CORNER), ".temp 27"]
    missing = [line for line in lines if line.startswith(".include") and not Path(line.split()[1]).exists()]
    if missing:
        pytest.fail(f"kit file missing: {missing[0]}")
    (folder / "header.spice").write_text("\n".join(lines) + "\n")


def transistor_part(folder, tail_width):
    """Blocks and closed-loop supply gain of the schematic macro at tt, code TAIL, with one tail widened."""
    folder.mkdir()
    kit_header(folder)
    ota = (ROOT / "circuits" / "ota.sp").read_text()
    original = f"xtail{TAIL} t{TAIL} NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 "
    assert original in ota
    (folder / "ota.sp").write_text(ota.replace(original, original.replace("w=8 ", f"w={tail_width} ")))
    shutil.copy(ROOT / "circuits" / "core.sp", folder)
    cells = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    (folder / "cells.spice").write_text("\n".join([f'.include "{folder / "core.sp"}"',
                                                  f'.include "{ROOT / "circuits" / "bias.sp"}"',
                                                  f'.include "{ROOT / "circuits" / "decoder.sp"}"',
                                                  f'.include "{cells}"', ""]))
    (folder / "lyntrim_cut.sp").write_text(bench.cut_macro())
    environment = {"header": str(folder / "header.spice"), "netlist": str(folder / "cells.spice")}
    runs = [line for name in EXCITATIONS for line in (bench.excite(name, True), f"ac {bench.SWEEP}",
                                                     f"wrdata part_{name}.txt {bench.VECTORS}",
                                                     bench.excite(name, False), "destroy all")]
    control = [*bench.set_trim(TAIL, 1.8), "op", "alter vdd acmag=1", f"ac {bench.SWEEP}",
               "wrdata closed.txt v(vout) v(xdut.va)", "alter vdd acmag=0", *bench.set_cuts(bench.OPEN), *runs]
    (folder / "part.sp").write_text(bench.deck(environment, "Lyntrim model test: one tail widened", 1.8, control))
    bench.run_ngspice(folder, "part.sp")
    frequency, (closed, _) = bench.read_ac(folder / "closed.txt", 2)
    return extract(bench.read_runs(folder, "part", EXCITATIONS)), closed


@pytest.fixture(scope="module")
def widened(tmp_path_factory):
    folder = tmp_path_factory.mktemp("widened")
    return transistor_part(folder / "nominal", 8), transistor_part(folder / "widened", 8.4)


def decibels(value):
    return 20 * np.log10(np.abs(value))


def test_tail_change_predicted(widened):
    (nominal, nominal_closed), (changed, changed_closed) = widened

    # Only the auxiliary loop's row and input currents are taken from the changed part
    mixed = Blocks(nominal.frequency, nominal.regulators.copy(), nominal.network, nominal.inputs.copy())
    mixed.regulators[:, 1, :3] = changed.regulators[:, 1, :3]
    mixed.inputs[:] = changed.inputs
    for hz in (10e3, 100e3):
        index = nominal.at(hz)
        measured = decibels(changed_closed[index]) - decibels(nominal_closed[index])
        predicted = decibels(supply_gain(mixed)[index]) - decibels(supply_gain(nominal)[index])
        assert abs(predicted - measured) < 1, (hz, predicted, measured)
        if hz == 10e3:
            assert abs(measured) > 3
        assert abs(decibels(supply_gain(changed)[index]) - decibels(changed_closed[index])) < 1
