import math
import os
import re
import sys
from numbers import Integral
from pathlib import Path
from typing import NamedTuple

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from spice import (ROOT, BenchError, includes, logical_lines, print_figures, run_bench, run_ngspice,  # noqa: E402
                   spice_number, stimulus)
from trim import choose_in_phase, choose_quadrature, read_wrdata, supply_gain, tester  # noqa: E402

BENCH = Path(__file__).resolve()
CODES = range(16)
MATCHED_DC = 8
RIPPLE_V = tester.RIPPLE_V
TRIM_HZ = tester.FREQUENCY_HZ
FIGURE_HZ = 100e3
AGREEMENT_DB = 1.0
REPEAT_AGREEMENT_DB = 0.1
TWIN_AGREEMENT_DB = 0.01
REJECT_DB = tester.REJECT_DB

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
# each step's first code serves all sixteen, since the codes moved the density at 10 kHz by 1.3 %
# at most, and a .noise for every code cost a fifth of the run.
NOISE_RATE_HZ = 1 / MAX_STEP
NOISE_SWEEP = "dec 5 1 1meg"

# tester periods and seed index of each step
STEPS = {"trim": (tester.PERIODS, 0), "dc": (tester.DC_PERIODS, 1)}

POINTS = {"dc": 0, "10k": 4, "100k": 5}
TAIL_ON_V = 0.05
TAIL_OFF_V = 0.01
CASCODE_ON_V = 0.1  # selected DC candidate's drain from md
CASCODE_OFF_V = 0.1  # unselected candidates' drains below sn
STATE_NAMES = [*(f"t{code}" for code in CODES), *(f"dc{code}" for code in CODES), "md", "sn"]

# OPERATING POINT
# Start values from 27 C and 1.80 V. Without them every operating point falls back to gmin
# stepping, about 800 iterations or 2.5 s with the decoder's cells, and with them most take 35
# to 75. A poor guess costs only time, because ngspice then steps gmin as before.
NODESET = {"vout": 1.4, "xdut.va": 1.4, "xdut.x": 0.8, "xdut.fba": 0.8, "xdut.gm": 0.873, "xdut.ga": 0.877,
           "xdut.nb": 0.689, "xdut.nc": 1.01, "xdut.pc": 0.91, "xdut.nl": 0.695}
MIRROR_NODESET = {"md": 0.686, "mc": 0.218, "ms": 0.22, "tail": 0.255}  # in both amplifiers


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
    return {name: probe(hierarchical, "xotaa", name) for name in STATE_NAMES}


# CODES
def bits(code):
    if isinstance(code, bool) or not isinstance(code, Integral) or code not in CODES:
        raise ValueError(f"code {code!r} is not a whole number from 0 to 15")
    return [(code >> bit) & 1 for bit in range(4)]


def trim_levels(code, high):
    return {f"vtrim{bit}": high if on else 0 for bit, on in enumerate(bits(code))}


def dc_levels(code, high, supply):
    # vdctrim3 sits on vdd, so bit 3 is high at 0 V and low at minus the supply
    levels = {f"vdctrim{bit}": high if on else 0 for bit, on in enumerate(bits(code)[:3])}
    levels["vdctrim3"] = 0 if bits(code)[3] else -supply
    return levels


def set_code(code, high):
    return [f"alter {source} dc = {level}" for source, level in trim_levels(code, high).items()]


def set_dc_code(code, high, supply):
    return [f"alter {source} dc = {level}" for source, level in dc_levels(code, high, supply).items()]


def trim_sources():
    return {code: ("trim", code) for code in CODES}


def dc_sources(trim_code):
    """The transient behind each DCTRIM code. Code 8 at the chosen TRIM is the TRIM step's own record."""
    bits(trim_code)
    return {code: ("trim", trim_code) if code == MATCHED_DC else ("dc", code) for code in CODES}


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


def step_codes(step):
    return [code for code in CODES if step == "trim" or code != MATCHED_DC]


def step_point(step, settings, probes):
    """Output noise at the step's first code, then a transient and an AC sweep of every code, each
    from its own operating point. settings(code) gives the lines that set a code."""
    codes = step_codes(step)
    report = " ".join(f"$&at_{label}" for label in probes)
    lines = [*settings(codes[0]), *output_noise(step)]
    for code in codes:
        lines += [*settings(code), f"tran {MAX_STEP:g} {(SETTLE_PERIODS + PERIODS) / TRIM_HZ:g} 0 {MAX_STEP:g}",
                  *(f"let at_{label} = v({node})[0]" for label, node in probes.items()),
                  f'echo "state {step} {code} {report}"', f"wrdata {step}{code}.txt v(vdd) v(vout)", "destroy all",
                  *ac_points(f"tester {step} {code}"), "destroy all"]
    return lines


def output_noise(step):
    return [f"noise v(vout) vdd {NOISE_SWEEP}", "setplot noise1", "unset wr_vecnames",
            f"wrdata noise_{step}.txt onoise_spectrum", "set wr_vecnames", "destroy all"]


def nodesets(hierarchical):
    values = {**NODESET, **{probe(hierarchical, instance, node): volts for instance in ("xotam", "xotaa")
                            for node, volts in MIRROR_NODESET.items()}}
    return [".nodeset " + " ".join(f"v({node})={volts:g}" for node, volts in values.items())]


def control_block(environment):
    nominal, vdd = environment["nominal"], environment["vdd"]
    folder = environment["dir"]
    callback = f"shell {shell_word(sys.executable)} {shell_word(BENCH)} --choose"
    trim_raw, held_raw = shell_word(folder / "trim_choice.raw"), shell_word(folder / "held.raw")
    probes = state_probes(environment["hierarchical"])
    # The noise vectors must be saved by name too, or .noise refuses to run
    lines = [".control", "set num_threads=1", "set wr_vecnames",
             f"save v(vdd) v(vout) v(xdut.va) {' '.join(f'v({node})' for node in probes.values())} "
             "onoise_spectrum onoise_total",
             f"option temp = {environment['trim_temp']}"]

    # TRIM STEP
    # sixteen TRIM codes at DCTRIM 8, then the tester's choice from their records
    lines += [*set_dc_code(MATCHED_DC, nominal, nominal),
              *step_point("trim", lambda code: set_code(code, nominal), probes)]
    # ngspice calls the bench between the steps, as the tester's computer would, and loads the
    # choice back, so both steps and the corner see one netlist and one mismatch sample
    lines += [f"{callback} trim", f"load {trim_raw}", *(f"alter vtrim{bit} dc = $&trimlevel{bit}" for bit in range(4)),
              'echo "chosen trim $&code"', "destroy all"]

    # DCTRIM STEP
    # the other fifteen DCTRIM codes at the chosen TRIM, then the held pair
    lines += step_point("dc", lambda code: set_dc_code(code, nominal, nominal), probes)
    lines += [f"{callback} dc", f"load {held_raw}", 'echo "held $&code $&dccode"', "destroy all"]

    # CORNER CONDITIONS
    # the DCTRIM codes at the held TRIM and the TRIM codes at the held DCTRIM, same mismatch sample
    lines += [f"option temp = {environment['temp']}", f"alter vdd dc = {vdd}",
              f"load {held_raw}", *(f"alter vtrim{bit} dc = $&trimlevel{bit}" for bit in range(4)), "destroy all"]
    for code in CODES:
        lines += [*set_dc_code(code, vdd, vdd), *ac_points(f"corner dc {code}"), "destroy all"]
    lines += [f"load {held_raw}", *(f"alter vdctrim{bit} dc = $&dclevel{bit}" for bit in range(4)), "destroy all"]
    for code in CODES:
        lines += [*set_code(code, vdd), *ac_points(f"corner trim {code}"), "destroy all"]
    return lines + [".endc"]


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


def expected_points():
    keys = [("tester", "trim", code) for code in CODES]
    keys += [("tester", "dc", code) for code in CODES if code != MATCHED_DC]
    keys += [("corner", step, code) for step in ("trim", "dc") for code in CODES]
    return [(*key, where) for key in keys for where in POINTS]


def read_points(log):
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
    missing = [key for key in expected_points() if key not in points]
    if missing:
        raise BenchError(f"{len(missing)} AC points missing from the log, first {missing[0]}")
    for key, (gain, aux) in points.items():
        finite = all(math.isfinite(value) for value in (gain.real, gain.imag, aux))
        if not finite or gain == 0 or aux <= 0:
            raise BenchError(f"AC point {key} is not a finite, non-zero gain: {gain}, {aux}")
    return points


def read_states(log):
    rows = {}
    for step, code, values in re.findall(r"(?m)^state (trim|dc) (\d+) (.+?)\s*$", log):
        fields = values.split()
        if len(fields) != len(STATE_NAMES):
            raise BenchError(f"{step} code {code}: {len(fields)} node voltages, expected {len(STATE_NAMES)}")
        try:
            rows[(step, int(code))] = dict(zip(STATE_NAMES, (float(field) for field in fields), strict=True))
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
    if any(value != int(value) or int(value) not in CODES for value in values):
        raise BenchError(f"choice in the log is not a code: {values}")
    return int(values[0]), (int(values[1]), int(values[2]))


# PER-CODE CHECK
def check_state(volts, tail, candidate, label):
    """The row must show tail `tail` alone switched on and DC candidate `candidate` alone switched in."""
    others = max(volts[f"t{code}"] for code in CODES if code != tail)
    if volts[f"t{tail}"] < TAIL_ON_V or others > TAIL_OFF_V:
        raise BenchError(f"{label} does not switch on tail {tail} alone "
                         f"(tail {tail} at {volts[f't{tail}']:.3f} V, others up to {others:.3f} V)")
    selected = volts[f"dc{candidate}"]
    lowest = min(volts[f"dc{code}"] for code in CODES if code != candidate)
    if abs(selected - volts["md"]) > CASCODE_ON_V or volts["sn"] - lowest > CASCODE_OFF_V:
        raise BenchError(f"{label} does not switch in DC candidate {candidate} alone (dc{candidate} at "
                         f"{selected:.3f} V, md at {volts['md']:.3f} V, others down to {lowest:.3f} V, "
                         f"sn at {volts['sn']:.3f} V)")


def check_states(states, trim_code):
    for step, sources in (("trim", trim_sources()), ("dc", dc_sources(trim_code))):
        for code, source in sources.items():
            if source != (step, code):
                continue
            if source not in states:
                raise BenchError(f"no node voltages for {step} code {code}")
            tail, candidate = (code, MATCHED_DC) if step == "trim" else (trim_code, code)
            check_state(states[source], tail, candidate, f"{'DC ' if step == 'dc' else ''}code {code}")


# TESTER STEPS
class Step(NamedTuple):
    noiseless: dict
    ripple_db: dict
    gains: dict
    spectrum: list
    repeat_error_db: float


def read_spectrum(path):
    frequency, (density,) = read_wrdata(path, (0,))
    if len(Path(path).read_text().split("\n", 1)[0].split()) != 2:
        raise BenchError(f"{path}: holds more than the frequency and the output noise density")
    if (density <= 0).any():
        raise BenchError(f"{path}: output noise density is not positive everywhere")
    return list(zip(frequency, density))


def tester_step(folder, step, sources, seed):
    """Each code's gain from its settled periods, and as the tester reads it from a record of the
    step's length with the part's own seeded noise."""
    periods, index = STEPS[step]
    spectrum = read_spectrum(folder / f"noise_{step}.txt")
    noiseless, ripple_db, gains = {}, {}, {}
    worst_repeat = 0.0
    for code in CODES:
        name = "".join(map(str, sources[code]))
        time, (supply, output) = read_wrdata(folder / f"{name}.txt", (0, 1))
        noiseless[code], ripple_db[code] = supply_gain(time, supply, output, TRIM_HZ, periods=PERIODS)
        tester_time, (tester_supply, tester_output) = tester.repeat_record(
            time, (supply, output), TRIM_HZ, PERIODS, periods)
        repeated = supply_gain(tester_time, tester_supply, tester_output, TRIM_HZ)[0]
        error = gap_db(repeated, noiseless[code])
        worst_repeat = max(worst_repeat, error)
        if error > REPEAT_AGREEMENT_DB:
            raise BenchError(f"{step} code {code}: the repeated record reads {repeated:.4e}, "
                             f"its settled periods {noiseless[code]:.4e}")
        noise = tester.noise_record(spectrum, [seed, index, code], NOISE_RATE_HZ, times=tester_time)
        gains[code] = supply_gain(tester_time, tester_supply, tester_output + noise, TRIM_HZ)[0]
    return Step(noiseless, ripple_db, gains, spectrum, worst_repeat)


def procedure(folder, seed):
    """The tester's two steps: TRIM at DCTRIM 8, then DCTRIM at that TRIM. One pass, no iteration."""
    trim_step = tester_step(folder, "trim", trim_sources(), seed)
    trim_choice = choose_quadrature(trim_step.gains)
    dc_step = tester_step(folder, "dc", dc_sources(trim_choice.code), seed)
    dc_choice = choose_in_phase(dc_step.gains, REJECT_DB)
    return trim_step, trim_choice, dc_step, dc_choice


def gap_db(gain, reference):
    """Distance between two complex gains in dB of the reference, or of one DC step when the
    reference is smaller. Near a null of the in-phase part a ratio means nothing, and there the
    100 mV ripple reads up to 2e-5 off the small-signal gain."""
    scale = max(abs(reference), tester.DC_STEP_GAIN)
    return decibels(1 + abs(gain - reference) / scale)


def ac_disagreement(step, sources, noiseless, points):
    """Largest gap between a transient's gain and .ac at 10 kHz; above AGREEMENT_DB stops the bench."""
    worst = 0.0
    for code in CODES:
        ac = points[("tester", *sources[code], "10k")][0]
        gap = gap_db(noiseless[code], ac)
        if gap > AGREEMENT_DB:
            raise BenchError(f"{step} code {code}: transient gain {noiseless[code]:.3e} against AC {ac:.3e} "
                             f"at 10 kHz, {gap:.2f} dB apart")
        worst = max(worst, gap)
    return worst


# DC ARRAY
def dc_steps(gains):
    """Largest gap between neighbouring in-phase gains once sorted, and the lowest and highest gain
    relative to code 8's, from the sixteen DCTRIM codes' signed gains."""
    table = dict(gains)
    if sorted(table) != list(CODES):
        raise ValueError(f"in-phase gains must hold exactly codes 0 to 15, not {sorted(table, key=str)}")
    values = {}
    for code, gain in table.items():
        if isinstance(gain, bool) or not isinstance(gain, (int, float)) or not math.isfinite(gain):
            raise ValueError(f"DC code {code}: in-phase gain {gain!r} is not a finite number")
        values[code] = float(gain)
    ordered = sorted(values.values())
    largest = max(high - low for low, high in zip(ordered, ordered[1:]))
    return largest, ordered[0] - values[MATCHED_DC], ordered[-1] - values[MATCHED_DC]


def decibels(value):
    return 20 * math.log10(value)


# CHOICE INSIDE THE RUN
def choose(step):
    """Called by ngspice between the steps: writes the choice that the next part of the run loads."""
    environment = settings()
    folder = environment["dir"]
    if step == "trim":
        trim_step = tester_step(folder, "trim", trim_sources(), environment["seed"])
        code = choose_quadrature(trim_step.gains).code
        write_choice(folder / "trim_choice.raw", trim_choice_values(code, environment["nominal"]))
    elif step == "dc":
        code = read_choice(folder / "trim_choice.raw")["code"]
        if code != int(code):
            raise BenchError(f"the TRIM choice {code} is not a code")
        dc_step = tester_step(folder, "dc", dc_sources(int(code)), environment["seed"])
        held = (int(code), choose_in_phase(dc_step.gains, REJECT_DB).code)
        write_choice(folder / "held.raw", held_values(held, environment["vdd"], environment["vdd"]))
    else:
        raise BenchError(f"no tester step {step!r}")


def main():
    environment = settings()
    folder = environment["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("trim_choice.raw", "held.raw"):
        (folder / name).unlink(missing_ok=True)
    (folder / "trim.sp").write_text(deck(environment))
    log = run_ngspice(folder, "trim.sp")

    # KLU gives wrong .noise results, so a run that used it is refused
    if re.search(r"(?m)^Using KLU", log):
        raise BenchError("ngspice used KLU, which breaks .noise")
    points = read_points(log)
    states = read_states(log)
    loaded_trim, loaded_pair = read_choices(log)

    # TESTER PROCEDURE
    # repeated here from the same records and seeds, so the codes ngspice loaded must be these
    trim_step, trim_choice, dc_step, dc_choice = procedure(folder, environment["seed"])
    held = (trim_choice.code, dc_choice.code)
    if loaded_trim != trim_choice.code or loaded_pair != held:
        raise BenchError(f"ngspice loaded TRIM {loaded_trim} and the pair {loaded_pair}, the procedure "
                         f"chose TRIM {trim_choice.code} and the pair {held}")
    check_states(states, trim_choice.code)
    sources = {"trim": trim_sources(), "dc": dc_sources(trim_choice.code)}
    worst_disagreement = max(ac_disagreement("trim", sources["trim"], trim_step.noiseless, points),
                             ac_disagreement("dc", sources["dc"], dc_step.noiseless, points))

    # PAIRS
    # (TRIM, DCTRIM) pairs at 27 C and 1.80 V, and at the corner
    tester_keys = {(code, MATCHED_DC): ("tester", "trim", code) for code in CODES}
    tester_keys.update({(trim_choice.code, code): ("tester", *sources["dc"][code]) for code in CODES})
    corner_keys = {(trim_choice.code, code): ("corner", "dc", code) for code in CODES}
    corner_keys.update({(code, dc_choice.code): ("corner", "trim", code) for code in CODES})
    twin = [gap_db(points[("corner", "dc", held[1], where)][0], points[("corner", "trim", held[0], where)][0])
            for where in POINTS]
    if max(twin) > TWIN_AGREEMENT_DB:
        raise BenchError(f"the held pair {held} reads up to {max(twin):.3f} dB apart in the two corner sweeps")

    def level(keys, pair, where):
        return points[(*keys[pair], where)][0]

    tester_100k = {pair: decibels(abs(level(tester_keys, pair, "100k"))) for pair in tester_keys}
    corner_100k = {pair: decibels(abs(level(corner_keys, pair, "100k"))) for pair in corner_keys}
    tester_dc = {code: level(tester_keys, (trim_choice.code, code), "dc").real for code in CODES}
    corner_dc = {code: level(corner_keys, (trim_choice.code, code), "dc").real for code in CODES}
    step_max, range_low, range_high = dc_steps(tester_dc)
    step_max_corner, range_low_corner, range_high_corner = dc_steps(corner_dc)
    corner_trim_100k = [corner_100k[(code, dc_choice.code)] for code in CODES]
    noiseless_code = choose_quadrature(trim_step.noiseless).code
    density = tester.noise_density(dc_step.spectrum, TRIM_HZ)

    # FIGURES
    figures = {
        "code": held[0],
        "dc_code": held[1],
        "rejected": int(dc_choice.rejected),
        "ripple_10k_db": dc_choice.gain_db,
        "tran_ac_error_db": worst_disagreement,
        "repeat_error_db": max(trim_step.repeat_error_db, dc_step.repeat_error_db),
        # The TRIM choice against the best TRIM code, both at DCTRIM 8 where the tester chose it
        "choice_loss_db": tester_100k[(held[0], MATCHED_DC)] - min(tester_100k[(code, MATCHED_DC)] for code in CODES),
        # The held pair against the best of every pair measured, at 27 C and 1.80 V and at the corner.
        # DCTRIM nulls the in-phase part at 10 kHz, while at 100 kHz the floor adds an in-phase part
        # that another DC code can cancel, so this loss can be large.
        "pair_loss_db": tester_100k[held] - min(tester_100k.values()),
        "choice_loss_corner_db": corner_100k[held] - min(corner_100k.values()),
        "code_spread_100k_db": max(corner_trim_100k) - min(corner_trim_100k),
        "trim_gain_10k_db": trim_step.ripple_db[0] - dc_step.ripple_db[held[1]],
        "psg_100k_db": corner_100k[held],
        "psg_dc_db": decibels(abs(level(corner_keys, held, "dc"))),
        "psg_dc_inphase_uvv": 1e6 * level(corner_keys, held, "dc").real,
        "psg_100k_tester_db": tester_100k[held],
        "psg_dc_inphase_tester_uvv": 1e6 * level(tester_keys, held, "dc").real,
        # VA carries the sum of both loops' supply errors, so one loop has half of it
        "loop_psg_dc_db": decibels(points[(*tester_keys[held], "dc")][1] / 2),
        "loop_psg_100k_db": decibels(points[(*tester_keys[held], "100k")][1] / 2),
        "code_spread_10k_db": max(trim_step.ripple_db.values()) - min(trim_step.ripple_db.values()),
        "code_noiseless": noiseless_code,
        "dc_code_noiseless": choose_in_phase(dc_step.noiseless, REJECT_DB).code,
        "dc_step_max_uvv": 1e6 * step_max,
        "dc_range_low_uvv": 1e6 * range_low,
        "dc_range_high_uvv": 1e6 * range_high,
        "dc_step_max_corner_uvv": 1e6 * step_max_corner,
        "dc_range_low_corner_uvv": 1e6 * range_low_corner,
        "dc_range_high_corner_uvv": 1e6 * range_high_corner,
        "noise_10k_nv": 1e9 * density,
        "record_periods": tester.PERIODS,
        "demodulated_noise_uv": 1e6 * tester.demodulated_noise(density, tester.PERIODS, TRIM_HZ),
        "dc_record_periods": tester.DC_PERIODS,
        "dc_demodulated_noise_uv": 1e6 * tester.demodulated_noise(density, tester.DC_PERIODS, TRIM_HZ),
        "dc_periods_needed": tester.record_periods(density, RIPPLE_V, difference_v=RIPPLE_V * tester.DC_STEP_GAIN),
        # 100 kHz figure of the noisy TRIM choice above the noiseless one's, both at DCTRIM 8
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
