import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+))([eE][+-]?\d+)?(meg|[fpnumk])?", re.I)
FAULT = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|singular matrix"
                   r"|no such vector|unable to open|cannot open|too (few|many) parameters", re.I)


class BenchError(RuntimeError):
    pass


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise BenchError(f"{text!r} is not a SPICE number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match[1] if match[2] is None else match[1] + match[2]) * scale.get((match[3] or "").lower(), 1)


def ngspice_faults(log):
    return [line.strip() for line in log.split("\n") if FAULT.search(line)]


def run_ngspice(folder, deck_name):
    """Run one batch deck in its folder and return its log; any ngspice fault raises."""
    folder = Path(folder)
    done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    log_path = folder / (Path(deck_name).stem + ".log")
    log_path.write_text(log)
    faults = ngspice_faults(log)
    if done.returncode != 0 or faults:
        detail = faults[0] if faults else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed: {detail}; see {log_path}")
    return log


def includes(header, netlist, macro="lyntrim.sp"):
    """Models and the listed cells (core, bias, decoder) from the sign-off tool, then the macro."""
    return [f'.include "{header}"', f'.include "{netlist}"', f'.include "{macro}"']


def stimulus(vdd_line):
    """Supply, the decks' shared reference, bias and code-0 trim sources, and the macro."""
    return [
        "* SUPPLY",
        vdd_line,
        "",
        f'.include "{ROOT / "benches" / "reference.inc"}"',
        f'.include "{ROOT / "benches" / "trim_zero.inc"}"',
        "",
        "* MACRO",
        "xdut vdd 0 vout vref ibias trim0 trim1 trim2 trim3 dctrim0 dctrim1 dctrim2 dctrim3 dctrim4 lyntrim",
    ]

def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


def run_bench(main, label):
    """Run a command bench; any failure prints its reason and exits non-zero."""
    try:
        main()
    except (BenchError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"{label} bench: {error}", file=sys.stderr)
        sys.exit(1)


# AC RECORDS
def read_ac(path, count, complex_values=True):
    """Frequency and `count` vectors, complex or real, from wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error.strerror})") from None
    lines = [line for line in lines if line.strip()]
    if len(lines) < 3 or lines[0].split()[:1] != ["frequency"]:
        raise BenchError(f"{path}: no frequency header or fewer than two points")
    columns = 2 if complex_values else 1
    width = 1 + columns * count
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != width:
            raise BenchError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: NaN or infinite value")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise BenchError(f"{path}: frequency does not increase")
    if not complex_values:
        return frequency, [data[:, 1 + column] for column in range(count)]
    vectors = [data[:, 1 + 2 * column] + 1j * data[:, 2 + 2 * column] for column in range(count)]
    return frequency, vectors


# CUT MACRO
def logical_lines(text):
    """(first line, last line, text) of each card, with its continuation lines joined."""
    cards = []
    for index, line in enumerate(text.split("\n")):
        if line.startswith("+") and cards:
            first, _, joined = cards[-1]
            cards[-1] = (first, index, f"{joined} {line[1:].strip()}")
        else:
            cards.append((index, index, line.strip()))
    return cards


def subckt_ports(text, name):
    for _, _, card in logical_lines(text):
        words = card.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return [word for word in words[2:] if "=" not in word]
    raise BenchError(f"no .subckt {name} found")


def cut_core_ports(text, core_ports, cuts, suffix, cards_for, heading):
    """The macro with each listed core port moved to a new node NET_SUFFIX, joined back to NET by
    the cards that cards_for(label, new node, net) returns with its names.
    """
    cards = logical_lines(text)
    start = end = None
    for number, (_, _, card) in enumerate(cards):
        words = card.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == "lyntrim":
            start = number
        elif start is not None and words[:1] and words[0].lower() == ".ends":
            end = number
            break
    if start is None or end is None:
        raise BenchError("no .subckt lyntrim ... .ends block found")

    found = [number for number in range(start + 1, end) if cards[number][2].lower().split()[:1] == ["xcore"]]
    if len(found) != 1:
        raise BenchError(f"expected exactly one xcore instance in lyntrim, found {len(found)}")
    first, last, card = cards[found[0]]
    words = card.split()
    nets = [word for word in words[1:] if "=" not in word]
    if not nets or nets[-1].lower() != "core":
        raise BenchError(f"xcore does not instantiate core: {card[:80]}")
    nets = nets[:-1]
    if len(nets) != len(core_ports):
        raise BenchError(f"xcore has {len(nets)} nodes, core has {len(core_ports)} ports")

    existing = {word.lower() for _, _, line in cards for word in line.split()}
    probes = []
    names = {}
    for label, (position, port) in cuts.items():
        if core_ports[position - 1].lower() != port.lower():
            raise BenchError(f"core port {position} is {core_ports[position - 1]}, not {port}")
        net = nets[position - 1]
        moved = f"{net}_{suffix}"
        if moved.lower() in existing:
            raise BenchError(f"net {moved} already exists in lyntrim")
        nets[position - 1] = moved
        joining, names[label] = cards_for(label, moved, net)
        probes += joining

    lines = text.split("\n")
    instance = " ".join(["xcore", *nets, "core", *(word for word in words[1:] if "=" in word)])
    closing = cards[end][0]
    lines = (lines[:first] + [instance] + lines[last + 1:closing] + [f"* {heading}", *probes]
             + lines[closing:])
    return "\n".join(lines), names
