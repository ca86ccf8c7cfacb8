import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

SPICE_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?(meg|[fpnumk])?", re.I)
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
        "xdut vdd 0 vout vref ibias trim0 trim1 trim2 trim3 lyntrim",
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
