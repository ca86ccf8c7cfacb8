import math
import os
import re
import statistics
import sys
from numbers import Integral
from pathlib import Path
from typing import NamedTuple

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from spice import (ROOT, BenchError, includes, logical_lines, print_figures, run_bench, run_ngspice,  # noqa: E402
                   spice_number, stimulus)
from trim import (DC_CODES, TRIM_CODES, choose_in_phase, choose_quadrature, read_wrdata,  # noqa: E402
                  search_in_phase, supply_gain, tester)

BENCH = Path(__file__).resolve()
MATCHED_DC = 16
UNITS = range(len(DC_CODES) - 1)
RIPPLE_V = tester.RIPPLE_V
TRIM_HZ = tester.FREQUENCY_HZ
FIGURE_HZ = 100e3
TWIN_AGREEMENT_DB = 0.01
REJECT_DB = tester.REJECT_DB
SEARCH_LOOPS = 6  # five bits, then code 0

# TRANSIENT
# Each code starts from its own operating point. Half a period settles and the next two are
# demodulated. Against a 1 us step and four settling periods, this moved the gain difference
# between codes by 4e-8 at most, far below the tester's noise of about 3e-6 in gain, in a
# quarter of the time. One transient through all codes, switched at pauses, took twice as long,
# because every switch of the decoder forces some thirty short steps.
SETTLE_PERIODS = 0.5
PERIODS = 2
MAX_STEP = 5e-6

# The settled periods of each code are repeated to the tester's length, and noise with the part's
# own output spectrum is added at the transient's own rate, so that reading it at the time points
# neither filters nor folds it. Half this rate must stay within the .noise sweep. One .noise at
# TRIM code 0 and the matched DC code serves both steps, since DC codes 0, 16 and 31 at TRIM
# codes 0, 9 and 15 moved the density at 10 kHz by 0.5 % at most at tt.
NOISE_RATE_HZ = 1 / MAX_STEP
NOISE_SWEEP = "dec 5 1 1meg"
SEED_INDEX = {"trim": 0, "dc": 1}

POINTS = {"dc": 0, "10k": 4, "100k": 5}
TAIL_ON_V = 0.05
TAIL_OFF_V = 0.01

# An unselected unit floats where its source and sink balance, near a rail or, in some samples,
# within a few millivolts of md. Each unit is therefore judged by its largest distance from md
# over the whole transient. Units switched in stayed within 0.2 mV of md in the samples tried,
# and floating ones strayed 150 mV or more, because they follow most of the supply's ripple.
UNIT_ON_V = 0.005
UNIT_OFF_V = 0.02
STATE_NAMES = [*(f"t{code}" for code in TRIM_CODES), *(f"u{unit}" for unit in UNITS)]

# OPERATING POINT
COLD_C = 0  # below this the corner's operating points skip their first Newton attempt
# Start values from 27 C and 1.80 V, on nodes that no code moves. Without them every operating
# point falls back to gmin stepping, about 800 iterations, and with them those at 27 C take 35 to
# 50. Start values on the selects, tails or units made ngspice step gmin at every code but the
# one they came from. A poor guess costs only time, because ngspice then steps gmin as before.
NODESET = {"vout": 1.4, "xdut.va": 1.4, "xdut.x": 0.8, "xdut.fba": 0.8, "xdut.gm": 0.873, "xdut.ga": 0.877,
           "xdut.nb": 0.689, "xdut.nc": 1.013, "xdut.pc": 1.082, "xdut.pb": 1.224, "xdut.nls": 0.699,
           "xdut.nl": 0.699, "xdut.xbias.nlg": 1.235, "xdut.xbias.pcs": 1.604}
MIRROR_NODESET = {"md": 0.686, "mc": 0.219, "ms": 0.22, "tail": 0.255, "dp": 1.229, "dn": 1.23, "sp": 1.595,
                  "sn": 1.569}  # in both amplifiers


def settings():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_VDD_NOMINAL", "SIGNOFF_TRIM_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"{netlist}: cannot read ({error.strerror})") from None
    return {"dir": Path(os.environ["SIGNOFF_DIR"]).resolve(), "header": os.environ["SIGNOFF_HEADER"],
            "netlist": netlist, "hierarchical": hierarchical_core(text),
            "vdd": spice_number(os.environ["SIGNOFF_VDD"]), "temp": spice_number(os.environ["SIGNOFF_TEMP"]),
            "nominal": spice_number(os.environ["SIGNOFF_VDD_NOMINAL"]),
            "trim_temp": spice_number(os.environ["SIGNOFF_TRIM_TEMP"]), "seed": seed_number()}


def seed_number():
    # The run without mismatch gets an empty seed, and the samples count from 1
    if "SIGNOFF_SEED" not in os.environ:
        raise BenchError("not set: SIGNOFF_SEED")
    text = os.environ["SIGNOFF_SEED"].strip()
    if text and not text.isdigit():
        raise BenchError(f"SIGNOFF_SEED {text!r} is not a whole number")
    return int(text or 0)


# PROBE NAMES
def hierarchical_core(text):
    """True when the netlist's core instantiates the ota subcircuit, False when the core is flat."""
    inside = found = False
    cores = 0
    for _, _, card in logical_lines(text):
        words = card.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "core"
            cores += inside
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            found |= bool(nodes) and nodes[-1] == "ota"
    if cores != 1:
        raise BenchError(f"the netlist holds {cores} .subckt core blocks, expected one")
    return found


def probe(hierarchical, instance, node):
    """A node inside one of the core's amplifiers, by the naming of the netlist in use."""
    return f"xdut.xcore.{instance}{'.' if hierarchical else '_'}{node}"


def state_probes(hierarchical):
    """Node names by label: the tails, the units and md."""
    return {name: probe(hierarchical, "xotaa", name) for name in (*STATE_NAMES, "md")}


# CODES
def bits(code, codes=TRIM_CODES):
    if isinstance(code, bool) or not isinstance(code, Integral) or code not in codes:
        raise ValueError(f"code {code!r} is not a whole number from 0 to {codes[-1]}")
    return [(code >> bit) & 1 for bit in range((len(codes) - 1).bit_length())]


def trim_levels(code, high):
    return {f"vtrim{bit}": high if on else 0 for bit, on in enumerate(bits(code))}


def dc_levels(code, high, supply):
    # vdctrim4 sits on vdd, so bit 4 is high at 0 V and low at minus the supply
    *lower, top = bits(code, DC_CODES)
    levels = {f"vdctrim{bit}": high if on else 0 for bit, on in enumerate(lower)}
    levels["vdctrim4"] = 0 if top else -supply
    return levels


def set_code(code, high):
    return [f"alter {source} dc = {level}" for source, level in trim_levels(code, high).items()]


def set_dc_code(code, high, supply):
    return [f"alter {source} dc = {level}" for source, level in dc_levels(code, high, supply).items()]


def load_dc_code():
    return [f"alter vdctrim{bit} dc = $&dclevel{bit}" for bit in range(len(bits(0, DC_CODES)))]


def load_trim_code():
    return [f"alter vtrim{bit} dc = $&trimlevel{bit}" for bit in range(len(bits(0)))]


# CHOICES HANDED TO NGSPICE
def write_choice(path, values):
    """One point of named values as an ASCII raw file, which ngspice's load reads back."""
    numbers = [repr(float(value)) for value in values.values()]
    lines = ["Title: trim choice", "Date: none", "Plotname: choice", "Flags: real",
             f"No. Variables: {len(numbers)}", "No. Points: 1", "Variables:",
             *(f"\t{index}\t{name}\tvoltage" for index, name in enumerate(values)),
             "Values:", f" 0\t{numbers[0]}", *(f"\t{number}" for number in numbers[1:])]
    Path(path).write_text("\n".join(lines) + "\n")


def read_choice(path):
    """The named values of a file that write_choice wrote."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error.strerror})") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start, values = lines.index("Variables:") + 1, lines.index("Values:") + 1
        names = [line.split()[1] for line in lines[start:start + count]]
        numbers = [float(line.split()[-1]) for line in lines[values:values + count]]
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path}: not a choice file") from None
    if len(names) != count or len(numbers) != count:
        raise BenchError(f"{path}: holds fewer values than it names")
    return dict(zip(names, numbers, strict=True))


def trim_choice_values(code, high):
    return {"code": code, **{f"trimlevel{bit}": level for bit, level in enumerate(trim_levels(code, high).values())}}


def next_record_values(code, high, supply):
    return {"searching": 1, "code": code,
            **{f"dclevel{bit}": level for bit, level in enumerate(dc_levels(code, high, supply).values())}}


def held_values(pair, high, supply):
    trim_code, dc_code = pair
    return {"code": trim_code, "dccode": dc_code,
            **{f"trimlevel{bit}": level for bit, level in enumerate(trim_levels(trim_code, high).values())},
            **{f"dclevel{bit}": level for bit, level in enumerate(dc_levels(dc_code, high, supply).values())}}


def shell_word(path):
    text = str(path)
    if re.search(r"[\s'\"]", text):
        raise BenchError(f"{text!r} holds a space or a quote, which ngspice's shell and load commands can't pass")
    return text


# DECK
def ac_points(label):
    # One sweep of a point a decade from 1 Hz gives the DC, 10 kHz and 100 kHz figures from a
    # single operating point. VA is printed for the auxiliary loop's own supply gain.
    lines = ["ac dec 1 1 100k"]
    for where, index in POINTS.items():
        lines += [f"let hz = real(frequency[{index}])", f"let gain_re = real(v(vout)[{index}])",
                  f"let gain_im = imag(v(vout)[{index}])", f"let gain_aux = mag(v(xdut.va)[{index}])",
                  f'echo "{label} {where} $&hz $&gain_re $&gain_im $&gain_aux"']
    return lines


def transient(step, code, record, probes):
    """A record of the tester's ripple from the code's own operating point, with each tail's
    operating point and each unit's largest distance from md."""
    report = " ".join(f"$&at_{label}" for label in STATE_NAMES)
    tails = [f"let at_t{code} = v({probes[f't{code}']})[0]" for code in TRIM_CODES]
    units = [f"let at_u{unit} = vecmax(abs(v({probes[f'u{unit}']}) - v({probes['md']})))" for unit in UNITS]
    return [f"tran {MAX_STEP:g} {(SETTLE_PERIODS + PERIODS) / TRIM_HZ:g} 0 {MAX_STEP:g}", *tails, *units,
            f'echo "state {step} {code} {report}"', f"wrdata {record} v(vdd) v(vout)", "destroy all"]


def trim_sweep(high, probes):
    lines = []
    for code in TRIM_CODES:
        lines += [*set_code(code, high), *transient("trim", code, f"trim{code}.txt", probes),
                  *ac_points(f"tester trim {code}"), "destroy all"]
    return lines


def dc_sweep(place, high, supply, skip=None):
    lines = []
    for code in DC_CODES:
        if code != skip:
            lines += [*set_dc_code(code, high, supply), *ac_points(f"{place} dc {code}"), "destroy all"]
    return lines


def search_loop(callback, next_raw, probes):
    """The DCTRIM step: the bench names the next code from the records so far, until it writes
    the held pair and stops the loop."""
    return [f"repeat {SEARCH_LOOPS}", f"{callback} dc", f"load {next_raw}",
            "if searching = 0", "destroy all", "break", "end",
            *load_dc_code(), 'set recordcode = "$&code"', "set recordfile = dc{$&code}.txt", "destroy all",
            *transient("dc", "$recordcode", "$recordfile", probes), "end"]


def output_noise():
    return [f"noise v(vout) vdd {NOISE_SWEEP}", "setplot noise1", "unset wr_vecnames",
            "wrdata noise.txt onoise_spectrum", "set wr_vecnames", "destroy all"]


def nodesets(hierarchical):
    values = {**NODESET, **{probe(hierarchical, instance, node): volts for instance in ("xotam", "xotaa")
                            for node, volts in MIRROR_NODESET.items()}}
    return [".nodeset " + " ".join(f"v({node})={volts:g}" for node, volts in values.items())]


def control_block(environment):
    nominal, vdd = environment["nominal"], environment["vdd"]
    folder = environment["dir"]
    callback = f"shell {shell_word(sys.executable)} {shell_word(BENCH)} --choose"
    trim_raw, next_raw = shell_word(folder / "trim_choice.raw"), shell_word(folder / "next.raw")
    held_raw = shell_word(folder / "held.raw")
    probes = state_probes(environment["hierarchical"])
    # The noise vectors must be saved by name too, or .noise refuses to run
    lines = [".control", "set num_threads=1", "set wr_vecnames",
             f"save v(vdd) v(vout) v(xdut.va) {' '.join(f'v({node})' for node in probes.values())} "
             "onoise_spectrum onoise_total",
             f"option temp = {environment['trim_temp']}"]

    # OUTPUT NOISE
    # on the sparse solver, since KLU breaks .noise. KLU took 40 % off every other operating point.
    lines += [*set_code(0, nominal), *set_dc_code(MATCHED_DC, nominal, nominal), "option sparse", *output_noise(),
              "option klu"]

    # TRIM STEP
    # sixteen TRIM codes at DCTRIM 16, then the tester's choice from their records. ngspice calls
    # the bench between the steps, as the tester's computer would, and loads the choice back, so
    # both steps and the corner see one netlist and one mismatch sample.
    lines += trim_sweep(nominal, probes)
    lines += [f"{callback} trim", f"load {trim_raw}", *load_trim_code(), 'echo "chosen trim $&code"', "destroy all"]

    # DC CODES AT 27 C AND 1.80 V
    # .ac alone at the chosen TRIM; code 16 is the TRIM step's own point
    lines += dc_sweep("tester", nominal, nominal, skip=MATCHED_DC)

    # DCTRIM STEP
    lines += [*search_loop(callback, next_raw, probes), f"load {held_raw}", 'echo "held $&code $&dccode"', "destroy all"]

    # CORNER CONDITIONS
    # the DCTRIM codes at the held TRIM and the TRIM codes at the held DCTRIM, same mismatch sample.
    # Where the corner's conditions are the tester's, its DCTRIM sweep is the tester's own.
    lines += [f"option temp = {environment['temp']}", f"alter vdd dc = {vdd}"]
    # At -40 C the start values from 27 C never converge, so every operating point fell back to
    # gmin stepping after a failed first attempt. Skipping that attempt halves each point's time.
    if environment["temp"] < COLD_C:
        lines.append("option noopiter")
    if not tester_conditions(environment):
        lines += [f"load {held_raw}", *load_trim_code(), "destroy all", *dc_sweep("corner", vdd, vdd)]
    lines += [f"load {held_raw}", *load_dc_code(), "destroy all"]
    for code in TRIM_CODES:
        lines += [*set_code(code, vdd), *ac_points(f"corner trim {code}"), "destroy all"]
    return lines + [".endc"]


def tester_conditions(environment):
    return environment["temp"] == environment["trim_temp"] and environment["vdd"] == environment["nominal"]


def deck(environment):
    nominal = environment["nominal"]
    return "\n".join([
        "Lyntrim trim: tester procedure at 27 C and 1.80 V, held pair at the corner",
        *includes(environment["header"], environment["netlist"], ROOT / "circuits" / "lyntrim.sp"),
        "",
        *stimulus(f"vdd vdd 0 dc {nominal} ac 1 sin({nominal} {RIPPLE_V} {TRIM_HZ})"),
        "rfrontend vout 0 700",
        "",
        *nodesets(environment["hierarchical"]),
        "",
        *control_block(environment),
        ".end",
        "",
    ])


# LOG
POINT_LINE = re.compile(r"(?m)^(tester|corner) (trim|dc) (\d+) (dc|10k|100k) (\S+) (\S+) (\S+) (\S+)\s*$")
STEP_CODES = {"trim": TRIM_CODES, "dc": DC_CODES}


def expected_points(corner_dc=True):
    keys = [("tester", "trim", code) for code in TRIM_CODES]
    keys += [("tester", "dc", code) for code in DC_CODES if code != MATCHED_DC]
    keys += [("corner", "trim", code) for code in TRIM_CODES]
    keys += [("corner", "dc", code) for code in DC_CODES if corner_dc]
    return [(*key, where) for key in keys for where in POINTS]


def read_points(log, corner_dc=True):
    """Complex supply gain of the rail and the magnitude of VA's at each AC point."""
    points = {}
    for place, step, code, where, hz, real, imaginary, aux in POINT_LINE.findall(log):
        key = (place, step, int(code), where)
        expected_hz = {"dc": 1, "10k": TRIM_HZ, "100k": FIGURE_HZ}[where]
        try:
            values = (float(hz), float(real), float(imaginary), float(aux))
        except ValueError:
            raise BenchError(f"AC point {key} is not a number") from None
        if not math.isclose(values[0], expected_hz, rel_tol=1e-6):
            raise BenchError(f"{place} {step} code {code}: the {where} point sits at {hz} Hz")
        if key in points:
            raise BenchError(f"AC point {key} printed twice")
        points[key] = (complex(values[1], values[2]), values[3])
    expected = expected_points(corner_dc)
    missing = [key for key in expected if key not in points]
    if missing:
        raise BenchError(f"{len(missing)} AC points missing from the log, first {missing[0]}")
    extra = [key for key in points if key not in expected]
    if extra:
        raise BenchError(f"AC point {extra[0]} is not one the deck asks for")
    for key, (gain, aux) in points.items():
        finite = all(math.isfinite(value) for value in (gain.real, gain.imag, aux))
        if not finite or gain == 0 or aux <= 0:
            raise BenchError(f"AC point {key} is not a finite, non-zero gain: {gain}, {aux}")
    return points


def read_states(log):
    """Node voltages of each transient's operating point, in the order the log prints them."""
    rows = {}
    for step, code, values in re.findall(r"(?m)^state (trim|dc) (\d+) (.+?)\s*$", log):
        key = (step, int(code))
        if key[1] not in STEP_CODES[step]:
            raise BenchError(f"{step} code {code} is not a code")
        if key in rows:
            raise BenchError(f"{step} code {code} was recorded twice")
        fields = values.split()
        if len(fields) != len(STATE_NAMES):
            raise BenchError(f"{step} code {code}: {len(fields)} node voltages, expected {len(STATE_NAMES)}")
        try:
            rows[key] = dict(zip(STATE_NAMES, (float(field) for field in fields), strict=True))
        except ValueError:
            raise BenchError(f"{step} code {code}: node voltages are not numbers: {values}") from None
    return rows


def read_choices(log):
    """The TRIM code and the held pair that ngspice loaded from the choices."""
    trim = re.findall(r"(?m)^chosen trim (\S+)\s*$", log)
    held = re.findall(r"(?m)^held (\S+) (\S+)\s*$", log)
    if len(trim) != 1 or len(held) != 1:
        raise BenchError("the log does not show the chosen TRIM and the held pair once each")
    try:
        values = [float(text) for text in (trim[0], *held[0])]
    except ValueError:
        raise BenchError(f"garbled choice in the log: {trim[0]!r}, {held[0]!r}") from None
    codes = (TRIM_CODES, TRIM_CODES, DC_CODES)
    if any(value != int(value) or int(value) not in allowed for value, allowed in zip(values, codes, strict=True)):
        raise BenchError(f"choice in the log is not a code: {values}")
    return int(values[0]), (int(values[1]), int(values[2]))


# PER-CODE CHECK
# A wrong select is a fault of the design, like any other, so it is counted as a figure of its
# own and the run goes on to measure the rest.
def select_problem(volts, tail, dc_code, label):
    """What is wrong with a row that should show tail `tail` alone switched on, and DC units 0 to
    dc_code - 1 switched in while the others are out; None when nothing is."""
    others = max(volts[f"t{code}"] for code in TRIM_CODES if code != tail)
    if volts[f"t{tail}"] < TAIL_ON_V or others > TAIL_OFF_V:
        return (f"{label} does not switch on tail {tail} alone "
                f"(tail {tail} at {volts[f't{tail}']:.3f} V, others up to {others:.3f} V)")
    for unit in UNITS:
        away = volts[f"u{unit}"]
        if away > UNIT_ON_V if unit < dc_code else away < UNIT_OFF_V:
            return (f"{label} does not switch in DC units 0 to {dc_code - 1} alone "
                    f"(unit {unit} strays up to {1e3 * away:.1f} mV from md)")
    return None


def select_problems(states, trim_code):
    """Every TRIM code at DCTRIM 16, and every DC code recorded at the chosen TRIM."""
    rows = []
    for code in TRIM_CODES:
        if ("trim", code) not in states:
            raise BenchError(f"no node voltages for trim code {code}")
        rows.append((states[("trim", code)], code, MATCHED_DC, f"code {code}"))
    rows += [(states[key], trim_code, key[1], f"DC code {key[1]}") for key in states if key[0] == "dc"]
    return [problem for problem in (select_problem(*row) for row in rows) if problem]


# TESTER RECORDS
class Record(NamedTuple):
    noiseless: complex
    ripple_db: float
    gain: complex
    repeat_error_db: float


class MissingRecord(Exception):
    def __init__(self, code):
        super().__init__(f"DC code {code} has no record yet")
        self.code = code


def read_spectrum(path):
    frequency, (density,) = read_wrdata(path, (0,))
    if len(Path(path).read_text().split("\n", 1)[0].split()) != 2:
        raise BenchError(f"{path}: holds more than the frequency and the output noise density")
    if (density <= 0).any():
        raise BenchError(f"{path}: output noise density is not positive everywhere")
    return list(zip(frequency, density))


def code_record(path, periods, seed, spectrum):
    """A code's gain from its settled periods, and as the tester reads it from a record of
    `periods` with the part's own seeded noise."""
    time, (supply, output) = read_wrdata(path, (0, 1))
    noiseless, ripple_db = supply_gain(time, supply, output, TRIM_HZ, periods=PERIODS)
    tester_time, (tester_supply, tester_output) = tester.repeat_record(time, (supply, output), TRIM_HZ, PERIODS,
                                                                       periods)
    repeated = supply_gain(tester_time, tester_supply, tester_output, TRIM_HZ)[0]
    noise = tester.noise_record(spectrum, seed, NOISE_RATE_HZ, times=tester_time)
    gain = supply_gain(tester_time, tester_supply, tester_output + noise, TRIM_HZ)[0]
    return Record(noiseless, ripple_db, gain, gap_db(repeated, noiseless))


def trim_record(folder, seed, spectrum, code):
    return code_record(folder / f"trim{code}.txt", tester.PERIODS, [seed, SEED_INDEX["trim"], code], spectrum)


def dc_search(folder, seed, spectrum, matched):
    """The DCTRIM search on the records written so far. The matched code is the TRIM step's own
    record at the chosen TRIM. A code that the search asks for and ngspice has not recorded
    raises MissingRecord."""
    records = {MATCHED_DC: matched}

    def gain(code):
        if code not in records:
            path = folder / f"dc{code}.txt"
            if not path.exists():
                raise MissingRecord(code)
            records[code] = code_record(path, tester.DC_PERIODS, [seed, SEED_INDEX["dc"], code], spectrum)
        return records[code].gain

    return search_in_phase(gain, REJECT_DB), records


def procedure(folder, seed):
    """The tester's two steps: TRIM at DCTRIM 16, then the DCTRIM search at that TRIM."""
    spectrum = read_spectrum(folder / "noise.txt")
    trim_step = {code: trim_record(folder, seed, spectrum, code) for code in TRIM_CODES}
    trim_choice = choose_quadrature({code: record.gain for code, record in trim_step.items()})
    try:
        search, dc_records = dc_search(folder, seed, spectrum, trim_step[trim_choice.code])
    except MissingRecord as missing:
        raise BenchError(f"the DCTRIM search asks for code {missing.code}, which ngspice did not record") from None
    return trim_step, trim_choice, search, dc_records, spectrum


def gap_db(gain, reference):
    """Distance between two complex gains in dB of the reference, or of one DC step when the
    reference is smaller. Near a null of the in-phase part a ratio means nothing."""
    scale = max(abs(reference), tester.DC_STEP_GAIN)
    return decibels(1 + abs(gain - reference) / scale)


def tran_ac_gap_steps(transient, ac, step):
    """Largest difference of the in-phase gain at 10 kHz between a code's transient and its .ac
    point, over the codes that have both, in DC steps."""
    if not transient or any(key not in ac for key in transient):
        raise BenchError("a transient has no .ac point to compare with")
    return max(abs(transient[key].real - ac[key].real) for key in transient) / step


# DC ARRAY
def dc_table(gains):
    """The in-phase gains of the 32 DCTRIM codes, in code order."""
    table = dict(gains)
    if len(table) != len(DC_CODES) or any(isinstance(code, bool) or not isinstance(code, Integral)
                                          or code not in DC_CODES for code in table):
        raise ValueError(f"in-phase gains must hold exactly codes 0 to 31, not {sorted(table, key=str)}")
    values = []
    for code in DC_CODES:
        gain = table[code]
        if isinstance(gain, bool) or not isinstance(gain, (int, float)) or not math.isfinite(gain):
            raise ValueError(f"DC code {code}: in-phase gain {gain!r} is not a finite number")
        values.append(float(gain))
    return values


def neighbour_steps(values):
    return [high - low for low, high in zip(values, values[1:])]


def dc_steps(gains):
    """Largest difference between neighbouring codes in code order, and the lowest and highest
    gain relative to the matched code's."""
    values = dc_table(gains)
    largest = max(abs(step) for step in neighbour_steps(values))
    return largest, min(values) - values[MATCHED_DC], max(values) - values[MATCHED_DC]


def reversed_steps(gains):
    """Neighbouring steps, in code order, whose sign is against the array's direction from code 0
    to code 31."""
    values = dc_table(gains)
    direction = values[-1] - values[0]
    if direction == 0:
        raise ValueError("codes 0 and 31 read the same gain, so the array has no direction")
    return sum(step * direction < 0 for step in neighbour_steps(values))


def median_step(gains):
    """One DC step: the median of the differences between neighbouring codes."""
    step = abs(statistics.median(neighbour_steps(dc_table(gains))))
    if step == 0:
        raise ValueError("the median step between neighbouring DC codes is zero")
    return step


def decibels(value):
    return 20 * math.log10(value)


# CHOICE INSIDE THE RUN
def choose(step):
    """Called by ngspice between the steps: writes the choice or the next code that the run loads."""
    environment = settings()
    folder, seed, nominal = environment["dir"], environment["seed"], environment["nominal"]
    if step == "trim":
        (folder / "trim_choice.raw").unlink(missing_ok=True)
        spectrum = read_spectrum(folder / "noise.txt")
        gains = {code: trim_record(folder, seed, spectrum, code).gain for code in TRIM_CODES}
        write_choice(folder / "trim_choice.raw", trim_choice_values(choose_quadrature(gains).code, nominal))
    elif step == "dc":
        # removed first, so that a failed call leaves ngspice nothing to load
        (folder / "next.raw").unlink(missing_ok=True)
        code = read_choice(folder / "trim_choice.raw")["code"]
        if code != int(code) or int(code) not in TRIM_CODES:
            raise BenchError(f"the TRIM choice {code} is not a code")
        spectrum = read_spectrum(folder / "noise.txt")
        try:
            search, _ = dc_search(folder, seed, spectrum, trim_record(folder, seed, spectrum, int(code)))
        except MissingRecord as missing:
            write_choice(folder / "next.raw", next_record_values(missing.code, nominal, nominal))
            return
        held = (int(code), search.choice.code)
        write_choice(folder / "held.raw", held_values(held, environment["vdd"], environment["vdd"]))
        write_choice(folder / "next.raw", {"searching": 0})
    else:
        raise BenchError(f"no tester step {step!r}")


def main():
    environment = settings()
    folder = environment["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("trim_choice.raw", "next.raw", "held.raw", *(f"dc{code}.txt" for code in DC_CODES)):
        (folder / name).unlink(missing_ok=True)
    (folder / "trim.sp").write_text(deck(environment))
    log = run_ngspice(folder, "trim.sp")

    # KLU breaks .noise, which must be the run's first analysis and on the sparse solver
    solvers = re.findall(r"(?m)^Using (\S+)", log)
    if solvers[:1] != ["SPARSE"]:
        raise BenchError(f"the .noise ran on {solvers[:1] or 'no solver ngspice named'}, not on SPARSE")
    same = tester_conditions(environment)
    points = read_points(log, corner_dc=not same)
    states = read_states(log)
    loaded_trim, loaded_pair = read_choices(log)

    # TESTER PROCEDURE
    # repeated here from the same records and seeds, so the codes ngspice loaded and recorded
    # must be these
    trim_step, trim_choice, search, dc_records, spectrum = procedure(folder, environment["seed"])
    held = (trim_choice.code, search.choice.code)
    if loaded_trim != trim_choice.code or loaded_pair != held:
        raise BenchError(f"ngspice loaded TRIM {loaded_trim} and the pair {loaded_pair}, the procedure "
                         f"chose TRIM {trim_choice.code} and the pair {held}")
    recorded = [code for step, code in states if step == "dc"]
    if recorded != [code for code in search.recorded if code != MATCHED_DC]:
        raise BenchError(f"ngspice recorded DC codes {recorded}, the search asked for {list(search.recorded)}")
    problems = select_problems(states, trim_choice.code)
    for problem in problems:
        print(f"trim bench: {problem}", file=sys.stderr)

    # PAIRS
    # (TRIM, DCTRIM) pairs at 27 C and 1.80 V, and at the corner
    tester_keys = {(code, MATCHED_DC): ("tester", "trim", code) for code in TRIM_CODES}
    tester_keys.update({(held[0], code): ("tester", "dc", code) for code in DC_CODES if code != MATCHED_DC})
    corner_keys = {(held[0], code): tester_keys[(held[0], code)] if same else ("corner", "dc", code)
                   for code in DC_CODES}
    corner_keys.update({(code, held[1]): ("corner", "trim", code) for code in TRIM_CODES})
    swept = tester_keys[held] if same else ("corner", "dc", held[1])
    twin = [gap_db(points[(*swept, where)][0], points[("corner", "trim", held[0], where)][0]) for where in POINTS]
    if max(twin) > TWIN_AGREEMENT_DB:
        raise BenchError(f"the held pair {held} reads up to {max(twin):.3f} dB apart in the two corner sweeps")

    def level(keys, pair, where):
        return points[(*keys[pair], where)][0]

    tester_100k = {pair: decibels(abs(level(tester_keys, pair, "100k"))) for pair in tester_keys}
    corner_100k = {pair: decibels(abs(level(corner_keys, pair, "100k"))) for pair in corner_keys}
    corner_trim_100k = [corner_100k[(code, held[1])] for code in TRIM_CODES]
    noiseless_code = choose_quadrature({code: record.noiseless for code, record in trim_step.items()}).code
    density = tester.noise_density(spectrum, TRIM_HZ)

    # DC ARRAY
    # in-phase gains of the 32 codes at the held TRIM, at DC for the array's own figures and at
    # 10 kHz, where the tester reads it, for the size of one step
    tester_dc = {code: level(tester_keys, (held[0], code), "dc").real for code in DC_CODES}
    corner_dc = {code: level(corner_keys, (held[0], code), "dc").real for code in DC_CODES}
    tester_10k = {code: level(tester_keys, (held[0], code), "10k") for code in DC_CODES}
    step_10k = median_step({code: gain.real for code, gain in tester_10k.items()})
    step_max, range_low, range_high = dc_steps(tester_dc)
    step_max_corner, range_low_corner, range_high_corner = dc_steps(corner_dc)
    best_dc = choose_in_phase(tester_10k, REJECT_DB).code

    # TRANSIENT AGAINST .AC
    transient = {("trim", code): record.noiseless for code, record in trim_step.items()}
    transient.update({("dc", code): record.noiseless for code, record in dc_records.items() if code != MATCHED_DC})
    ac = {("trim", code): level(tester_keys, (code, MATCHED_DC), "10k") for code in TRIM_CODES}
    ac.update({("dc", code): tester_10k[code] for code in DC_CODES})
    repeat_error = max(record.repeat_error_db for record in (*trim_step.values(), *dc_records.values()))

    # FIGURES
    figures = {
        "code": held[0],
        "dc_code": held[1],
        "rejected": int(search.choice.rejected),
        "ripple_10k_db": search.choice.gain_db,
        "dc_records": len(search.recorded),
        "select_errors": len(problems),
        # operating points that fell back to gmin stepping, which sets the run's time
        "gmin_stepped_ops": len(re.findall(r"(?m)^Note: Starting dynamic gmin stepping", log)),
        "tran_ac_gap_steps": tran_ac_gap_steps(transient, ac, step_10k),
        "repeat_error_db": repeat_error,
        # The TRIM choice against the best TRIM code, both at DCTRIM 16 where the tester chose it
        "choice_loss_db": tester_100k[(held[0], MATCHED_DC)] - min(tester_100k[(code, MATCHED_DC)]
                                                                   for code in TRIM_CODES),
        # The held pair against the best of every pair measured, at 27 C and 1.80 V and at the corner.
        # DCTRIM nulls the in-phase part at 10 kHz, while at 100 kHz the floor adds an in-phase part
        # that another DC code can cancel, so this loss can be large.
        "pair_loss_db": tester_100k[held] - min(tester_100k.values()),
        "choice_loss_corner_db": corner_100k[held] - min(corner_100k.values()),
        "code_spread_100k_db": max(corner_trim_100k) - min(corner_trim_100k),
        "trim_gain_10k_db": trim_step[0].ripple_db - dc_records[held[1]].ripple_db,
        "psg_100k_db": corner_100k[held],
        "psg_dc_db": decibels(abs(level(corner_keys, held, "dc"))),
        "psg_dc_inphase_uvv": 1e6 * level(corner_keys, held, "dc").real,
        "psg_100k_tester_db": tester_100k[held],
        "psg_dc_inphase_tester_uvv": 1e6 * level(tester_keys, held, "dc").real,
        # VA carries the sum of both loops' supply errors, so one loop has half of it
        "loop_psg_dc_db": decibels(points[(*tester_keys[held], "dc")][1] / 2),
        "loop_psg_100k_db": decibels(points[(*tester_keys[held], "100k")][1] / 2),
        "code_spread_10k_db": max(record.ripple_db for record in trim_step.values())
        - min(record.ripple_db for record in trim_step.values()),
        "code_noiseless": noiseless_code,
        "dc_code_best": best_dc,
        # the held code's in-phase part at 10 kHz above the least of the 32, by .ac
        "dc_choice_loss_steps": (abs(tester_10k[held[1]].real) - abs(tester_10k[best_dc].real)) / step_10k,
        "dc_step_10k_uvv": 1e6 * step_10k,
        "dc_step_max_uvv": 1e6 * step_max,
        "dc_range_low_uvv": 1e6 * range_low,
        "dc_range_high_uvv": 1e6 * range_high,
        "dc_reversed_steps": reversed_steps(tester_dc),
        "dc_step_max_corner_uvv": 1e6 * step_max_corner,
        "dc_range_low_corner_uvv": 1e6 * range_low_corner,
        "dc_range_high_corner_uvv": 1e6 * range_high_corner,
        "dc_reversed_steps_corner": reversed_steps(corner_dc),
        "noise_10k_nv": 1e9 * density,
        "record_periods": tester.PERIODS,
        "demodulated_noise_uv": 1e6 * tester.demodulated_noise(density, tester.PERIODS, TRIM_HZ),
        "dc_record_periods": tester.DC_PERIODS,
        "dc_demodulated_noise_uv": 1e6 * tester.demodulated_noise(density, tester.DC_PERIODS, TRIM_HZ),
        "dc_periods_needed": tester.record_periods(density, RIPPLE_V, difference_v=RIPPLE_V * step_10k),
        # 100 kHz figure of the noisy TRIM choice above the noiseless one's, both at DCTRIM 16
        "noise_loss_db": tester_100k[(held[0], MATCHED_DC)] - tester_100k[(noiseless_code, MATCHED_DC)],
    }
    print_figures(figures)


def choose_in_run(step):
    # ngspice goes on after a failed shell command, so the failure is printed as an ngspice error
    try:
        choose(step)
    except (BenchError, ValueError, OSError) as error:
        print(f"error: trim choice, {step} step: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    if sys.argv[1:2] == ["--choose"] and len(sys.argv) == 3:
        choose_in_run(sys.argv[2])
    else:
        run_bench(main, "trim")
