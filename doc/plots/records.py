import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from loop import read_ac  # noqa: E402
from spice import BenchError, spice_number  # noqa: E402
from trim import WaveformError, read_wrdata  # noqa: E402

TOLERANCE = 0.02
LOOPS = ("aux", "main")


class PlotError(RuntimeError):
    pass


# RUN FOLDERS
class Runs:
    def __init__(self, folder):
        self.spec = Path(folder) / "spec"
        table = self.spec / "values.csv"
        if not table.is_file():
            raise PlotError(f"{table}: missing, so the plot runs did not finish")
        self.values = {}
        with open(table, newline="") as handle:
            for record in csv.DictReader(handle):
                try:
                    self.values[(record["row"], record["where"])] = float(record["value"])
                except (KeyError, TypeError, ValueError):
                    raise PlotError(f"{table}: garbled line {record}") from None
        limits = tomllib.loads((ROOT / "signoff" / "lyntrim.limits.toml").read_text())
        self.corners = {corner["name"]: corner for corner in limits["corner"]}

    def folder(self, bench, corner, sample=None):
        name = corner if sample is None else f"{corner}_sample_{sample}"
        path = self.spec / bench / name
        if not path.is_dir():
            raise PlotError(f"{path}: missing run")
        return path

    def value(self, row, where):
        if (row, where) not in self.values:
            raise PlotError(f"{self.spec / 'values.csv'}: no {row} at {where}")
        value = self.values[(row, where)]
        if not math.isfinite(value):
            raise PlotError(f"{self.spec / 'values.csv'}: {row} at {where} is not a number")
        return value

    def label(self, corner):
        settings = self.corners[corner]
        return f"{corner} ({settings['vdd']:.2f} V, {settings['temp']} C)"


# RECORDS
def waveform(path, count):
    try:
        return read_wrdata(path, tuple(range(count)))
    except WaveformError as error:
        raise PlotError(str(error)) from None


def sweep(path, count):
    try:
        return read_ac(path, count)
    except BenchError as error:
        raise PlotError(str(error)) from None


def spectrum(path):
    """Frequency and output noise density from wrdata of onoise_spectrum with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 3 or lines[0].split() != ["frequency", "onoise_spectrum"]:
        raise PlotError(f"{path}: not a frequency and onoise_spectrum record of two points or more")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}:{number}: expected two finite numbers, found {line.strip()!r}")
        rows.append(values)
    frequency, density = np.array(rows).T
    if np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise PlotError(f"{path}: frequency does not increase, or a density is not positive")
    return frequency, density


def margins(path, loads):
    """(load, margin, crossover) arrays for each loop from the loop sweep's margins.csv, which must hold
    every one of the loads (SPICE numbers) for both loops."""
    path = Path(path)
    loads = sorted(spice_number(load) for load in loads)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    curves = {}
    with open(path, newline="") as handle:
        try:
            for record in csv.DictReader(handle):
                point = [float(record[name]) for name in ("load_a", "pm_deg", "crossover_hz")]
                if not all(math.isfinite(value) for value in point):
                    raise ValueError
                curves.setdefault(record["loop"], []).append(point)
        except (KeyError, TypeError, ValueError):
            raise PlotError(f"{path}: garbled") from None
    if tuple(sorted(curves)) != LOOPS:
        raise PlotError(f"{path}: loops {sorted(curves)}, expected {list(LOOPS)}")
    result = {}
    for name, points in curves.items():
        load, margin, crossover = np.array(sorted(points)).T
        if len(load) != len(loads) or not np.allclose(load, loads, rtol=1e-6, atol=1e-12):
            raise PlotError(f"{path}: {name} loop at loads {list(load)}, expected {loads}")
        result[name] = (load, margin, crossover)
    return result


def held_code(path):
    """The code that the trim procedure printed in a command bench's log."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    found = re.findall(r"(?m)^code = (\d+)\s*$", path.read_text())
    if len(found) != 1 or not 0 <= int(found[0]) <= 15:
        raise PlotError(f"{path}: expected one code from 0 to 15, found {found}")
    return int(found[0])


# CHECKS
def span(name, axis, low, high):
    if axis[0] > low * (1 + 1e-6) or axis[-1] < high * (1 - 1e-6):
        raise PlotError(f"{name} covers {axis[0]:g} to {axis[-1]:g}, not {low:g} to {high:g}")


def agree(name, measured, printed, tolerance=TOLERANCE):
    if not math.isclose(measured, printed, rel_tol=tolerance, abs_tol=1e-9):
        raise PlotError(f"{name}: the record gives {measured:.5g}, the run printed {printed:.5g}")


def at_log(axis, values, point):
    if not axis[0] <= point <= axis[-1]:
        raise PlotError(f"{point:g} lies outside {axis[0]:g} to {axis[-1]:g}")
    return float(np.interp(math.log10(point), np.log10(axis), values))
