import argparse
import cmath
import json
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
from model import dc_array, params  # noqa: E402
from trim import choose_quadrature, tester  # noqa: E402

TRIM_CODES = params.TRIM_CODES
DC_CODES = params.DC_CODES
MATCHED = params.MATCHED
PLACES = params.PLACES
CHECK_CODES = (8, 24)  # DC codes measured at the tester's conditions only to check the interpolation
REFERENCE_CODE = 0  # TRIM code whose runs at the matched DC code also inject the currents
SWEEP = "dec 10 1 100k"
CODE_SWEEP = "dec 1 1 100k"  # 1 Hz, 10 kHz and 100 kHz, all the yield reads
NOISE_SWEEP = "dec 10 10 100k"
TRIM_HZ = 10e3
FIGURE_HZ = 100e3
FLOOR_FACTOR = 1.85  # the matched floor is 1.85/T_A^2 (design review F8)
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

# DC points are read after each code's last AC run from an ideal buffer into a diode that
# conducts nothing, because a diode keeps its voltage in its state vector, which an AC run
# leaves at the operating point. An op a code would cost as much as one more excitation.
SENSED = {"vout": "VOUT", "va": "VA", "x": None, "fba": None, "vref": "VREF"}
SENSE_TOLERANCE_V = 1e-6

VECTORS = ("v(vout) v(xdut.va) v(xdut.x) v(xdut.fba) v(xdut.x_cut) v(xdut.fba_cut) "
           "i(v.xdut.vcutx) i(v.xdut.vcutfba)")
HELD_FILE = "held.json"
SCRIPTS = {"trim": "tester_dctrim.cir", "dctrim": "tester_checks.cir"}
CORNER_SCRIPT = "corner.cir"
PLAIN_PATH = re.compile(r"[\w./+-]+")

# START VALUES
# From the kit's default start an operating point took about 800 Newton iterations of gmin
# stepping, most of the run. The start deck finds the point once at each place, and the model
# deck gives the nets that set the loops as nodesets, switched between the places by a
# parameter and a reset, which brings a point down to about 40 iterations. Only these nets get
# one, because ngspice spends about 0.2 ms an iteration on each nodeset while it holds them.
# The decoder, the tails and the DC units move with the codes and get none.
START_FILES = {"tester": "start_tester.txt", "corner": "start_corner.txt"}
NODESET_FILE = "nodesets.inc"
NODESET_PLACE = "nodeset_place"
NODESET_NETS = {"vout", *(f"xdut.{net}" for net in ("x", "fba", "va", "gm", "ga", "nb", "nl"))}
NODESET_OTA = re.compile(r"xdut\.xcore\.xota[am]\.(md|sn|tail)")
PRINTED = re.compile(r"^(\S+) = (\S+)$")
START_TOLERANCE_V = 1e-3  # another solution of the circuit would sit tens of millivolts away


# CUT MACRO
def cut_cards(label, moved, net):
    drive = f"{moved}_DRIVE"
    cards = [f"lcut{label} {net} {moved} {{lcut}}", f"ccut{label} {moved} {drive} {{ccut}}",
             f"vcut{label} {drive} 0 dc 0 ac 0", f"inet{label} 0 {net} dc 0 ac 0"]
    return cards, moved


def sense_cards(nodes):
    cards = ["* DC SENSORS"]
    for label, node in nodes.items():
        cards += [f"esense{label} sense{label} 0 {node} 0 1", f"dsense{label} sense{label} 0 dcsense"]
    return cards + [".model dcsense d is=1e-300"]


def cut_macro():
    core_ports = subckt_ports((ROOT / "circuits" / "core.sp").read_text(), "core")
    text, moved = cut_core_ports((ROOT / "circuits" / "lyntrim.sp").read_text(), core_ports, CUTS, "CUT",
                                 cut_cards, "LOOP CUTS")
    nodes = {label: node or moved[label] for label, node in SENSED.items()}
    ending = re.search(r"(?im)^\.ends\s+lyntrim\b", text)
    if ending is None:
        raise BenchError("no .ends lyntrim in the cut macro")
    return text[:ending.start()] + "\n".join(sense_cards(nodes)) + "\n" + text[ending.start():]


# DECKS
def set_trim(code, high):
    return [f"alter vtrim{bit} dc = {high if (code >> bit) & 1 else 0}" for bit in range(4)]


def set_dctrim(code, high):
    # Bit 4's source sits on the supply, so 0 V drives it high and -vdd low
    lines = [f"alter vdctrim{bit} dc = {high if (code >> bit) & 1 else 0}" for bit in range(4)]
    return lines + [f"alter vdctrim4 dc = {0 if (code >> 4) & 1 else -high}"]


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


def set_cuts(values):
    return [f"alter {kind}.xdut.{kind}cut{label} = {values[kind + 'cut']}" for label in CUTS for kind in ("l", "c")]


def sense(label):
    lines = [f"let sense{index} = @d.xdut.dsense{name}[vd]" for index, name in enumerate(SENSED)]
    report = " ".join(f"$&sense{index}" for index in range(len(SENSED)))
    return lines + [f'echo "dc {label} {report}"']


def excitations(array, code):
    # The network and the response to the current injections do not depend on either code
    return EXCITATIONS if array == "trim" and code == REFERENCE_CODE else EXCITATIONS[:3]


def code_runs(place, array, code, sweep):
    lines = []
    for name in excitations(array, code):
        lines += [excite(name, True), f"ac {sweep}", f"wrdata {place}_{array}_{code}_{name}.txt {VECTORS}",
                  excite(name, False), "destroy all"]
    return lines + sense(f"{place} {array} {code}")


def noise_run(output, file_name):
    return ["destroy all", f"noise {output} vdd {NOISE_SWEEP}", "setplot noise1",
            f"wrdata {file_name} onoise_spectrum", "destroy all"]


def choice_step(step):
    bench = Path(__file__).resolve()
    for path in (sys.executable, str(bench)):
        if not PLAIN_PATH.fullmatch(path):
            raise BenchError(f"{path}: ngspice's shell command needs a path without spaces or quotes")
    return [f"shell {sys.executable} {bench} --after {step}", f"source {SCRIPTS[step]}"]


def start_control(environment):
    lines = [*set_trim(REFERENCE_CODE, environment["nominal"]), *set_dctrim(MATCHED, environment["nominal"]),
             "set width = 1000"]
    for place in PLACES:
        lines += [*place_settings(environment, place), "op", f"print all > {START_FILES[place]}"]
    return lines


def places(environment):
    return {"tester": (environment["trim_temp"], environment["nominal"]),
            "corner": (environment["temp"], environment["vdd"])}


def place_settings(environment, place):
    # Gmin steps of 3 took a third fewer iterations than the default of 10 where a point needs them
    temperature, supply = places(environment)[place]
    return ["option gminfactor = 3", f"option temp = {temperature}", f"alter vdd dc = {supply}"]


def corner_switch(environment):
    # A reset drops every alter and option and loads the corner's nodesets. It stays in the deck
    # itself, because after a reset inside a sourced script ngspice ignored option temp.
    return [f"alterparam {NODESET_PLACE} = 1", "reset", *place_settings(environment, "corner")]


def tester_control(environment):
    high = environment["nominal"]
    lines = [*place_settings(environment, "tester"), *set_trim(REFERENCE_CODE, high), *set_dctrim(MATCHED, high),
             *operating_point("tester_closed"), *set_cuts(OPEN), *operating_point("tester_open")]
    for code in TRIM_CODES:
        grid = SWEEP if code == REFERENCE_CODE else CODE_SWEEP
        lines += [*set_trim(code, high), *code_runs("tester", "trim", code, grid)]
    # The product's own rule picks each code between the sweeps, in a process that the shell
    # starts, so that the whole part is one ngspice run and loads its netlist once.
    return [*lines, *choice_step("trim"), *choice_step("dctrim"), *corner_switch(environment), f"source {CORNER_SCRIPT}"]


def measured_dc_codes(place, held_dctrim):
    """DC codes measured at the held TRIM: the ends and the held code, and at the tester's
    conditions the check codes."""
    codes = {*params.DC_ENDS, held_dctrim, *(CHECK_CODES if place == "tester" else ())}
    return sorted(codes - {MATCHED})


def dc_runs(place, codes, high, held_dctrim=None):
    lines = []
    for code in codes:
        grid = SWEEP if code == held_dctrim else CODE_SWEEP
        lines += [*set_dctrim(code, high), *code_runs(place, "dctrim", code, grid)]
    return lines


def tester_dctrim_control(environment, held_trim):
    return set_trim(held_trim, environment["nominal"]) + dc_runs("tester", params.DC_ENDS, environment["nominal"])


def tester_checks_control(environment, held):
    extra = [code for code in measured_dc_codes("tester", held["dctrim"]) if code not in params.DC_ENDS]
    return dc_runs("tester", extra, environment["nominal"])


def corner_control(environment, held):
    high = environment["vdd"]
    lines = [*set_cuts(OPEN), *set_trim(REFERENCE_CODE, high), *set_dctrim(MATCHED, high),
             *operating_point("corner_start")]
    for code in TRIM_CODES:
        full = code == REFERENCE_CODE or (held["dctrim"] == MATCHED and code == held["trim"])
        lines += [*set_trim(code, high), *code_runs("corner", "trim", code, SWEEP if full else CODE_SWEEP)]
    lines += [*set_trim(held["trim"], high), *dc_runs("corner", measured_dc_codes("corner", held["dctrim"]), high,
                                                             held["dctrim"])]
    lines += [*set_dctrim(held["dctrim"], high), *operating_point("corner_open"), excite("vdd", True),
              *noise_run("v(vout)", "noise_main.txt"), *noise_run("v(xdut.va)", "noise_aux.txt"),
              *set_cuts(CLOSED), *operating_point("corner_closed"), "ac " + SWEEP,
              "wrdata closed.txt v(vout) v(xdut.va)", *noise_run("v(vout)", "noise_closed.txt"),
              excite("vdd", False)]
    return lines


def deck(environment, title, supply, control, nodesets=None):
    return "\n".join([
        title,
        *includes(environment["header"], environment["netlist"], "lyntrim_cut.sp"),
        *([f'.include "{nodesets}"'] if nodesets else []),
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


def script(control):
    return "\n".join(["*ng_script", ".control", *control, ".endc", ""])


# RECORDS
def read_operating_points(log):
    points = {}
    for label, values in re.findall(r"(?m)^op (\w+) (.+?)\s*$", log):
        numbers = [float(value) for value in values.split()]
        if len(numbers) != len(OP_NODES) or not all(math.isfinite(number) for number in numbers):
            raise BenchError(f"operating point {label} is garbled: {values!r}")
        points[label] = dict(zip(OP_NODES, numbers))
    return points


def read_dc_points(log):
    """DC point of each place, sweep and code, keyed (place, array, code)."""
    points = {}
    for place, array, code, values in re.findall(r"(?m)^dc (\w+) (\w+) (\d+) (.+?)\s*$", log):
        try:
            numbers = [float(value) for value in values.split()]
        except ValueError:
            numbers = []
        if len(numbers) != len(SENSED) or not all(math.isfinite(number) for number in numbers):
            raise BenchError(f"DC point of {place} {array} code {code} is garbled: {values!r}")
        points[(place, array, int(code))] = dict(zip(SENSED, numbers))
    return points


def check_settings(points, place):
    closed, opened = points.get(f"{place}_closed"), points.get(f"{place}_open")
    if closed is None or opened is None:
        raise BenchError(f"{place}: no operating point in one of the two cut settings")
    worst = max(OP_NODES, key=lambda node: abs(closed[node] - opened[node]))
    difference = abs(closed[worst] - opened[worst])
    if difference > OP_TOLERANCE_V:
        raise BenchError(f"{place}: the operating point moves {difference * 1e6:.1f} uV at {worst} "
                         f"between the closed and the cut settings")
    return difference


def check_temperatures(log, environment):
    """The tester's analyses at the trim temperature, then the corner's at its own."""
    temperatures = [float(value) for value in re.findall(r"(?m)^Doing analysis at TEMP = (\S+)", log)]
    expected = (environment["trim_temp"], environment["temp"])
    if not temperatures or temperatures[0] != expected[0] or temperatures[-1] != expected[1] \
            or any(value not in expected for value in temperatures):
        raise BenchError(f"analyses ran at {sorted(set(temperatures))} C, not {expected[0]:g} C then {expected[1]:g} C")
    return temperatures


def check_sensors(point, sensed):
    """Largest difference between an op's nodes and the sensors' reading of the same state."""
    nodes = {"vout": "vout", "va": "xdut.va", "x": "xdut.x_cut", "fba": "xdut.fba_cut", "vref": "vref"}
    worst = max(abs(point[nodes[name]] - sensed[name]) for name in SENSED)
    if worst > SENSE_TOLERANCE_V:
        raise BenchError(f"the DC sensors differ from the operating point by {worst * 1e6:.2f} uV")
    return worst


def read_start(path):
    """Node voltages that the start deck printed: {name: volts}, without branches or device nodes."""
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error.strerror})") from None
    nodes = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = PRINTED.match(line.strip())
        if match is None:
            raise BenchError(f"{path}:{number}: not a printed value: {line.strip()!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{path}:{number}: {name} is not finite")
        if "#" not in name:
            nodes[name] = value
    for name in OP_NODES:
        if name not in nodes:
            raise BenchError(f"{path}: no {name}")
    return nodes


def nodeset_cards(tester, corner):
    cards = [f".param {NODESET_PLACE} = 0"]
    for name, value in tester.items():
        if name in corner and (name in NODESET_NETS or NODESET_OTA.fullmatch(name)):
            cards.append(f".nodeset v({name}) = {{{value:.7g} + {NODESET_PLACE} * ({corner[name] - value:.7g})}}")
    return cards


def start_moved(points, starts):
    """Largest difference between the model deck's first point at each place and the start deck's."""
    worst = 0.0
    for place, label in (("tester", "tester_closed"), ("corner", "corner_start")):
        if label not in points:
            raise BenchError(f"no operating point {label}")
        worst = max(worst, max(abs(points[label][node] - starts[place][node]) for node in OP_NODES))
    if worst > START_TOLERANCE_V:
        raise BenchError(f"the operating point with nodesets is {worst * 1e6:.1f} uV from the start deck's")
    return worst


def read_runs(folder, stem, names):
    runs = {}
    for name in names:
        frequency, (vout, va, x, fba, ux, uf, source_x, source_fba) = read_ac(folder / f"{stem}_{name}.txt", 8)
        zero = np.zeros_like(vout)
        runs[name] = {"frequency": frequency, "vout": vout, "va": va, "x": x, "fba": fba, "ux": ux, "uf": uf,
                      # the core draws what leaves the cut's source
                      "ix": -source_x, "if": -source_fba,
                      "vdd": zero + (1 if name == "vdd" else 0),
                      "jx": zero + (INJECTED_A if name == "jx" else 0),
                      "jf": zero + (INJECTED_A if name == "jf" else 0)}
    return runs


def extract_trim(folder, place):
    """Blocks of every TRIM code at the matched DC code, and the network's misfit."""
    reference_runs = read_runs(folder, f"{place}_trim_{REFERENCE_CODE}", EXCITATIONS)
    reference = extract(reference_runs)
    blocks = {REFERENCE_CODE: reference}
    for code in TRIM_CODES:
        if code != REFERENCE_CODE:
            blocks[code] = extract(read_runs(folder, f"{place}_trim_{code}", excitations("trim", code)), reference)
    return blocks, network_residual(reference_runs, reference)


def extract_dctrim(folder, place, trim_blocks, codes):
    """Blocks of the measured DC codes at the held TRIM."""
    reference = trim_blocks[REFERENCE_CODE]
    return {code: extract(read_runs(folder, f"{place}_dctrim_{code}", excitations("dctrim", code)), reference)
            for code in codes}


def gains_at(blocks, hz):
    return {code: complex(supply_gain(entry)[entry.at(hz)]) for code, entry in blocks.items()}


def read_noise(folder, name):
    frequency, (density,) = read_ac(folder / name, 1, complex_values=False)
    return frequency, density


def decibels(value):
    return 20 * math.log10(abs(value))


def degrees(value):
    return math.degrees(cmath.phase(value))


def largest_step(gains):
    """Largest gap in uV/V between neighbouring codes' in-phase parts."""
    parts = [gains[code].real for code in sorted(gains)]
    return 1e6 * max(abs(high - low) for low, high in zip(parts, parts[1:]))


def interpolation_errors(measured, array, codes):
    """In-phase error in uV/V of the interpolated rail's supply gain at 10 kHz, by checked code."""
    return {code: 1e6 * dc_array.in_phase_error(array[code], measured[code], TRIM_HZ) for code in codes}


# CHOICE
def read_held(folder):
    try:
        return json.loads((folder / HELD_FILE).read_text())
    except (OSError, json.JSONDecodeError):
        return {}


def write_atomic(path, text):
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    partial.replace(path)


def choose_step(step):
    """Run inside the deck's ngspice between the tester's sweeps: pick one code by the product's
    rule from the model's gains at 10 kHz, and write the commands of the next sweep."""
    environment = settings()
    folder = environment["dir"]
    trim_blocks, _ = extract_trim(folder, "tester")
    held = read_held(folder)
    if step == "trim":
        held = {"trim": choose_quadrature(gains_at(trim_blocks, TRIM_HZ)).code}
        control = tester_dctrim_control(environment, held["trim"])
    else:
        if "trim" not in held:
            raise BenchError("the DC sweep ran before TRIM was chosen")
        measured = extract_dctrim(folder, "tester", trim_blocks, params.DC_ENDS)
        codes = dc_array.array(measured, trim_blocks[held["trim"]])
        held["dctrim"] = dc_array.choose(gains_at(codes, TRIM_HZ), REJECT_DB).code
        write_atomic(folder / CORNER_SCRIPT, script(corner_control(environment, held)))
        control = tester_checks_control(environment, held)
    write_atomic(folder / HELD_FILE, json.dumps(held))
    write_atomic(folder / SCRIPTS[step], script(control))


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
    for name in (HELD_FILE, *SCRIPTS.values(), CORNER_SCRIPT, *START_FILES.values(), NODESET_FILE):
        (folder / name).unlink(missing_ok=True)
    (folder / "lyntrim_cut.sp").write_text(cut_macro())

    # START VALUES
    (folder / "start.sp").write_text(deck(environment, "Lyntrim model: start values at both places",
                                          environment["nominal"], start_control(environment)))
    check_temperatures(run_ngspice(folder, "start.sp"), environment)
    starts = {place: read_start(folder / name) for place, name in START_FILES.items()}
    (folder / NODESET_FILE).write_text("\n".join(nodeset_cards(starts["tester"], starts["corner"])) + "\n")

    (folder / "model.sp").write_text(deck(environment, "Lyntrim model: loop blocks of both trim arrays",
                                          environment["nominal"], tester_control(environment), NODESET_FILE))
    log = run_ngspice(folder, "model.sp")

    # CHOICE
    held = read_held(folder)
    if set(held) != {"trim", "dctrim"}:
        raise BenchError(f"the deck stopped before both codes were chosen (held {held}); see model.log")
    tester_trim, tester_residual = extract_trim(folder, "tester")
    tester_measured = extract_dctrim(folder, "tester", tester_trim, measured_dc_codes("tester", held["dctrim"]))
    tester_dctrim = dc_array.array(tester_measured, tester_trim[held["trim"]])
    trim_choice = choose_quadrature(gains_at(tester_trim, TRIM_HZ))
    dctrim_choice = dc_array.choose(gains_at(tester_dctrim, TRIM_HZ), REJECT_DB)
    if (trim_choice.code, dctrim_choice.code) != (held["trim"], held["dctrim"]):
        raise BenchError(f"the deck held TRIM {held['trim']} and DCTRIM {held['dctrim']}, the rule gives "
                         f"{trim_choice.code} and {dctrim_choice.code}")

    # OPERATING POINTS
    check_temperatures(log, environment)
    points = read_operating_points(log)
    moved = max(check_settings(points, place) for place in PLACES)
    nodeset_moved = start_moved(points, starts)
    sensed = read_dc_points(log)
    dc = {"trim": {}, "dctrim": {}}
    corner_codes = measured_dc_codes("corner", held["dctrim"])
    for array, codes in (("trim", TRIM_CODES), ("dctrim", corner_codes)):
        for code in codes:
            if ("corner", array, code) not in sensed:
                raise BenchError(f"no DC point for corner {array} code {code}")
            dc[array][code] = sensed[("corner", array, code)]
    held_dc = dc["trim"][held["trim"]] if held["dctrim"] == MATCHED else dc["dctrim"][held["dctrim"]]
    sense_error = check_sensors(points["corner_open"], held_dc)

    # CORNER
    corner_trim, corner_residual = extract_trim(folder, "corner")
    corner_measured = extract_dctrim(folder, "corner", corner_trim, corner_codes)
    corner_dctrim = dc_array.array(corner_measured, corner_trim[held["trim"]])
    held_blocks = corner_trim[held["trim"]] if held["dctrim"] == MATCHED else corner_measured[held["dctrim"]]
    frequency, (closed_vout, _) = read_ac(folder / "closed.txt", 2)
    if not np.allclose(frequency, held_blocks.frequency, rtol=1e-9):
        raise BenchError("the closed-loop run has other frequencies than the held pair's cut runs")

    # AGREEMENT
    model_gain = supply_gain(held_blocks)
    index = held_blocks.at(FIGURE_HZ)
    low = held_blocks.at(1.0)
    error_db = decibels(model_gain[index]) - decibels(closed_vout[index])

    # FLOOR
    loop_main = held_blocks.loop_main[index]
    loop_aux = held_blocks.loop_aux[index]
    supplies = {"main": held_blocks.supply_main, "aux": held_blocks.supply_aux}

    # DC ARRAY
    tester_dc = gains_at(tester_dctrim, 1.0)
    corner_dc = gains_at(corner_dctrim, 1.0)
    errors = [interpolation_errors(measured, array, [code for code in measured if code not in params.DC_ENDS])
              for measured, array in ((tester_measured, tester_dctrim), (corner_measured, corner_dctrim))]
    worst_error = max(abs(value) for table in errors for value in table.values())
    tester_10k = gains_at(tester_dctrim, TRIM_HZ)
    measured_10k = gains_at({code: tester_measured[code] for code in CHECK_CODES}, TRIM_HZ)

    # OPERATING POINT
    # the loops hold X and FBA where the operating point puts them, offsets included
    vout_model, _ = output_voltages(held_blocks.network[low, :, 0:2].real, [held_dc["x"], held_dc["fba"]])

    # NOISE
    noise_frequency, closed_density = read_noise(folder, "noise_closed.txt")
    main_frequency, main_density = read_noise(folder, "noise_main.txt")
    aux_frequency, aux_density = read_noise(folder, "noise_aux.txt")
    if not (np.array_equal(noise_frequency, main_frequency) and np.array_equal(noise_frequency, aux_frequency)):
        raise BenchError("the noise runs have other frequencies")
    model_density, loops_density, network_density = output_noise(held_blocks.select(noise_frequency), main_density,
                                                                  aux_density, environment["temp"])

    params.save(folder / "model_params.json", {
        "conditions": {"corner": environment["corner"], "seed": environment["seed"], "temp": environment["temp"],
                       "vdd": environment["vdd"], "trim_temp": environment["trim_temp"],
                       "vdd_nominal": environment["nominal"]},
        "held": held,
        "blocks": {"tester": {"trim": tester_trim, "dctrim": tester_measured},
                   "corner": {"trim": corner_trim, "dctrim": corner_measured}},
        "dc": dc,
        "noise": {"frequency": noise_frequency, "main": main_density, "aux": aux_density, "closed": closed_density}})

    # Supply-gain match of the two loops at 100 kHz, the figure the trim sets
    every_code = [*corner_trim.values(), *corner_dctrim.values()]
    matches = [100 * abs(blocks.supply_aux[blocks.at(FIGURE_HZ)] - blocks.supply_main[blocks.at(FIGURE_HZ)])
               / abs(blocks.supply_main[blocks.at(FIGURE_HZ)]) for blocks in every_code]
    held_match = 100 * abs(supplies["aux"][index] - supplies["main"][index]) / abs(supplies["main"][index])
    trim_ripple_db = [decibels(gain) for gain in gains_at(tester_trim, TRIM_HZ).values()]

    print_figures({
        "psg_error_db": abs(error_db),
        "match_100k_pct": held_match,
        "match_best_100k_pct": min(matches),
        "psg_model_100k_db": decibels(model_gain[index]),
        "psg_transistor_100k_db": decibels(closed_vout[index]),
        "psg_first_order_100k_db": decibels(first_order_gain(held_blocks)[index]),
        "psg_model_dc_db": decibels(model_gain[low]),
        "psg_transistor_dc_db": decibels(closed_vout[low]),
        "trim_code": held["trim"],
        "dctrim_code": held["dctrim"],
        "rejected": int(dctrim_choice.rejected),
        "ripple_10k_db": dctrim_choice.gain_db,
        "code_spread_10k_db": max(trim_ripple_db) - min(trim_ripple_db),
        "loop_gain_100k_main": abs(loop_main),
        "loop_gain_100k_aux": abs(loop_aux),
        **{f"supply_{loop}_{point}_{unit}": (decibels if unit == "db" else degrees)(supplies[loop][at])
           for loop in ("main", "aux") for point, at in (("100k", index), ("dc", low)) for unit in ("db", "deg")},
        "floor_100k_db": decibels(FLOOR_FACTOR / abs(loop_aux) ** 2),
        "dc_step_trim_uv": largest_step(tester_dc),
        "dc_step_corner_uv": largest_step(corner_dc),
        "dc_span_trim_uv": 1e6 * (max(gain.real for gain in tester_dc.values())
                                  - min(gain.real for gain in tester_dc.values())),
        **{f"dc_in_phase_10k_code{code}_{kind}_uv": 1e6 * table[code].real
           for code in CHECK_CODES for kind, table in (("measured", measured_10k), ("interpolated", tester_10k))},
        "dc_interpolation_error_uv": worst_error,
        "vout_model_error_mv": 1e3 * abs(vout_model - held_dc["vout"]),
        "model_noise_uvrms": 1e6 * integrated(noise_frequency, model_density),
        "model_noise_network_uvrms": 1e6 * integrated(noise_frequency, network_density),
        "model_noise_loops_uvrms": 1e6 * integrated(noise_frequency, loops_density),
        "noise_uvrms": 1e6 * integrated(noise_frequency, closed_density),
        "op_moved_uv": 1e6 * moved,
        "nodeset_moved_uv": 1e6 * nodeset_moved,
        "sense_error_uv": 1e6 * sense_error,
        "network_residual": max(tester_residual, corner_residual),
    })


def command():
    parser = argparse.ArgumentParser(description="Lyntrim model bench")
    parser.add_argument("--after", choices=sorted(SCRIPTS), help="pick the code after this sweep (run by the deck)")
    args = parser.parse_args()
    if args.after is None:
        run_bench(main, "model")
    else:
        try:
            choose_step(args.after)
        except (BenchError, ModelError, ValueError, OSError) as error:
            # ngspice goes on to a script that is not there, and the bench reports this line
            print(f"error: model bench, choice after the {args.after} sweep: {error}", file=sys.stderr)
            sys.exit(1)


if __name__ == "__main__":
    command()
