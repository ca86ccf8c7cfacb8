import csv
import os
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parents[2] / "benches"
sys.path.insert(0, str(BENCHES))
import loop  # noqa: E402
from spice import ROOT, BenchError, print_figures, run_bench, run_ngspice, spice_number  # noqa: E402

# label, load current
LOADS = [("i0", "0"), ("i50u", "50u"), ("i200u", "200u"), ("i500u", "500u"), ("i1m", "1m"), ("i2m", "2m")]


def settings():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {"dir": Path(os.environ["SIGNOFF_DIR"]), "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"], "vdd": spice_number(os.environ["SIGNOFF_VDD"]),
            "ibias_scale": 1.0}


def main():
    environment = settings()
    folder = environment["dir"]
    folder.mkdir(parents=True, exist_ok=True)

    # PROBED MACRO
    core_ports = loop.subckt_ports((ROOT / "circuits" / "core.sp").read_text(), "core")
    probed, names = loop.probed_macro((ROOT / "circuits" / "lyntrim.sp").read_text(), core_ports, loop.LOOPS)
    (folder / "lyntrim_probed.sp").write_text(probed)

    # SIMULATION
    # every load in one run, each loop broken alone as in the loop bench
    (folder / "loop.sp").write_text(loop.deck(environment, LOADS, names))
    log = run_ngspice(folder, "loop.sp")
    loop.check_regulation(log, [label for label, _ in LOADS])

    # MARGINS
    figures = {}
    rows = []
    for label, load in LOADS:
        for name in names:
            voltage = loop.read_ac(folder / f"{label}_{name}_voltage.txt", 2)
            current = loop.read_ac(folder / f"{label}_{name}_current.txt", 2)
            if not np.array_equal(voltage[0], current[0]):
                raise BenchError(f"the two {label} {name} runs have different frequencies")
            try:
                crossover, margin = loop.margins(voltage[0], loop.return_ratio(voltage[1], current[1]))
            except BenchError as error:
                raise BenchError(f"{name} loop at {load}A: {error}") from None
            rows.append((spice_number(load), name, margin, crossover))
            figures[f"pm_{name}_{label}_deg"] = margin
    for name in names:
        figures[f"pm_{name}_min_deg"] = min(margin for _, loop_name, margin, _ in rows if loop_name == name)

    with open(folder / "margins.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["load_a", "loop", "pm_deg", "crossover_hz"])
        writer.writerows((f"{load:.6g}", name, f"{margin:.4f}", f"{crossover:.6g}") for load, name, margin, crossover in rows)
    print_figures(figures)


if __name__ == "__main__":
    run_bench(main, "loop sweep")
