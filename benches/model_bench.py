import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from spice import (ROOT, BenchError, cut_core_ports, includes, print_figures, read_ac, run_bench,  # noqa: E402
                   run_ngspice, spice_number, stimulus, subckt_ports)
from model import (EXCITATIONS, ModelError, extract, first_order_gain, integrated, network_residual,  # noqa: E402
                   output_noise, output_voltages, supply_gain)
from model import params  # noqa: E402
from trim import choose_matched, tester  # noqa: E402

CODES = range(16)
REFERENCE_CODE = 0
SWEEP = "dec 10 1 100k"
NOISE_SWEEP = "dec 10 10 100k"
TRIM_HZ = 10e3
FIGURE_HZ = 100e3
REJECT_DB = tester.REJECT_DB

# The loops are cut where the network meets the core's inputs. Closed, the cut is a 1 nH
# inductor. Open, a 1 GH inductor keeps the DC path while a 1 F capacitor drives the core's
# side, so the operating point cannot move.
CUTS = {"x": (4, "X"), "fba": (5, "FBA")}
CLOSED = {"lcut": "1n", "ccut": "1e-18"}
OPEN = {"lcut": "1e9", "ccut": "1"}
INJECTED_A = 1e-6

# Nodes compared between the two settings, and the largest difference allowed
OP_NODES = ("vout", "xdut.va", "xdut.x", "xdut.fba", "xdut.x_cut", "xdut.fba_cut", "xdut.gm", "xdut.ga", "vref")
OP_TOLERANCE_V = 10e-6

VECTORS = ("v(vout) v(xdut.va) v(xdut.x) v(xdut.fba) v(xdut.x_cut) v(xdut.fba_cut) "
           "i(v.xdut.vcutx) i(v.xdut.vcutfba)")


# CUT MACRO
def cut_cards(label, moved, net):
    drive = f"{moved}_DRIVE"
    cards = [f"lcut{label} {net} {moved} {{lcut}}", f"ccut{label} {moved} {drive} {{ccut}}",
             f"vcut{label} {drive} 0 dc 0 ac 0", f"inet{label} 0 {net} dc 0 ac 0"]
    return cards, moved


def cut_macro():
    core_ports = subckt_ports((ROOT / "circuits" / "core.sp").read_text(), "core")
    text, _ = cut_core_ports((ROOT / "circuits" / "lyntrim.sp").read_text(), core_ports, CUTS, "CUT",
                             cut_cards, "LOOP CUTS")
    return text


# DECKS
def set_code(code, high):
    return [f"alter vtrim{bit} dc = {high if (code >> bit) & 1 else 0}" for bit in range(4)]


def excite(name, on):
    level = {"ux": f"v.xdut.vcutx acmag={int(on)}", "uf": f"v.xdut.vcutfba acmag={int(on)}",
             "vdd": f"vdd acmag={int(on)}", "jx": f"i.xdut.inetx acmag={INJECTED_A if on else 0}",
             "jf": f"i.xdut.inetfba acmag={INJECTED_A if on else 0}"}[name]
    return f"alter {level}"


def operating_point(label):
    lines = ["op"]
    for index, node in enumerate(OP_NODES):
        lines.append(f"let node{index} = v({node})")
    report = " ".join(f"$&node{index}" for index in range(len(OP_NODES)))
    return lines + [f'echo "op {label} {report}"']


def open_cuts(temperature):
    return [*(f"alterparam {name} = {value}" for name, value in OPEN.items()), "reset",
            f"option temp = {temperature}"]


def excitations(code):
    # The network and the response to the current injections do not depend on the code
    return EXCITATIONS if code == REFERENCE_CODE else EXCITATIONS[:3]


def code_runs(place, code, names):
    lines = []
    for name in names:
        lines += [excite(name, True), f"ac {SWEEP}", f"wrdata {place}_{code}_{name}.txt {VECTORS}",
                  excite(name, False), "destroy all"]
    return lines


def noise_run(output, file_name):
    return ["destroy all", f"noise {output} vdd {NOISE_SWEEP}", "setplot noise1",
            f"wrdata {file_name} onoise_spectrum", "destroy all"]


def tester_control(environment):
    temperature, high = environment["trim_temp"], environment["nominal"]
    lines = [f"option temp = {temperature}", *operating_point("closed"), *open_cuts(temperature),
             *operating_point("open")]
    for code in CODES:
        lines += [*set_code(code, high), *code_runs("tester", code, excitations(code))]
    return lines


def corner_control(environment, held):
    temperature, high = environment["temp"], environment["vdd"]
    lines = [f"option temp = {temperature}", *set_code(held, high), *operating_point("closed"),
             excite("vdd", True), f"ac {SWEEP}", "wrdata closed.txt v(vout) v(xdut.va)", "destroy all",
             *noise_run("v(vout)", "noise_closed.txt"), excite("vdd", False),
             *open_cuts(temperature), *set_code(held, high), *operating_point("open")]
    for code in CODES:
        lines += [*set_code(code, high), *operating_point(f"code{code}"), *code_runs("corner", code, excitations(code))]
    lines += [*set_code(held, high), excite("vdd", True), *noise_run("v(vout)", "noise_main.txt"),
              *noise_run("v(xdut.va)", "noise_aux.txt")]
    return lines


def deck(environment, title, supply, control):
    return "\n".join([
        title,
        *includes(environment["header"], environment["netlist"], "lyntrim_cut.sp"),
        "",
        *(f".param {name} = {value}" for name, value in CLOSED.items()),
        *stimulus(f"vdd vdd 0 dc {supply} ac 0"),
        "rfrontend vout 0 700",
        "",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        *control,
        ".endc",
        ".end",
        "",
    ])


# RECORDS
def read_operating_points(log):
    points = {}
    for label, values in re.findall(r"(?m)^op (\w+) (.+?)\s*$", log):
        numbers = [float(value) for value in values.split()]
        if len(numbers) != len(OP_NODES) or not all(math.isfinite(number) for number in numbers):
            raise BenchError(f"operating point {label} is garbled: {values!r}")
        points[label] = dict(zip(OP_NODES, numbers))
    return points


def check_settings(points, label):
    closed, opened = points.get("closed"), points.get("open")
    if closed is None or opened is None:
        raise BenchError(f"{label}: no operating point in one of the two cut settings")
    worst = max(OP_NODES, key=lambda node: abs(closed[node] - opened[node]))
    difference = abs(closed[worst] - opened[worst])
    if difference > OP_TOLERANCE_V:
        raise BenchError(f"{label}: the operating point moves {difference * 1e6:.1f} uV at {worst} "
                         f"between the closed and the cut settings")
    return difference


def read_runs(folder, place, code, names):
    runs = {}
    for name in names:
        frequency, (vout, va, x, fba, ux, uf, source_x, source_fba) = read_ac(folder / f"{place}_{code}_{name}.txt", 8)
        zero = np.zeros_like(vout)
        runs[name] = {"frequency": frequency, "vout": vout, "va": va, "x": x, "fba": fba, "ux": ux, "uf": uf,
                      # the core draws what leaves the cut's source
                      "ix": -source_x, "if": -source_fba,
                      "vdd": zero + (1 if name == "vdd" else 0),
                      "jx": zero + (INJECTED_A if name == "jx" else 0),
                      "jf": zero + (INJECTED_A if name == "jf" else 0)}
    return runs


def extract_codes(folder, place):
    reference_runs = read_runs(folder, place, REFERENCE_CODE, EXCITATIONS)
    reference = extract(reference_runs)
    blocks = {REFERENCE_CODE: reference}
    for code in CODES:
        if code != REFERENCE_CODE:
            blocks[code] = extract(read_runs(folder, place, code, excitations(code)), reference)
    return blocks, network_residual(reference_runs, reference)


def read_noise(folder, name):
    frequency, (density,) = read_ac(folder / name, 1, complex_values=False)
    return frequency, density


def decibels(value):
    return 20 * math.log10(abs(value))


# RUN
def settings():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_VDD_NOMINAL", "SIGNOFF_TRIM_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {"dir": Path(os.environ["SIGNOFF_DIR"]), "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"], "corner": os.environ["SIGNOFF_CORNER"],
            "seed": os.environ.get("SIGNOFF_SEED", ""), "vdd": spice_number(os.environ["SIGNOFF_VDD"]),
            "temp": spice_number(os.environ["SIGNOFF_TEMP"]),
            "nominal": spice_number(os.environ["SIGNOFF_VDD_NOMINAL"]),
            "trim_temp": spice_number(os.environ["SIGNOFF_TRIM_TEMP"])}


def main():
    environment = settings()
    folder = environment["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lyntrim_cut.sp").write_text(cut_macro())

    # TESTER CONDITIONS
    (folder / "tester.sp").write_text(deck(environment, "Lyntrim model: loop blocks at the tester's conditions",
                                           environment["nominal"], tester_control(environment)))
    log = run_ngspice(folder, "tester.sp")
    tester_moved = check_settings(read_operating_points(log), "tester")
    tester, tester_residual = extract_codes(folder, "tester")
    # the tester's own rule on the model's gains at 10 kHz
    trim_gains = {code: supply_gain(blocks)[blocks.at(TRIM_HZ)] for code, blocks in tester.items()}
    ripple_db = {code: decibels(gain) for code, gain in trim_gains.items()}
    held = choose_matched(trim_gains, REJECT_DB).code

    # CORNER CONDITIONS
    (folder / "corner.sp").write_text(deck(environment, "Lyntrim model: loop blocks at the corner, held code",
                                           environment["vdd"], corner_control(environment, held)))
    log = run_ngspice(folder, "corner.sp")
    points = read_operating_points(log)
    corner_moved = check_settings(points, "corner")
    corner, corner_residual = extract_codes(folder, "corner")
    frequency, (closed_vout, _) = read_ac(folder / "closed.txt", 2)
    held_blocks = corner[held]
    if not np.allclose(frequency, held_blocks.frequency, rtol=1e-9):
        raise BenchError("the closed-loop run has other frequencies than the cut runs")

    # AGREEMENT
    model_gain = supply_gain(held_blocks)
    index = held_blocks.at(FIGURE_HZ)
    error_db = decibels(model_gain[index]) - decibels(closed_vout[index])
    low = held_blocks.at(1.0)

    # OPERATING POINT
    dc = {}
    for code in CODES:
        point = points.get(f"code{code}")
        if point is None:
            raise BenchError(f"no operating point for code {code}")
        dc[code] = {"vout": point["vout"], "va": point["xdut.va"], "x": point["xdut.x_cut"],
                    "fba": point["xdut.fba_cut"], "vref": point["vref"]}
    # the loops hold X and FBA where the operating point puts them, offsets included
    vout_model, _ = output_voltages(held_blocks.network[low, :, 0:2].real, [dc[held]["x"], dc[held]["fba"]])

    # NOISE
    noise_frequency, closed_density = read_noise(folder, "noise_closed.txt")
    main_frequency, main_density = read_noise(folder, "noise_main.txt")
    aux_frequency, aux_density = read_noise(folder, "noise_aux.txt")
    if not (np.array_equal(noise_frequency, main_frequency) and np.array_equal(noise_frequency, aux_frequency)):
        raise BenchError("the noise runs have other frequencies")
    on_grid = np.array([held_blocks.at(hz) for hz in noise_frequency])
    grid_blocks = type(held_blocks)(held_blocks.frequency[on_grid], held_blocks.regulators[on_grid],
                                    held_blocks.network[on_grid], held_blocks.inputs[on_grid])
    model_density, loops_density, network_density = output_noise(grid_blocks, main_density, aux_density,
                                                                  environment["temp"])

    params.save(folder / "model_params.json", {
        "conditions": {"corner": environment["corner"], "seed": environment["seed"], "temp": environment["temp"],
                       "vdd": environment["vdd"], "trim_temp": environment["trim_temp"],
                       "vdd_nominal": environment["nominal"]},
        "held_code": held, "blocks": {"tester": tester, "corner": corner}, "dc": dc,
        "noise": {"frequency": noise_frequency, "main": main_density, "aux": aux_density, "closed": closed_density}})

    # Supply-gain match of the two loops at 100 kHz, the figure the trim sets
    matches = {code: 100 * abs(blocks.supply_aux[index] - blocks.supply_main[index]) / abs(blocks.supply_main[index])
               for code, blocks in corner.items()}

    print_figures({
        "psg_error_db": abs(error_db),
        "match_100k_pct": matches[held],
        "match_best_100k_pct": min(matches.values()),
        "psg_model_100k_db": decibels(model_gain[index]),
        "psg_transistor_100k_db": decibels(closed_vout[index]),
        "psg_first_order_100k_db": decibels(first_order_gain(held_blocks)[index]),
        "psg_model_dc_db": decibels(model_gain[low]),
        "psg_transistor_dc_db": decibels(closed_vout[low]),
        "code": held,
        "code_spread_10k_db": max(ripple_db.values()) - min(ripple_db.values()),
        "loop_gain_100k_main": abs(held_blocks.gain_main[index]) * (4 / 7) / 2,
        "loop_gain_100k_aux": abs(held_blocks.gain_aux[index]) * (4 / 7),
        "vout_model_error_mv": 1e3 * abs(vout_model - dc[held]["vout"]),
        "model_noise_uvrms": 1e6 * integrated(noise_frequency, model_density),
        "model_noise_network_uvrms": 1e6 * integrated(noise_frequency, network_density),
        "model_noise_loops_uvrms": 1e6 * integrated(noise_frequency, loops_density),
        "noise_uvrms": 1e6 * integrated(noise_frequency, closed_density),
        "op_moved_uv": 1e6 * max(tester_moved, corner_moved),
        "network_residual": max(tester_residual, corner_residual),
    })


if __name__ == "__main__":
    run_bench(main, "model")
