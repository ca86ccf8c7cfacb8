import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice import (ROOT, BenchError, cut_core_ports, includes, print_figures, read_ac, run_bench,  # noqa: E402
                   run_ngspice, spice_number, stimulus, subckt_ports)

SWEEP = "dec 50 1 1g"
IBIAS = 10e-6
FIGURE_HZ = 100e3
TARGET = 1.40
REGULATION_WINDOW = 0.1

# Each loop is broken between its OTA and the gate node, at this core port (VDD is 1)
LOOPS = {"main": (6, "GM"), "aux": (7, "GA")}

LoopError = BenchError


# RETURN RATIO
def return_ratio(voltage_run, current_run):
    """Tian's return ratio from a voltage-injection run and a current-injection run.

    Each run is a pair of complex arrays: the voltage of the probe's positive node and the
    current through the probe's 0 V source. The AC current must be injected into that same
    positive node, or the result is wrong with no warning.
    """
    v_voltage, i_voltage = voltage_run
    v_current, i_current = current_run
    return -1 / (1 - 1 / (2 * (i_voltage * v_current - v_voltage * i_current) + v_voltage + i_current))


def margins(frequency, ratio):
    """Unity-gain frequency and phase margin in degrees of a return ratio."""
    magnitude = np.abs(ratio)
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise LoopError("the return ratio holds a zero, NaN or infinite value")
    level = np.log10(magnitude)
    above = level > 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if len(crossings) == 0:
        raise LoopError(f"|T| never crosses 1 between {frequency[0]:g} and {frequency[-1]:g} Hz "
                        f"(from {magnitude[0]:.3g} to {magnitude[-1]:.3g})")
    if len(crossings) > 1:
        found = ", ".join(f"{frequency[index]:.3g}" for index in crossings)
        raise LoopError(f"|T| crosses 1 {len(crossings)} times, near {found} Hz")
    if not above[0]:
        raise LoopError(f"|T| rises through 1 near {frequency[crossings[0]]:.3g} Hz instead of falling")

    # Unwrapped from the lowest frequency, where a negative feedback loop sits near 0 degrees
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise LoopError(f"the return ratio starts at {phase[0]:.1f} degrees, so the loop is not negative feedback")

    index = crossings[0]
    decade = np.log10(frequency[index:index + 2])
    share = -level[index] / (level[index + 1] - level[index])
    crossover = 10 ** (decade[0] + share * (decade[1] - decade[0]))
    margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
    return crossover, margin


def gain_margin(frequency, ratio):
    """Gain margin in dB and its frequency: 1/|T| where the phase first falls to -180 degrees
    above the crossover. A dip below -180 degrees that comes back up still counts."""
    crossover, _ = margins(frequency, ratio)
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    phase -= 360 * np.round(phase[0] / 360)
    lag = 180 + phase
    above = np.flatnonzero((frequency > crossover) & (lag <= 0))
    if len(above) == 0:
        raise LoopError(f"the phase never falls to -180 deg up to {frequency[-1]:g} Hz, so no gain margin is read")
    index = above[0]
    if index == 0 or lag[index - 1] <= 0:
        raise LoopError(f"the phase is already below -180 deg at {frequency[index]:g} Hz")
    share = lag[index - 1] / (lag[index - 1] - lag[index])
    decade = np.log10(frequency[index - 1:index + 1])
    level = np.log10(np.abs(ratio[index - 1:index + 1]))
    at = 10 ** (decade[0] + share * (decade[1] - decade[0]))
    return -20 * (level[0] + share * (level[1] - level[0])), at


def magnitude_at(frequency, ratio, hz):
    if not frequency[0] <= hz <= frequency[-1]:
        raise LoopError(f"{hz:g} Hz lies outside the sweep")
    level = np.interp(np.log10(hz), np.log10(frequency), np.log10(np.abs(ratio)))
    return 10 ** level


# PROBED MACRO
def tian_probes(loop, driving, net):
    source, injector = f"vprobe{loop}", f"iprobe{loop}"
    cards = [f"{source} {driving} {net} dc 0 ac 0", f"{injector} 0 {driving} dc 0 ac 0"]
    return cards, (source, injector, driving)


def probed_macro(text, core_ports, loops):
    """The macro with each listed core port moved to a new node NET_OTA and probed back to NET.

    Returns the text and, for each loop, the probe's source, its current source and the new node.
    """
    return cut_core_ports(text, core_ports, loops, "OTA", tian_probes, "TIAN PROBES")


# DECK
def control_block(loads, names, ibias_scale=1.0):
    # Both probes sit in the one macro copy. The idle probe carries no AC, so its loop stays
    # closed, which matters because opening both loops at once reads a false margin.
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"alter ibias dc={IBIAS * ibias_scale:.6g}"]
    for label, load in loads:
        lines += [f"alter iload dc={load}", "op", "let vout_dc = v(vout)", "let va_dc = v(xdut.va)",
                  f'echo "dc_point {label} $&vout_dc $&va_dc"']
        for loop, (source, injector, driving) in names.items():
            vectors = f"v(xdut.{driving}) i(v.xdut.{source})"
            lines += [f"alter v.xdut.{source} acmag=1", f"ac {SWEEP}",
                      f"wrdata {label}_{loop}_voltage.txt {vectors}",
                      f"alter v.xdut.{source} acmag=0", f"alter i.xdut.{injector} acmag=1", f"ac {SWEEP}",
                      f"wrdata {label}_{loop}_current.txt {vectors}",
                      f"alter i.xdut.{injector} acmag=0"]
    return lines + [".endc"]


def deck(environment, loads, names):
    return "\n".join([
        "Lyntrim loop: Tian return ratios of the main and auxiliary loops",
        *includes(environment["header"], environment["netlist"], "lyntrim_probed.sp"),
        "",
        *stimulus(f"vsupply vdd 0 dc {environment['vdd']}"),
        f"iload vout 0 dc {loads[0][1]}",
        "",
        *control_block(loads, names, environment["ibias_scale"]),
        ".end",
        "",
    ])


# RUN
def settings():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_ILOAD")
               if not os.environ.get(name)]
    if missing:
        raise LoopError(f"not set: {', '.join(missing)}")
    load = os.environ["SIGNOFF_ILOAD"]
    if spice_number(load) <= 0:
        raise LoopError(f"SIGNOFF_ILOAD = {load} is not a positive load")
    # A corner may scale the bias current to check the margin at IBIAS +/-20%
    ibias_scale = spice_number(os.environ.get("SIGNOFF_IBIAS_SCALE", "1"))
    if not 0.5 <= ibias_scale <= 2:
        raise LoopError(f"SIGNOFF_IBIAS_SCALE = {ibias_scale} lies outside 0.5 to 2")
    return {"dir": Path(os.environ["SIGNOFF_DIR"]), "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"], "vdd": spice_number(os.environ["SIGNOFF_VDD"]), "load": load,
            "ibias_scale": ibias_scale}


def check_regulation(log, labels):
    points = {label: (float(vout), float(va))
              for label, vout, va in re.findall(r"(?m)^dc_point (\w+) (\S+) (\S+)\s*$", log)}
    for label in labels:
        if label not in points:
            raise LoopError(f"no operating point reported for the {label} run")
        for name, volts in zip(("VOUT", "VA"), points[label]):
            if not abs(volts - TARGET) < REGULATION_WINDOW:
                raise LoopError(f"{name} = {volts:.4f} V in the {label} run, so the regulator is not in regulation")


def main():
    environment = settings()
    folder = environment["dir"]
    folder.mkdir(parents=True, exist_ok=True)

    # Probed copy of the macro
    core_ports = subckt_ports((ROOT / "circuits" / "core.sp").read_text(), "core")
    probed, names = probed_macro((ROOT / "circuits" / "lyntrim.sp").read_text(), core_ports, LOOPS)
    (folder / "lyntrim_probed.sp").write_text(probed)

    # Simulation
    loads = [("load", environment["load"]), ("zero", "0")]
    (folder / "loop.sp").write_text(deck(environment, loads, names))
    log = run_ngspice(folder, "loop.sp")
    check_regulation(log, [label for label, _ in loads])

    # Figures
    figures = {}
    for label, _ in loads:
        for loop in names:
            voltage = read_ac(folder / f"{label}_{loop}_voltage.txt", 2)
            current = read_ac(folder / f"{label}_{loop}_current.txt", 2)
            if not np.array_equal(voltage[0], current[0]):
                raise LoopError(f"the two {label} {loop} runs have different frequencies")
            ratio = return_ratio(voltage[1], current[1])
            try:
                crossover, margin = margins(voltage[0], ratio)
            except LoopError as error:
                raise LoopError(f"{loop} loop, {label} run: {error}") from None
            gain_db, _ = gain_margin(voltage[0], ratio)
            if label == "load":
                figures[f"pm_{loop}_deg"] = margin
                figures[f"gm_{loop}_db"] = gain_db
                figures[f"crossover_{loop}_hz"] = crossover
                figures[f"gain_100k_{loop}"] = magnitude_at(voltage[0], ratio, FIGURE_HZ)
            else:
                figures[f"pm_zero_{loop}_deg"] = margin
                figures[f"gm_zero_{loop}_db"] = gain_db
    figures["ibias_ua"] = IBIAS * environment["ibias_scale"] * 1e6
    print_figures(figures)


if __name__ == "__main__":
    run_bench(main, "loop")
