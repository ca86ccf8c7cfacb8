import contextlib
import io
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parents[2] / "benches"
sys.path.insert(0, str(BENCHES))
import trim_bench  # noqa: E402
from loop import read_ac  # noqa: E402
from spice import BenchError, print_figures, run_bench, run_ngspice  # noqa: E402

SWEEP = "dec 20 10 10meg"
POINTS_HZ = (1e3, 10e3, 100e3, 1e6)
AGREEMENT_DB = 0.05


def tester_code():
    """The code that the tester procedure of the trim bench writes, from its own run in this folder."""
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        trim_bench.main()
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", printed.getvalue()))
    for name in ("code", "dc_code", "psg_100k_db", "trim_gain_10k_db"):
        if name not in figures:
            raise BenchError(f"the trim procedure printed no {name}")
    return {name: float(value) for name, value in figures.items()}


def control_block(environment, code, dc_code):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save v(vout)",
             f"option temp = {environment['temp']}", f"alter vdd dc = {environment['vdd']}"]
    high = environment["nominal"]
    for label, setting, dc_setting in (("code0", 0, trim_bench.MATCHED_DC), ("trimmed", code, dc_code)):
        lines += [*trim_bench.set_code(setting, high), *trim_bench.set_dc_code(dc_setting, high, environment["vdd"]),
                  f"ac {SWEEP}", f"wrdata psg_{label}.txt v(vout)", "destroy all"]
    return lines + [".endc"]


def level_at(frequency, gain_db, hz):
    return float(np.interp(math.log10(hz), np.log10(frequency), gain_db))


def main():
    environment = trim_bench.settings()
    folder = environment["dir"]
    folder.mkdir(parents=True, exist_ok=True)

    # TESTER PROCEDURE
    trim = tester_code()
    code = int(trim["code"])
    dc_code = int(trim["dc_code"])

    # WIDE SWEEP
    # The netlist part of the trim deck is kept card for card, so this run draws the same mismatch.
    parts = trim_bench.deck(environment).split("\n.control\n")
    if len(parts) != 2:
        raise BenchError("the trim deck does not hold exactly one .control block")
    netlist = parts[0]
    (folder / "psg.sp").write_text("\n".join([netlist, *control_block(environment, code, dc_code), ".end", ""]))
    run_ngspice(folder, "psg.sp")
    curves = {}
    for label in ("code0", "trimmed"):
        frequency, (gain,) = read_ac(folder / f"psg_{label}.txt", 1)
        if frequency[0] > 10 * 1.001 or frequency[-1] < 10e6 * 0.999:
            raise BenchError(f"psg_{label}.txt covers {frequency[0]:g} to {frequency[-1]:g} Hz")
        curves[label] = (frequency, 20 * np.log10(np.abs(gain)))

    # SAME SAMPLE
    trimmed_100k = level_at(*curves["trimmed"], 100e3)
    if abs(trimmed_100k - trim["psg_100k_db"]) > AGREEMENT_DB:
        raise BenchError(f"the sweep reads {trimmed_100k:.3f} dB at 100 kHz with codes {code} and {dc_code}, the trim "
                         f"procedure {trim['psg_100k_db']:.3f} dB, so the two runs differ")

    figures = {"code": code, "dc_code": dc_code, "trim_gain_10k_db": trim["trim_gain_10k_db"]}
    for hz in POINTS_HZ:
        name = f"{hz / 1e3:g}k" if hz < 1e6 else f"{hz / 1e6:g}meg"
        for label in ("code0", "trimmed"):
            figures[f"psg_{name}_{label}_db"] = level_at(*curves[label], hz)
    print_figures(figures)


if __name__ == "__main__":
    run_bench(main, "psg")
